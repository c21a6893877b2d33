#!/usr/bin/env python3
"""model: block simulations at one corner, with a few of their figures printed."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks  # noqa: E402


def figures(parameters):
    """The printed figures, each in the unit that its name ends with."""
    curve = parameters["opamp"]
    noise = parameters["noise"]
    return {
        "gain_mid_db": blocks.gain_db(curve, 0.0),
        "gain_edge_db": min(blocks.gain_db(curve, -0.5), blocks.gain_db(curve, 0.5)),
        "input_capacitance_ff": parameters["opamp_input_capacitance"] * 1e15,
        "coupling_ff": parameters["coupling"] * 1e15,
        "offset_mean_uv": parameters["offset"]["mean"] * 1e6,
        "offset_sigma_uv": parameters["offset"]["sigma"] * 1e6,
        "threshold_high_mv": parameters["thresholds"]["high"] * 1e3,
        "threshold_low_mv": parameters["thresholds"]["low"] * 1e3,
        "cf_ff": parameters["capacitors"]["A"]["cf"] * 1e15,
        "top_ff": parameters["capacitors"]["A"]["top"] * 1e15,
        "noise_sampling_uv": noise["sampling"] * 1e6,
        "noise_first_uv": noise["first"] * 1e6,
        "noise_pass_uv": noise["pass"] * 1e6,
        "noise_reference_uv": noise["reference"] * 1e6,
    }


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise blocks.RunFailed("SIGNOFF_DIR is not set: signoff runs this command")
    parameters = blocks.simulate(os.environ["SIGNOFF_DIR"])
    for name, value in figures(parameters).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except blocks.RunFailed as error:
        sys.exit(f"model: {error}")
