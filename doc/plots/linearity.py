#!/usr/bin/env python3
"""The model's DNL and INL at one corner: the nominal converter, and the worst DNL of each code over the mismatch instances.

Usage: linearity.py PARAMETERS.json OUT.png
PARAMETERS.json is what the model bench wrote in its run folder at that corner.
"""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import analysis, converter  # noqa: E402

INSTANCES = 200


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    parameters = converter.check_parameters(json.loads(Path(sys.argv[1]).read_text()))
    nominal = analysis.linearity(analysis.code_widths(converter.nominal_instance(parameters)))
    _, spread = analysis.dnl_yield_pct(parameters, count=INSTANCES)
    envelope = analysis.worst(spread["dnl"], axis=0)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    codes = np.arange(1, 1023)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.6), dpi=100)
    top.plot(codes, envelope, lw=0.6, color="C1", label=f"largest |DNL| of {INSTANCES} mismatch instances")
    top.plot(codes, nominal["dnl"][0], lw=0.8, color="C0", label="nominal")
    top.axhline(0.7, color="grey", lw=0.6, ls="--")
    top.axhline(-0.7, color="grey", lw=0.6, ls="--")
    top.set_ylabel("DNL (LSB)")
    top.legend(fontsize=8, loc="lower right")
    bottom.plot(np.arange(1, 1024), nominal["inl"][0], lw=0.8)
    bottom.set_ylabel("INL, endpoint fit (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    top.set_title(f"model at {parameters['corner']}", fontsize=10)
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"nominal: DNL {analysis.worst(nominal['dnl'])[0]:.3f} LSB, INL {analysis.worst(nominal['inl'])[0]:.3f} LSB; "
          f"largest DNL over {INSTANCES} instances {envelope.max():.3f} LSB")


if __name__ == "__main__":
    main()
