#!/usr/bin/env python3
"""Residues of one conversion on transistors: runs adc_dc's deck for its first conversion with the loops' outputs saved, and plots them.

Usage: residues.py RUN_FOLDER OUT.png [INPUT]
RUN_FOLDER is a folder that signoff left for adc_dc at one corner (header.spice and cells.spice).
"""

import sys
from pathlib import Path

import numpy as np

from spice import ROOT, circuit, run

RESET_US = 3.0
HALF = 250e-9


def simulate(folder, work, value):
    """adc_dc's circuit for its first conversion, with the loops' outputs written out."""
    stop = (RESET_US + 8.3) * 1e-6
    # The deck's own vdd gives way to the corner's, as adc_dc.py sets it.
    supply = [line for line in (folder / "header.spice").read_text().split("\n") if line.startswith(".param vdd=")]
    lines = circuit(folder, "benches/adc_dc.sp") + [
        f'.include "{ROOT / "circuits/adc_core.sp"}"',
        *supply[-1:],
        f".param input={value} second_input={value} power=0",
        ".control",
        "save v(xadc.soutp) v(xadc.soutn) v(xadc.routp) v(xadc.routn) v(dh) v(dl) v(code) v(known)",
        f"tran 5n {stop:.4g} 0 2n uic",
        "wrdata residues.txt v(xadc.soutp)-v(xadc.soutn) v(xadc.routp)-v(xadc.routn) v(dh) v(dl) v(code) v(known)",
        ".endc"]
    work.mkdir(parents=True, exist_ok=True)
    link = work / "sequencer_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/rtl/sequencer_cosim.vvp")
    run(folder, work, f"residues of one conversion at input {value:+g} V", lines)
    data = np.loadtxt(work / "residues.txt")
    if data.ndim != 2 or data.shape[1] != 12:
        sys.exit("residues: residues.txt does not hold six vectors")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9], data[:, 11]


def readings(time, wave, value):
    """Each half period's value 0.5 ns before its end, from FIRST (period 10) to the end of period 14."""
    edges = (RESET_US + 5.0) * 1e-6 + HALF * np.arange(1, 11)
    return np.interp(edges - 0.5e-9, time, wave)


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    folder, out = Path(sys.argv[1]).resolve(), Path(sys.argv[2])
    value = float(sys.argv[3]) if len(sys.argv) == 4 else 0.3472
    work = ROOT / "build/plots/residues"
    time, signal, reference, high, low, code, known = simulate(folder, work, value)
    residue, held = readings(time, signal, value), readings(time, reference, value)
    code_value = np.interp((RESET_US + 8.25) * 1e-6, time, code)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    window = (time > (RESET_US + 4.8) * 1e-6) & (time < (RESET_US + 7.6) * 1e-6)
    start = (RESET_US + 5.0) * 1e-6
    axes.plot((time[window] - start) * 1e6, 1e3 * signal[window], lw=1, label="signal loop output")
    axes.plot((time[window] - start) * 1e6, 1e3 * reference[window], lw=1, label="reference loop output")
    axes.plot(np.arange(1, 11) * 0.25 - 0.0005, 1e3 * residue, "o", ms=4, color="C0")
    for level in (125, -125):
        axes.axhline(level, color="grey", lw=0.6, ls="--")
    axes.set_xlabel("time from the start of FIRST (us)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title(f"one conversion of {value:+.4f} V at tt, code {code_value:.0f}", fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print("half period  residue_mv  reference_mv")
    for number, (r, p) in enumerate(zip(residue, held), 1):
        print(f"{number:11d}  {1e3 * r:10.2f}  {1e3 * p:12.2f}")
    print(f"code = {code_value:.0f}")


if __name__ == "__main__":
    main()
