#!/usr/bin/env python3
"""model: block simulations at one corner, then the model's yield, INL and SNDR from their parameters."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import analysis, blocks, converter  # noqa: E402

# Each loop's op-amp on its own bias output
CURVES = {"signal_curve": "opamp", "reference_curve": converter.REFERENCE_CURVE}


def model_figures(parameters):
    """The model's figures at the corner, from fixed seeds."""
    dnl_yield, result = analysis.dnl_yield_pct(parameters, **CURVES)
    baseline_yield, _ = analysis.baseline_yield_pct(parameters, **CURVES)
    inl, _ = analysis.inl_lsb(parameters, **CURVES)
    return {"dnl_yield_pct": dnl_yield,
            "baseline_yield_pct": baseline_yield,
            "dnl_worst_lsb": float(analysis.worst(result["dnl"]).max()),
            "inl_lsb": inl,
            "sndr_db": analysis.sndr_db(parameters, **CURVES)}


def figures(parameters):
    """The block figures, each in the unit that its name ends with."""
    curve = parameters["opamp"]
    noise = parameters["noise"]
    return {
        "gain_mid_db": blocks.gain_db(curve, 0.0),
        "gain_edge_db": min(blocks.gain_db(curve, -0.5), blocks.gain_db(curve, 0.5)),
        "reference_gain_mid_db": blocks.gain_db(parameters[converter.REFERENCE_CURVE], 0.0),
        "reference_v": parameters["reference"],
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
    for name, value in (figures(parameters) | model_figures(parameters)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.RunFailed, converter.ParameterError) as error:
        sys.exit(f"model: {error}")
