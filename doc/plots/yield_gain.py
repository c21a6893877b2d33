#!/usr/bin/env python3
"""The model's no-missing-code yield against the op-amp's gain, for the converter and the plain flip-around cyclic baseline.

Usage: yield_gain.py PARAMETERS.json OUT.png
The op-amp curves of PARAMETERS.json are scaled in input, which divides the gain at every output
by the same factor and keeps the curve's shape.
"""

import copy
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import analysis, converter  # noqa: E402

INSTANCES = 200
FACTORS = (0.125, 0.25, 0.5, 1.0, 2.0, 4.0)


def scaled(parameters, factor):
    changed = copy.deepcopy(parameters)
    for name in converter.CURVES:
        if name in changed:
            changed[name] = {"output": list(parameters[name]["output"]),
                             "input": [value * factor for value in parameters[name]["input"]]}
    return changed


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    parameters = json.loads(Path(sys.argv[1]).read_text())
    checked = converter.check_parameters(parameters)
    curve = converter.TransferCurve(checked["opamp"]["output"], checked["opamp"]["input"])
    mid = 20 * np.log10(curve.gain(0.0))
    gains, recirculated, baseline = [], [], []
    for factor in FACTORS:
        changed = scaled(parameters, factor)
        gains.append(mid - 20 * np.log10(factor))
        recirculated.append(analysis.dnl_yield_pct(changed, count=INSTANCES)[0])
        baseline.append(analysis.baseline_yield_pct(changed, count=INSTANCES)[0])
        print(f"gain {gains[-1]:.1f} dB: yield {recirculated[-1]:.1f} %, baseline {baseline[-1]:.1f} %")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    axes.plot(gains, recirculated, "o-", label="reference recirculated")
    axes.plot(gains, baseline, "s-", label="plain flip-around cyclic")
    axes.axvline(mid, color="grey", lw=0.6, ls="--")
    axes.axhline(99, color="grey", lw=0.6, ls=":")
    axes.set_xlabel("op-amp gain at mid-swing (dB)")
    axes.set_ylabel("yield (%)")
    axes.set_title(f"model at {checked['corner']}: |DNL| <= 0.7 LSB and no missing code, {INSTANCES} instances;\n"
                   "dashed line at the simulated gain", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
