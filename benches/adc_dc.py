#!/usr/bin/env python3
"""adc_dc: eight DC inputs in four pairs of conversions back to back from rest at one corner, fitted, printed and set beside the model's codes."""

import contextlib
import fcntl
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

# Eight differential inputs in volts, the outer two 1.6% inside the ends of +-0.5 V
INPUTS = (-0.492, -0.3461, -0.2087, -0.0702, 0.0693, 0.2081, 0.3472, 0.492)

# Pairs of inputs by number, first after power-up and second
# Each input is converted once. The second conversions take every other input across the range,
# and each follows a step of at least 0.28 V, up and down. The first pair, the lowest input then
# the highest, also measures power over its second conversion, the largest step of all.
PAIRS = ((1, 8), (7, 4), (3, 6), (5, 2))
PAIR_FIGURES = ("code1", "known1", "code2", "known2", "cm_dev_mv")

DECK = Path("benches/adc_dc.sp")
CORE = Path("circuits/adc_core.sp")
COSIM = Path("build/rtl/sequencer_cosim.vvp")

# Start gate
# Every start of this command, at any corner, takes the same lock, so two of them never both see
# the same free core. A refused start waits WAIT seconds, up to RETRIES times, two hours in all.
LOCK = Path(tempfile.gettempdir()) / "ngspice-starts.lock"
WAIT = 5.0
RETRIES = 1440
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"\bfailed\b|unable to open|undefined parameter|can't evaluate|not a valid .* line", re.I)


class RunFailed(Exception):
    pass


def endpoint_error(inputs, codes):
    """Largest distance, in codes, of the inner codes from the line through the two end codes."""
    if len(inputs) != len(codes) or len(codes) < 3:
        raise ValueError("an endpoint fit needs as many codes as inputs, three or more")
    slope = (codes[-1] - codes[0]) / (inputs[-1] - inputs[0])
    return max(abs(code - codes[0] - slope * (x - inputs[0])) for x, code in zip(inputs[1:-1], codes[1:-1]))


def results(runs):
    """The command's figures from each pair's figures, keyed by the pair's name as pair_name gives it."""
    if missing := [pair_name(*pair) for pair in PAIRS if pair_name(*pair) not in runs]:
        raise RunFailed(f"no figures from run {', '.join(missing)}")
    codes, seconds = [None] * len(INPUTS), []
    for first, second in PAIRS:
        figures = runs[pair_name(first, second)]
        codes[first - 1], codes[second - 1] = figures["code1"], figures["code2"]
        seconds.append(second)
    firsts = sorted(set(range(1, len(INPUTS) + 1)) - set(seconds))
    seconds.sort()
    found = {"max_err_lsb": endpoint_error(INPUTS, codes),
             "first_err_lsb": endpoint_error([INPUTS[k - 1] for k in firsts], [codes[k - 1] for k in firsts]),
             "second_err_lsb": endpoint_error([INPUTS[k - 1] for k in seconds], [codes[k - 1] for k in seconds]),
             "cm_dev_mv": max(figures["cm_dev_mv"] for figures in runs.values()),
             "power_mw": runs[pair_name(*PAIRS[0])]["power_mw"]}
    return found | {f"code{number}": code for number, code in enumerate(codes, 1)}


def pair_name(first, second):
    return f"input{first}_{second}"


def read_run(name, text, wanted):
    """The figures that a run's log prints, each once as 'name = number'. Anything amiss fails the run."""
    if not text.strip():
        raise RunFailed(f"run {name}: its log is empty")
    for line in text.split("\n"):
        if ERROR.search(line):
            raise RunFailed(f"run {name}: ngspice printed '{line.strip()[:160]}'")
    figures = {}
    for line in text.split("\n"):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if match and match[1] in wanted:
            if match[1] in figures:
                raise RunFailed(f"run {name}: {match[1]} is printed twice")
            if not re.fullmatch(NUMBER, match[2]) or not math.isfinite(float(match[2])):
                raise RunFailed(f"run {name}: {match[1]} is not a number: '{match[2]}'")
            figures[match[1]] = float(match[2])
    if missing := [figure for figure in wanted if figure not in figures]:
        raise RunFailed(f"run {name}: no {', '.join(missing)} in its log, so it did not finish")
    for figure, value in figures.items():
        if figure.startswith("known") and value < 0.5:
            raise RunFailed(f"run {name}: a code bit is off its rail or the strobe has gone at the reading ({figure} = {value:g})")
        if figure.startswith("code") and (value != round(value) or not 0 <= value <= 1023):
            raise RunFailed(f"run {name}: {figure} = {value:g} is no code of 0 to 1023")
    return figures


def read_log(name, path, wanted):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise RunFailed(f"run {name}: no log ({error.strerror}: {path})") from None
    return read_run(name, text, wanted)


def table(folder):
    """A table of each mismatch sample's max_err_lsb from the command logs that signoff keeps, and whether all have one."""
    samples = sorted(Path(folder).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise RunFailed(f"no sample runs in {folder}")
    lines, complete = ["| sample | seed | max_err_lsb |", "| --- | --- | --- |"], True
    for path in samples:
        try:
            text = (path / "command.log").read_text(errors="replace")
        except OSError:
            text = ""
        found = re.findall(rf"(?m)^max_err_lsb = ({NUMBER})$", text)
        if len(found) == 1:
            figure = f"{float(found[0]):.3g}"
        else:
            complete = False
            reason = re.findall(r"(?m)^adc_dc: (.*)$", text)
            figure = "none: " + (reason[0][:120] if reason else "no command log" if not text else "no single max_err_lsb line")
        lines.append(f"| {path.name.replace('_sample_', ' sample ')} | {path.name.rsplit('_', 1)[1]} | {figure} |")
    return "\n".join(lines) + "\n", complete


# Runs

def body_of(deck):
    """The deck without its title and .end, for the run decks to wrap."""
    lines = deck.split("\n")[1:]
    if not any(line.strip().lower() == ".end" for line in lines):
        raise RunFailed(f"{DECK} has no .end")
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def write_run(folder, name, title, parameters, root):
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / COSIM.name
    link.unlink(missing_ok=True)
    # d_cosim takes the path in lower case, so the model is reached through a link in the run folder.
    link.symlink_to(root / COSIM)
    settings = " ".join(f"{key}={value}" for key, value in parameters.items())
    deck = [f"adc_dc {name} at {os.environ['SIGNOFF_CORNER']}: {title}",
            f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
            f'.include "{root / CORE}"',
            body_of((root / DECK).read_text()),
            f".param vdd={os.environ['SIGNOFF_VDD']} {settings}",
            ".end", ""]
    (folder / "run.sp").write_text("\n".join(deck))


def running_ngspice():
    """ngspice processes running on the machine, zombies left out."""
    count = 0
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            with contextlib.suppress(OSError):
                if (entry / "comm").read_text().strip() == "ngspice" and (entry / "stat").read_text().rsplit(")", 1)[1].split()[0] != "Z":
                    count += 1
    return count


def start(name, folder, own, limit, cores):
    """Start ngspice on a run once fewer than cores run on the machine and fewer than limit are ours."""
    command = ["ngspice", "-b", "run.sp"]
    if shutil.which("stdbuf"):
        # Without line buffering a message on stderr can land inside a printed number.
        command = ["stdbuf", "-oL", *command]
    for _ in range(RETRIES):
        with open(LOCK, "a") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if running_ngspice() < cores and sum(process.poll() is None for process in own) < limit:
                with open(folder / "run.log", "w") as log:
                    process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
                # Hold the lock until the new process shows as ngspice, so the next count sees it.
                for _ in range(500):
                    with contextlib.suppress(OSError):
                        if Path(f"/proc/{process.pid}/comm").read_text().strip() == "ngspice" or process.poll() is not None:
                            break
                    time.sleep(0.01)
                return process
        time.sleep(WAIT)
    raise RunFailed(f"run {name}: no free core after {RETRIES} tries {WAIT:g} s apart")


def model_codes(root, folder):
    """The model's codes for INPUTS at this corner, from its own block simulations in folder."""
    sys.path.insert(0, str(root))
    from model import analysis, blocks, converter
    try:
        parameters = blocks.simulate(folder)
        codes = analysis.codes_for_inputs(parameters, INPUTS, signal_curve="opamp",
                                          reference_curve=converter.REFERENCE_CURVE)
    except (blocks.RunFailed, converter.ParameterError) as error:
        raise RunFailed(f"model: {error}") from None
    return [int(code) for code in codes]


def main():
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            raise RunFailed(f"{key} is not set: signoff runs this command")
    root, out = Path.cwd(), Path(os.environ["SIGNOFF_DIR"])
    for path in (DECK, CORE, COSIM):
        if not (root / path).is_file():
            raise RunFailed(f"{path} is missing" + " (make rtl builds it)" * (path == COSIM))
    cores = len(os.sched_getaffinity(0))
    limit = int(os.environ.get("ADC_DC_PROCESSES", cores))
    if not 1 <= limit <= cores:
        raise RunFailed(f"ADC_DC_PROCESSES = {limit}, but it takes 1 to {cores}")

    # The pair that measures power runs longest, so it starts first.
    runs = {}
    for number, (first, second) in enumerate(PAIRS):
        parameters = {"input": INPUTS[first - 1], "second_input": INPUTS[second - 1], "power": int(number == 0)}
        title = f"{INPUTS[first - 1]:+g} V then {INPUTS[second - 1]:+g} V"
        runs[pair_name(first, second)] = (parameters, title, PAIR_FIGURES + ("power_mw",) * (number == 0))
    for name, (parameters, title, _) in runs.items():
        write_run(out / name, name, title, parameters, root)

    processes = {}

    def end_runs():
        for process in processes.values():
            if process.poll() is None:
                process.kill()

    def stop(number, frame):
        end_runs()
        sys.exit(f"adc_dc: stopped by signal {number}")

    signal.signal(signal.SIGTERM, stop)
    signal.signal(signal.SIGINT, stop)
    try:
        for name in runs:
            processes[name] = start(name, out / name, list(processes.values()), limit, cores)
    except BaseException:
        end_runs()
        raise

    # Model of the same eight inputs
    # Its block simulations start once the pairs are running, and take cores as they come free.
    try:
        modelled = model_codes(root, out / "model")
    except BaseException:
        end_runs()
        raise

    failures, figures = [], {}
    for name, process in processes.items():
        code = process.wait()
        try:
            figures[name] = read_log(name, out / name / "run.log", runs[name][2])
            if code:
                raise RunFailed(f"run {name}: ngspice exited with {code}")
        except RunFailed as error:
            failures.append(str(error))
    if failures:
        raise RunFailed("; ".join(failures) + f" (logs in {out})")

    found = results(figures)
    codes = [found[f"code{number}"] for number in range(1, len(INPUTS) + 1)]
    found |= {f"model_code{number}": code for number, code in enumerate(modelled, 1)}
    found["agree_lsb"] = max(abs(model - code) for model, code in zip(modelled, codes))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--table"] and len(sys.argv) == 3:
            text, complete = table(sys.argv[2])
            print(text, end="")
            sys.exit(0 if complete else 1)
        main()
    except RunFailed as error:
        sys.exit(f"adc_dc: {error}")
