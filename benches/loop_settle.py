#!/usr/bin/env python3
"""loop_settle: both loops from power-up, in the first pass after FIRST and in recirculating passes.

benches/loop_settle.sp stretches the first pass after FIRST, where the reference loop makes its
first transfer, and reads the common mode, VCMI, the first transfers and the passes' weights.
benches/pass_settle.sp runs every half period from FIRST on for 500 ns and reads recirculating
passes with d = +1 and d = -1 at the largest step. sig_err_lsb and ref_err_lsb, the figures of
the settling rows, are the worse of the two decks for each loop. A deck that stops with
'timestep too small' is run once more with a smaller largest step.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks  # noqa: E402  environment, run folders and strict log reading

ROOT = Path(__file__).resolve().parents[1]
FIRST = ("release_after_top_ns", "sig_first_err_lsb", "ref_first_err_lsb", "settle_ns", "sig_residue_mv",
         "ref_residue_mv", "out_cm_mv", "vcmi_dev_mv", "first_transfer_err_pct", "first_ratio_err_pct",
         "reference_gain_pct", "first_gain_pct", "plus_gain_pct", "minus_gain_pct", "pass_step_lsb",
         "pass_step_signed_lsb", "pass_err_lsb", "first_weight", "reference_b_pct", "reference_a_pct",
         "second_b_pct", "signal_b_pct", "reference_split_uv", "main_pass1_lsb", "main_pass2_lsb",
         "main_pass3_lsb", "twin_pass1_lsb", "twin_pass2_lsb", "twin_pass3_lsb", "reference_b_lsb",
         "second_b_lsb")
PASSES = ("sig_pass_err_lsb", "ref_pass_err_lsb", "pass_settle_ns", "rise_before_mv", "rise_after_mv",
          "fall_before_mv", "fall_after_mv",
          *[f"{loop}_pass{number}_lsb" for loop in ("rise", "fall", "rise_ref", "fall_ref") for number in range(1, 4)])
# Run name: deck, figures
DECKS = {"first": ("benches/loop_settle.sp", FIRST), "passes": ("benches/pass_settle.sp", PASSES)}


def worst_errors(figures):
    """The settling rows' figures: each loop's worse error of the first pass and the recirculating passes."""
    first, passes = figures["first"], figures["passes"]
    return {"sig_err_lsb": max(first["sig_first_err_lsb"], passes["sig_pass_err_lsb"]),
            "ref_err_lsb": max(first["ref_first_err_lsb"], passes["ref_pass_err_lsb"])}


def collect(folder):
    """Each run's figures, read strictly from its log in folder."""
    return {name: blocks.read_log(name, Path(folder) / name / "run.log", wanted)
            for name, (_, wanted) in DECKS.items()}


def smaller_step(name, deck):
    """The deck with its transient's largest step cut to four fifths."""
    found = re.search(r"(?m)^(\.tran\s+\S+\s+\S+\s+\S+\s+)([0-9.]+)n(\s+uic\s*)$", deck)
    if not found:
        raise blocks.RunFailed(f"run {name}: its deck has no '.tran ... STEPn uic' line")
    step = float(found[2]) * 0.8
    return deck[:found.start()] + f"{found[1]}{step:.3g}n{found[3]}" + deck[found.end():]


def retry_stopped(runs, codes):
    """Runs that stopped with 'timestep too small' once more with a smaller largest step, their first
    logs kept as run.stopped.log. A second stop, or any other failure, still fails the bench."""
    again = {}
    for name, code in codes.items():
        log = runs[name] / "run.log"
        if code and "timestep too small" in log.read_text(errors="replace").lower():
            log.rename(runs[name] / "run.stopped.log")
            deck = runs[name] / "run.sp"
            deck.write_text(smaller_step(name, deck.read_text()))
            again[name] = runs[name]
    return {**codes, **blocks.start_together(again)} if again else codes


def simulate(folder):
    settings = blocks.environment()
    folder = Path(folder)
    header, netlist = Path(settings["SIGNOFF_HEADER"]), Path(settings["SIGNOFF_NETLIST"])
    cells = re.findall(r"(?mi)^\.subckt\s+(\S+)", netlist.read_text())
    for cell in ("ota", "sccore"):
        if cell not in (name.lower() for name in cells):
            raise blocks.RunFailed(f"the netlist has no {cell}")
    runs = {}
    for name, (deck, _) in DECKS.items():
        body = blocks.inline_includes(blocks.body_of(deck, (ROOT / deck).read_text()), (ROOT / deck).parent, cells)
        blocks.write_run(folder / name, f"loop_settle {name} at {settings['SIGNOFF_CORNER']}", header, netlist, body,
                         settings["SIGNOFF_VDD"])
        runs[name] = folder / name
    codes = retry_stopped(runs, blocks.start_together(runs))
    if failed := [f"run {name}: ngspice exited with {code}" for name, code in codes.items() if code]:
        raise blocks.RunFailed("; ".join(failed) + f" (logs in {folder})")
    return collect(folder)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise blocks.RunFailed("SIGNOFF_DIR is not set: signoff runs this command")
    figures = simulate(os.environ["SIGNOFF_DIR"])
    for run in figures.values():
        for name, value in run.items():
            print(f"{name} = {value:.6g}")
    for name, value in worst_errors(figures).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except blocks.RunFailed as error:
        sys.exit(f"loop_settle: {error}")
