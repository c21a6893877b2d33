"""Block simulations at one corner, read into the parameters of the converter's model."""

import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import adc_dc  # noqa: E402  start gate, ngspice count and strict log reading

RunFailed = adc_dc.RunFailed

BOLTZMANN = 1.380649e-23
# comp_offset measured 2.67 mV at tt, below the specification's 5 mV. The model takes the limit.
COMPARATOR_SIGMA = 5e-3
# Mismatch samples of the offset-storage deck, seeds 1 to 8 as the first samples of its own row
SEEDS = tuple(range(1, 9))
# ngspice runs at once within one model run
PROCESSES = 3
# Curves of the DC decks: run, file, key
CURVES = (("dc", "opamp_low.txt", "opamp_low"), ("dc", "opamp_mid.txt", "opamp"), ("dc", "opamp_high.txt", "opamp_high"),
          ("dc_reference", "opamp_reference.txt", "opamp_reference"))
SWEEP = (-0.55, 0.55, 0.005)
# Nominal gain of each amplify network to its output, with the range that the run must show
NETWORK_GAINS = {"first": 1.0, "pass": 2.0, "reference": 1.0}
SETS = ("a", "b")
SIDES = ("p", "n")
KINDS = ("a", "b", "f")

# Run name: deck, figures, parameter settings written over the deck's own
NOISE_FIGURES = ("check_resistance_ohm", "check_density", "network_gain", "network_output_v")
DECKS = {
    "dc": ("benches/model_dc.sp", ("sweeps_written",), {}),
    "dc_reference": ("benches/model_dc_reference.sp", ("sweeps_written",), {}),
    "noise_first": ("benches/model_noise.sp", NOISE_FIGURES, {"network": 1}),
    "noise_pass": ("benches/model_noise.sp", NOISE_FIGURES, {"network": 2}),
    "noise_reference": ("benches/model_noise.sp", NOISE_FIGURES, {"network": 3}),
    "ac": ("benches/model_ac.sp", ("input_capacitance_f", "coupling_f"), {}),
    "ladder": ("benches/model_ladder.sp", ("ladder_reference_v", "threshold_high_v", "threshold_low_v",
                                           "threshold_zero_v"), {}),
}
OFFSET_DECK = "benches/offset_storage.sp"
OFFSET_FIGURES = ("offset_uv",)


# SPICE numbers

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}


def spice_number(text):
    """A SPICE value such as 12.9u, 1.5E-15 or 2meg, as a float. Anything else raises."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise RunFailed(f"'{text}' is not a SPICE number")
    value = float(match[1]) * SUFFIXES.get(match[2], 1.0)
    if not math.isfinite(value):
        raise RunFailed(f"'{text}' is not finite")
    return value


def product(text):
    """A kit parameter written as a product of numbers, such as 1.1*1.5E-15."""
    return math.prod(spice_number(factor) for factor in text.split("*"))


# Kit figures

def kit_capacitor(header):
    """The cap_cmim figures of the header's capacitor corner, read from the kit's model files.

    cornerCAP.lib sets the area capacitance cap_carea for the corner's section. capacitors_mod.lib
    gives the cmim_core model its edge capacitance CJSW and temperature coefficients, and
    capacitors_mod_mismatch.lib the relative area sigma of agauss(1, 0.01) divided by the square
    root of the area in um2.
    """
    found = re.search(r"(?mi)^\.lib\s+(\S*cornerCAP\.lib)\s+(\w+)\s*$", header)
    if not found:
        raise RunFailed("the header names no section of cornerCAP.lib")
    corner_file, section = Path(found[1]), found[2]
    text = corner_file.read_text()
    body = re.search(rf"(?msi)^\.lib\s+{section}\s*$(.*?)^\.endl", text)
    area = body and re.search(r"(?mi)^\.param\s+cap_carea\s*=\s*(\S+)\s*$", body[1])
    if not area:
        raise RunFailed(f"no cap_carea in section {section} of {corner_file}")
    model = (corner_file.parent / "capacitors_mod.lib").read_text()
    core = re.search(r"(?mi)^\.model\s+cmim_core\s+C\s*\((.*?)\)", model)
    if not core:
        raise RunFailed("no cmim_core model in capacitors_mod.lib")
    settings = dict(re.findall(r"(\w+)=(\S+)", core[1]))
    mismatch = (corner_file.parent / "capacitors_mod_mismatch.lib").read_text()
    sigma = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([^,\s]+)\s*,", mismatch)
    if not sigma:
        raise RunFailed("no cap_carea_mm in capacitors_mod_mismatch.lib")
    return {"section": section, "area": product(area[1]), "edge": spice_number(settings["CJSW"]),
            "tc1": spice_number(settings["TC1"]), "tc2": spice_number(settings["TC2"]),
            "tnom": spice_number(settings["TNOM"]), "sigma": spice_number(sigma[1])}


def cmim(width, length, kit, temperature):
    """Capacitance of one cap_cmim of width and length in metres at a temperature in C."""
    width_um, length_um = width * 1e6, length * 1e6
    nominal = kit["area"] * width_um * length_um + kit["edge"] * 2 * (width_um + length_um)
    rise = temperature - kit["tnom"]
    return nominal * (1 + kit["tc1"] * rise + kit["tc2"] * rise * rise)


# Capacitors of sccore

def subcircuit(netlist, name):
    """The lines of one subcircuit, continuations joined."""
    text = re.sub(r"\n\+", " ", netlist)
    found = re.search(rf"(?msi)^\.subckt\s+{name}\b.*?$(.*?)^\.ends\b", text)
    if not found:
        raise RunFailed(f"no subcircuit {name} in the netlist")
    return [line.strip() for line in found[1].split("\n") if line.strip() and not line.startswith("*")]


def read_capacitors(netlist, kit, temperature):
    """Ca, Cb and Cf of each set and side of sccore, and the parasitic capacitance on its top plates.

    Each capacitor is its cap_cmim devices between the top plate XS_top and the plate XS_a, XS_b or
    XS_f (set X, side S). The summing node and the top plate of the amplifying set are one node in
    the amplify phase. Every other extracted capacitance on them counts in "top", that to the other
    side's top plate or summing node twice, since the two move in opposite directions. Extracted
    capacitance straight to the set's own plates lies across the capacitor and is given apart as
    ca_wiring, cb_wiring and cf_wiring.
    """
    devices = {(group, side, kind): [] for group in SETS for side in SIDES for kind in KINDS}
    wiring = {(group, side, kind): 0.0 for group in SETS for side in SIDES for kind in KINDS}
    top = {(group, side): 0.0 for group in SETS for side in SIDES}
    sizes = set()
    lines = subcircuit(netlist, "sccore")
    for line in lines:
        fields = line.split()
        if line[0] in "xX" and "cap_cmim" in fields:
            nodes = fields[1:fields.index("cap_cmim")]
            parameters = dict(field.split("=", 1) for field in fields[fields.index("cap_cmim") + 1:] if "=" in field)
            named = [re.fullmatch(r"([ab])([pn])_(top|a|b|f)", node) for node in nodes]
            if not any(named):
                continue
            if len(nodes) != 2 or not all(named) or named[0].group(1, 2) != named[1].group(1, 2) \
                    or sorted(match[3] == "top" for match in named) != [False, True]:
                raise RunFailed(f"sccore's capacitor '{line}' is not between a top plate and its own plate")
            if "w" not in parameters or "l" not in parameters:
                raise RunFailed(f"sccore's capacitor '{line}' has no w and l")
            plate = named[0] if named[1][3] == "top" else named[1]
            width, length = spice_number(parameters["w"]), spice_number(parameters["l"])
            sizes.add((width, length))
            devices[(plate[1], plate[2], plate[3])].append(cmim(width, length, kit, temperature))
    if missing := [f"{group}{side}_{kind}" for (group, side, kind), found in devices.items() if not found]:
        raise RunFailed(f"sccore has no cap_cmim on {', '.join(missing)}")
    if len(sizes) != 1:
        raise RunFailed(f"sccore's capacitors come in several sizes: {sorted(sizes)}")

    for line in lines:
        fields = line.split()
        if line[0] not in "cC":
            continue
        if len(fields) < 4:
            raise RunFailed(f"sccore's capacitance '{line}' is incomplete")
        first, second, value = fields[1], fields[2], spice_number(fields[3].removeprefix("c="))
        for group in SETS:
            for side in SIDES:
                other = "n" if side == "p" else "p"
                node = {f"{group}{side}_top", f"SUM{side.upper()}"}
                opposite = {f"{group}{other}_top", f"SUM{other.upper()}"}
                if (first in node) == (second in node):
                    continue
                far = second if first in node else first
                plate = re.fullmatch(rf"{group}{side}_([abf])", far)
                if plate:
                    wiring[(group, side, plate[1])] += value
                elif far in opposite:
                    top[(group, side)] += 2 * value
                else:
                    top[(group, side)] += value

    capacitors = {}
    for group in SETS:
        entry = {}
        for kind in KINDS:
            for side in SIDES:
                entry[f"c{kind}_{side}"] = sum(devices[(group, side, kind)])
            entry[f"c{kind}"] = (entry[f"c{kind}_p"] + entry[f"c{kind}_n"]) / 2
            entry[f"c{kind}_wiring"] = (wiring[(group, "p", kind)] + wiring[(group, "n", kind)]) / 2
        for side in SIDES:
            entry[f"top_{side}"] = top[(group, side)]
        entry["top"] = (entry["top_p"] + entry["top_n"]) / 2
        capacitors[group.upper()] = entry
    (width, length), = sizes
    return capacitors, (width, length)


# Simulation outputs

# A homotopy that fails before the next one succeeds leaves this warning. A point that no step
# solves prints an error, which still fails the run.
STEPPING = re.compile(r"^\s*Warning: (dynamic gmin|true gmin|source) stepping failed\s*$", re.I)


def read_figures(name, text, wanted):
    """Figures printed once each as 'name = number', with any ngspice error failing the run."""
    return adc_dc.read_run(name, "\n".join(line for line in text.split("\n") if not STEPPING.match(line)), wanted)


def read_log(name, path, wanted):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise RunFailed(f"run {name}: no log ({error.strerror}: {path})") from None
    return read_figures(name, text, wanted)


def read_curve(name, text):
    """One DC transfer written by wrdata: output and offset-free input of the op-amp, in volts.

    The columns are the swept target, the differential output and the differential input. The
    input at zero output, found between the two points about it, is the offset removed.
    """
    lines = [line for line in text.split("\n") if line.strip()]
    if not lines or lines[0].split() != ["v-sweep", "output", "input"]:
        raise RunFailed(f"curve {name}: no header 'v-sweep output input'")
    start, stop, step = SWEEP
    count = round((stop - start) / step) + 1
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 3:
            raise RunFailed(f"curve {name}: '{line.strip()[:80]}' has not three columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RunFailed(f"curve {name}: '{line.strip()[:80]}' is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise RunFailed(f"curve {name}: '{line.strip()[:80]}' is not finite")
        rows.append(values)
    if len(rows) != count:
        raise RunFailed(f"curve {name}: {len(rows)} points, not {count}")
    for index, (target, _, _) in enumerate(rows):
        if abs(target - (start + index * step)) > step / 100:
            raise RunFailed(f"curve {name}: point {index} is at {target:g} V, not {start + index * step:g} V")
    outputs = [row[1] for row in rows]
    inputs = [row[2] for row in rows]
    if any(later <= earlier for earlier, later in zip(outputs, outputs[1:])):
        raise RunFailed(f"curve {name}: the output does not rise with the target")
    crossing = next((index for index in range(count - 1) if outputs[index] <= 0 < outputs[index + 1]), None)
    if crossing is None:
        raise RunFailed(f"curve {name}: the output never crosses zero")
    share = -outputs[crossing] / (outputs[crossing + 1] - outputs[crossing])
    offset = inputs[crossing] + share * (inputs[crossing + 1] - inputs[crossing])
    inputs = [value - offset for value in inputs]
    if gain(outputs, inputs, 0.0) <= 1:
        raise RunFailed(f"curve {name}: the op-amp's gain at mid-swing is not above one")
    return {"output": outputs, "input": inputs}


def gain(outputs, inputs, at, span=0.01):
    """Differential gain of a curve at an output level, the slope over +-span about it."""
    def input_at(level):
        for index in range(len(outputs) - 1):
            if outputs[index] <= level <= outputs[index + 1]:
                share = (level - outputs[index]) / (outputs[index + 1] - outputs[index])
                return inputs[index] + share * (inputs[index + 1] - inputs[index])
        raise RunFailed(f"the curve does not reach {level:g} V")
    change = input_at(at + span) - input_at(at - span)
    if change == 0:
        raise RunFailed(f"the curve's input does not change about {at:g} V")
    return 2 * span / change


def gain_db(curve, at):
    return 20 * math.log10(abs(gain(curve["output"], curve["input"], at)))


def noise_estimates(runs, capacitance, temperature):
    """Input-referred rms noise estimates from the noise runs of each network, in volts.

    Each network's integrated output noise is divided by its gain at 100 kHz, which must lie within
    30% of its nominal value. Sampling is kT/C on Cb of each side, 2kT/Cb differential. Each run's
    resistor check must show rppd's thermal noise at 4kTR within a factor of two.
    """
    kelvin = temperature + 273.15
    estimates = {"sampling": math.sqrt(2 * BOLTZMANN * kelvin / capacitance)}
    for network, nominal in NETWORK_GAINS.items():
        figures = runs[network]
        ratio = figures["check_density"] ** 2 / (4 * BOLTZMANN * kelvin * figures["check_resistance_ohm"])
        if not 0.5 <= ratio <= 2:
            raise RunFailed(f"rppd's noise is {ratio:.3g} times 4kTR, so .noise does not see the poly resistors")
        measured = figures["network_gain"]
        if not 0.7 * nominal <= measured <= 1.3 * nominal:
            raise RunFailed(f"the {network} network's gain is {measured:.4g}, not about {nominal:g}")
        estimates[network] = figures["network_output_v"] / measured
    return estimates


def offset_statistics(nominal, samples):
    """Offset left after storage in volts from offset_uv: the nominal run as mean, the samples' sigma."""
    if len(samples) < 2:
        raise RunFailed("the offset sigma needs two samples or more")
    values = [value * 1e-6 for value in samples]
    return {"mean": nominal * 1e-6, "sigma": statistics.stdev(values), "samples": len(values),
            "sample_mean": statistics.fmean(values)}


# Run decks

def mismatch_header(header, seed):
    """The header with each kit section swapped for its _mismatch twin and a fixed seed.

    signoff hands a command bench the plain corner models, so the mismatch samples take the same
    corner's _mismatch sections, where the kit has one (the diodes have none).
    """
    lines, swapped = [], []
    for line in header.split("\n"):
        found = re.fullmatch(r"(\.lib\s+)(\S+)(\s+)(\w+)\s*", line, re.I)
        if found:
            sections = re.findall(r"(?mi)^\.lib\s+(\w+)", Path(found[2]).read_text())
            if found[4] + "_mismatch" in sections:
                line = f"{found[1]}{found[2]}{found[3]}{found[4]}_mismatch"
                swapped.append(found[4])
        elif re.match(r"\.options?\s", line, re.I):
            line, count = re.subn(r"\bseed=\S+", f"seed={seed}", line)
            if not count:
                line += f" seed={seed}"
        lines.append(line)
    if not any(section.startswith("mos_") for section in swapped) or not any(section.startswith("cap_") for section in swapped):
        raise RunFailed("the header has no MOS or capacitor section with a _mismatch twin")
    if not any(re.search(rf"\bseed={seed}\b", line) for line in lines):
        lines.append(f".option seed={seed}")
    return "\n".join(lines)


def body_of(name, text):
    """A deck without its title and .end."""
    lines = text.split("\n")[1:]
    if not any(line.strip().lower() == ".end" for line in lines):
        raise RunFailed(f"{name} has no .end")
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def inline_includes(text, directory, cells):
    """The deck's own .include files written in, without the cells that signoff's netlist defines."""
    lines = []
    for line in text.split("\n"):
        found = re.fullmatch(r"\.include\s+\"?([^\"\s]+)\"?\s*", line.strip(), re.I)
        if not found:
            lines.append(line)
            continue
        included = (directory / found[1]).read_text()
        for cell in cells:
            included = re.sub(rf"(?msi)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*\n?", "", included)
        lines.append(included)
    return "\n".join(lines)


def set_parameters(name, body, values):
    """The deck with each of its own .param lines for values written over."""
    for key, value in values.items():
        body, count = re.subn(rf"(?mi)^\.param\s+{key}\s*=\s*\S+\s*$", f".param {key}={value}", body)
        if count != 1:
            raise RunFailed(f"{name} has no single '.param {key}=' line")
    return body


def write_run(folder, title, header, netlist, body, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    deck = [title, f'.include "{header}"', f'.include "{netlist}"', body, f".param vdd={vdd}", ".end", ""]
    (folder / "run.sp").write_text("\n".join(deck))


def start_together(runs):
    """Every deck in runs at once, as signoff starts a deck bench, without waiting for free cores: a
    wait here holds one of signoff's jobs, and the checks queued behind it, for as long as another
    configuration's runs fill the machine. The exit code of each run."""
    command = ["ngspice", "-b", "run.sp"]
    if shutil.which("stdbuf"):
        # Without line buffering a message on stderr can land inside a printed number.
        command = ["stdbuf", "-oL", *command]
    processes = {}
    for name, folder in runs.items():
        with open(folder / "run.log", "w") as log:
            processes[name] = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return {name: process.wait() for name, process in processes.items()}


def run_all(runs, limit):
    """Run each deck in its folder, within limit at once and the machine's cores, and time each."""
    cores = len(os.sched_getaffinity(0))
    processes, started, finished = {}, {}, {}

    def watch(name, process):
        process.wait()
        finished[name] = time.monotonic()

    try:
        for name, folder in runs.items():
            processes[name] = adc_dc.start(name, folder, list(processes.values()), min(limit, cores), cores)
            started[name] = time.monotonic()
            threading.Thread(target=watch, args=(name, processes[name]), daemon=True).start()
        for process in processes.values():
            process.wait()
    except BaseException:
        for process in processes.values():
            if process.poll() is None:
                process.kill()
        raise
    deadline = time.monotonic() + 5
    while len(finished) < len(processes) and time.monotonic() < deadline:
        time.sleep(0.01)
    return {name: process.returncode for name, process in processes.items()}, \
        {name: finished.get(name, time.monotonic()) - started[name] for name in processes}


def environment():
    values = {}
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            raise RunFailed(f"{key} is not set: signoff runs this command")
        values[key] = os.environ[key]
    return values


def simulate(folder):
    """The model's parameters at signoff's corner, from the block decks run in folder."""
    settings = environment()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_path, netlist_path = Path(settings["SIGNOFF_HEADER"]), Path(settings["SIGNOFF_NETLIST"])
    header, netlist = header_path.read_text(), netlist_path.read_text()
    cells = re.findall(r"(?mi)^\.subckt\s+(\S+)", netlist)
    for cell in ("ota", "sccore", "bias", "ladder"):
        if cell.lower() not in (name.lower() for name in cells):
            raise RunFailed(f"the netlist has no {cell}")

    # Decks
    runs = {}
    for name, (deck, _, values) in DECKS.items():
        write_run(folder / name, f"model {name} at {settings['SIGNOFF_CORNER']}", header_path, netlist_path,
                  set_parameters(deck, body_of(deck, (ROOT / deck).read_text()), values), settings["SIGNOFF_VDD"])
        runs[name] = folder / name
    offset_body = inline_includes(body_of(OFFSET_DECK, (ROOT / OFFSET_DECK).read_text()),
                                  (ROOT / OFFSET_DECK).parent, cells)
    write_run(folder / "offset_nominal", f"model offset nominal at {settings['SIGNOFF_CORNER']}", header_path,
              netlist_path, offset_body, settings["SIGNOFF_VDD"])
    runs["offset_nominal"] = folder / "offset_nominal"
    for seed in SEEDS:
        name = f"offset_sample_{seed}"
        (folder / name).mkdir(parents=True, exist_ok=True)
        sample_header = folder / name / "header.spice"
        sample_header.write_text(mismatch_header(header, seed))
        write_run(folder / name, f"model offset sample {seed} at {settings['SIGNOFF_CORNER']}", sample_header,
                  netlist_path, offset_body, settings["SIGNOFF_VDD"])
        runs[name] = folder / name

    # Runs
    codes, seconds = run_all(runs, PROCESSES)
    (folder / "seconds.json").write_text(json.dumps({name: round(value, 1) for name, value in seconds.items()},
                                                    indent=1) + "\n")
    if failed := [f"run {name}: ngspice exited with {code}" for name, code in codes.items() if code]:
        raise RunFailed("; ".join(failed) + f" (logs in {folder})")
    parameters = collect(folder, settings)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    return parameters


def collect(folder, settings):
    """The model's parameters from the runs in folder, each log and curve read strictly."""
    folder = Path(folder)
    header, netlist = Path(settings["SIGNOFF_HEADER"]).read_text(), Path(settings["SIGNOFF_NETLIST"]).read_text()
    temperature = spice_number(settings["SIGNOFF_TEMP"])
    wanted = {name: figures for name, (_, figures, _) in DECKS.items()}
    wanted |= {"offset_nominal": OFFSET_FIGURES} | {f"offset_sample_{seed}": OFFSET_FIGURES for seed in SEEDS}
    figures, failures = {}, []
    for name in wanted:
        try:
            figures[name] = read_log(name, folder / name / "run.log", wanted[name])
        except RunFailed as error:
            failures.append(str(error))
    curves = {}
    for run, file, key in CURVES:
        try:
            curves[key] = read_curve(file, (folder / run / file).read_text())
        except OSError:
            failures.append(f"curve {file}: not written")
        except RunFailed as error:
            failures.append(str(error))
    if failures:
        raise RunFailed("; ".join(failures) + f" (logs in {folder})")

    # Parameters
    kit = kit_capacitor(header)
    capacitors, (width, length) = read_capacitors(netlist, kit, temperature)
    ac, ladder = figures["ac"], figures["ladder"]
    # Signs. The op-amp curves give the input INP - INN against the output OUTP - OUTN, both rising
    # together. coupling is positive where the charge acts as added feedback capacitance from each
    # output to the input that it feeds back to, so that a pass loses output change. The offset
    # keeps offset_storage's sign, that of the pass's differential output error.
    return {
        "corner": settings["SIGNOFF_CORNER"],
        "vdd": spice_number(settings["SIGNOFF_VDD"]),
        "reference": ladder["ladder_reference_v"],
        "capacitors": capacitors,
        "opamp_input_capacitance": ac["input_capacitance_f"],
        "coupling": ac["coupling_f"],
        "unit_sigma": kit["sigma"] / math.sqrt(width * length * 1e12),
        **curves,
        "offset": offset_statistics(figures["offset_nominal"]["offset_uv"],
                                    [figures[f"offset_sample_{seed}"]["offset_uv"] for seed in SEEDS]),
        "thresholds": {"high": ladder["threshold_high_v"], "low": ladder["threshold_low_v"],
                       "zero": ladder["threshold_zero_v"]},
        "comparator_sigma": COMPARATOR_SIGMA,
        "noise": noise_estimates({network: figures[f"noise_{network}"] for network in NETWORK_GAINS},
                                 capacitors["A"]["cb"], temperature),
    }
