#!/usr/bin/env python3
"""The op-amp's differential loop gain in the signal loop's conversion pass at each corner, from ota_stb's circuit.

Usage: loop_gain.py SPEC_FOLDER OUT.png
SPEC_FOLDER is signoff's spec folder of a run (it holds ota_stb/CORNER/ with header.spice and cells.spice).
"""

import sys
from pathlib import Path

import numpy as np

from spice import ROOT, circuit, run

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CONTROL = """.control
save spv_op spv_on spv_fp spv_fn vspip#branch vspin#branch
optran 1 1 1 0 10u 0
ac dec 50 1k 3g
let tv = -(v(spv_op) - v(spv_on))/(v(spv_fp) - v(spv_fn))
let ti = -(i(vspip) - i(vspin))/(1 + i(vspip) - i(vspin))
let loop = (tv*ti - 1)/(2 + tv + ti)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
wrdata loop.txt magnitude phase
.endc"""


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    spec, out = Path(sys.argv[1]), Path(sys.argv[2])
    curves = {}
    for corner in CORNERS:
        folder = spec / "ota_stb" / corner
        work = run(folder, ROOT / "build/plots/loop_gain" / corner, f"loop gain at {corner}",
                   circuit(folder) + CONTROL.split("\n"))
        data = np.loadtxt(work / "loop.txt")
        if data.ndim != 2 or data.shape[1] != 4:
            sys.exit(f"loop_gain: {work / 'loop.txt'} does not hold two vectors")
        curves[corner] = data[:, 0], data[:, 1], data[:, 3]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=100)
    for corner, (frequency, magnitude, phase) in curves.items():
        phase = np.unwrap(np.radians(phase))
        phase = np.degrees(phase - 2 * np.pi * np.round(phase[0] / (2 * np.pi)))
        crossing = np.argmax(magnitude < 0)
        top.semilogx(frequency, magnitude, lw=1.2, label=corner)
        bottom.semilogx(frequency, phase, lw=1.2)
        print(f"{corner}: peak {magnitude.max():.1f} dB, crossover {frequency[crossing] / 1e6:.1f} MHz, "
              f"margin {180 + phase[crossing]:.1f} deg")
    # Below a few tens of kilohertz the bench's DC paths to the storage gates and the CMFB control
    # node take the loop gain down, which the switched circuit does not see.
    top.set_xlim(3e4, 3e9)
    top.axhline(0, color="grey", lw=0.6)
    top.set_ylabel("loop gain (dB)")
    top.legend(fontsize=8)
    bottom.axhline(-180, color="grey", lw=0.6)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3, which="both")
    top.set_title("signal loop, conversion pass, extracted op-amp", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
