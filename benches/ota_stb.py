#!/usr/bin/env python3
"""ota_stb: the op-amp's loop gains at one corner, in the loops' amplify networks and in its offset-storage loop.

The amplify networks (benches/ota_stb.sp) and the two loops in TRACK (benches/ota_storage.sp) are
separate circuits, because one operating point of both together does not converge. pm_deg, the
figure of the opamp_pm row, is the worse of the two decks' margins.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks  # noqa: E402  environment, run folders and strict log reading

ROOT = Path(__file__).resolve().parents[1]
AMPLIFY = ("idd_ua", "vcmi_mv", "pm_amplify_deg", "pm_sig_pass_deg", "pm_sig_first_deg", "pm_ref_pass_deg",
           "pm_ref_first_deg", "ugf_sig_pass_mhz", "ugf_sig_first_mhz", "ugf_ref_pass_mhz", "ugf_ref_first_mhz",
           "cm_pm_deg", "cm_pm_sig_pass_deg", "cm_pm_sig_first_deg", "cm_pm_ref_pass_deg", "cm_pm_ref_first_deg",
           "ugf_cm_sig_pass_mhz", "ugf_cm_sig_first_mhz", "ugf_cm_ref_pass_mhz", "ugf_cm_ref_first_mhz",
           "gain_mid_db", "gain_edge_db")
STORAGE = ("pm_storage_deg", "storage_sig_deg", "storage_ref_deg", "storage_sig_ck1_deg", "storage_sig_ck2_deg",
           "storage_ref_ck1_deg", "storage_ref_ck2_deg", "ugf_storage_sig_ck1_mhz", "ugf_storage_sig_ck2_mhz",
           "ugf_storage_ref_ck1_mhz", "ugf_storage_ref_ck2_mhz", "dc_storage_sig_db", "dc_storage_ref_db")
# Run name: deck, figures
DECKS = {"amplify": ("benches/ota_stb.sp", AMPLIFY), "storage": ("benches/ota_storage.sp", STORAGE)}


def worst_margin(figures):
    """The opamp_pm figure: the worse of the amplify networks' and the storage loops' margins."""
    return min(figures["amplify"]["pm_amplify_deg"], figures["storage"]["pm_storage_deg"])


def collect(folder):
    """Each run's figures, read strictly from its log in folder."""
    return {name: blocks.read_log(name, Path(folder) / name / "run.log", wanted)
            for name, (_, wanted) in DECKS.items()}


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
        blocks.write_run(folder / name, f"ota_stb {name} at {settings['SIGNOFF_CORNER']}", header, netlist, body,
                         settings["SIGNOFF_VDD"])
        runs[name] = folder / name
    codes = blocks.start_together(runs)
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
    print(f"pm_deg = {worst_margin(figures):.6g}")


if __name__ == "__main__":
    try:
        main()
    except blocks.RunFailed as error:
        sys.exit(f"ota_stb: {error}")
