"""Known answers for the converter model in model/converter.py and model/analysis.py."""
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model.analysis import code_widths, codes_for_inputs, ideal_codes, linearity, passing, worst
from model.converter import (ParameterError, check_parameters, closed_loop_factor, convert, linear_curve,
                             nominal_instance, redundancy_window, solve_pass, TransferCurve)

CASE = Path(__file__).resolve().parent / "cases" / "model_parameters.json"
LSB = 0.5 / 512


def typical():
    return json.loads(CASE.read_text())


def ideal(gain=math.inf, parasitic=0.0):
    """Equal capacitors, a straight op-amp curve, no parasitics, coupling or offsets."""
    parameters = typical()
    for name in "AB":
        parameters["capacitors"][name]["top"] = parasitic
    parameters["opamp_input_capacitance"] = 0.0
    parameters["coupling"] = 0.0
    for name in ("opamp", "opamp_low", "opamp_high"):
        parameters[name] = {key: value.tolist() for key, value in linear_curve(gain).items()}
    parameters["offset"] = {"mean": 0.0, "sigma": 0.0, "samples": 0}
    return parameters


def gain_for(alpha, feedback_factor):
    """Open-loop gain that gives a closed-loop factor alpha."""
    return 1 / (feedback_factor * (1 / alpha - 1))


# Loop gain

def test_closed_loop_factor():
    assert closed_loop_factor(1000, 0.25) == pytest.approx(250 / 251, rel=1e-12)
    assert closed_loop_factor(math.inf, 0.3) == 1


def test_pass_with_straight_curve_gives_alpha():
    gain, feedback, total = 400.0, 0.5e-12, 1.8e-12
    curve = TransferCurve(**{"output": [-0.6, 0.6], "needed": [-0.6 / gain, 0.6 / gain]})
    output = solve_pass(2 * 0.5e-12 * 0.1, feedback, total, 0.0, 0.0, curve, 0.0)
    assert output == pytest.approx(0.2 * closed_loop_factor(gain, feedback / total), rel=1e-9)


def test_coupling_loses_its_share_of_the_change():
    curve = TransferCurve(output=[-0.6, 0.6], needed=[0.0, 0.0])
    coupling, feedback = 0.64e-15, 0.5e-12
    output = solve_pass(1e-12 * 0.1, feedback, 1.5e-12, 0.3, 0.0, curve, coupling)
    assert output - 0.3 == pytest.approx((0.2 - 0.3) * feedback / (feedback + coupling), rel=1e-12)


# Ideal converter

def test_ideal_model_gives_ideal_codes():
    inputs = np.array([(k + 0.5) * LSB for k in (-512, -400, -129, -128, -1, 0, 1, 127, 128, 255, 256, 511)]
                      + [-0.6, -0.5001, 0.5001, 0.6])
    assert codes_for_inputs(ideal(), inputs).tolist() == ideal_codes(inputs, 0.5).tolist()


# Shih, "Precision Analog to Digital and Digital to Analog Conversion Using Reference Recirculating
# Algorithmic Architectures", section 3.4 (reference refresh) and section 3.7 (Fig. 3.14)

def test_loop_gain_error_at_the_carries():
    """A 5% loop-gain error leaves the plain cyclic converter its largest error at the major
    carry, half of it at the second and a quarter at the third, as the thesis's simulation shows. Across the carry of d_k the
    decision d_k+1 turns from +1 to -1, so the codes cancel and the residue r_k+2 jumps by
    2 alpha (2 P - 2 alpha P) = 2 alpha (1 - alpha) R, which the later passes count in their LSB
    (R / 2) / (2 alpha)^(7-k): an error of 2 (1 - alpha) (2 alpha)^(8-k) codes, 8.94, 4.70 and
    2.48, each 1 / (2 alpha) of the one before. The recirculated reference shrinks with the
    residue and leaves none."""
    alpha = 0.95
    gain = gain_for(alpha, 1 / 3)
    instance = nominal_instance(ideal(gain))
    alpha_first = float(closed_loop_factor(gain, 2 / 3))
    carries = np.array([0.5 / (4 * alpha_first * (2 * alpha) ** k) for k in range(3)])
    expected = [2 * (1 - alpha) * (2 * alpha) ** (7 - k) for k in range(3)]
    jumps = {}
    for recirculate in (False, True):
        below = convert(instance, carries * (1 - 1e-6), recirculate)
        above = convert(instance, carries * (1 + 1e-6), recirculate)
        jumps[recirculate] = (above - below - 1).tolist()
    assert jumps[False] == pytest.approx(expected, abs=1.1)
    assert jumps[False][0] > jumps[False][1] > jumps[False][2] > 1
    assert all(abs(jump) <= 1 for jump in jumps[True])


# Unit mismatch at the first decision

@pytest.mark.parametrize("error", [+0.01, -0.01])
def test_one_unit_error_gives_the_carry_step(error):
    """One half unit of Cf in the signal loop's set B off by 1% on both sides puts Cf off by
    error / 2, and set B's gain to 2 g with g = 1 / (1 + error / 2) on passes 1, 3, 5, 7 and 9.
    Across the decision at +R/4 the third residue jumps by 2 (2 P - 2 g P) = 2 (1 - g) R, which
    the later passes count in their LSB (R / 2) / (2^6 g^3): the transfer jumps by
    256 (1 - g) g^3 codes, 1.25 or 1.31 LSB, that is 256 times the ratio's error g - 1 to first order.
    For error > 0 that is a gap that narrows the codes at the carry, for error < 0 an overlap that
    widens them. The eight codes about the carry then span 8 - jump fine LSB, each
    (R / 2) / (2^8 g^4) wide."""
    instance = nominal_instance(ideal())
    instance.capacitors["signal"]["B"]["cf"] = instance.capacitors["signal"]["B"]["cf"] * (1 + error / 2)
    g = 1 / (1 + error / 2)
    jump = 256 * (1 - g) * g ** 3
    fine = 0.25 / (256 * g ** 4)
    widths = code_widths(instance)[0]
    for first in (636, 380):
        assert widths[first:first + 8].sum() / fine == pytest.approx(8 - jump, abs=0.1)
    assert jump == pytest.approx(math.copysign(1.28, error), abs=0.05)


# Worst cases in both orders

@pytest.mark.parametrize("values, largest", [([0.3, -0.5], 0.5), ([-0.5, 0.3], 0.5), ([-0.3, 0.5], 0.5),
                                             ([0.5, -0.3], 0.5)])
def test_worst_takes_either_sign(values, largest):
    assert worst(np.array(values)) == largest


@pytest.mark.parametrize("rows", [[[0.2, -0.71], [0.1, 0.1]], [[0.1, 0.1], [0.71, -0.2]]])
def test_passing_fails_either_sign(rows):
    result = {"dnl": np.array(rows), "missing": np.zeros(2, dtype=int)}
    assert passing(result).tolist() == [not np.any(np.abs(row) > 0.7) for row in rows]


@pytest.mark.parametrize("high, low", [(0.13, -0.12), (0.12, -0.13)])
def test_redundancy_window_is_asymmetric(high, low):
    parameters = typical()
    parameters["thresholds"] = {"high": high, "low": low}
    window = redundancy_window(parameters, level=0.2)
    assert window["high"] == pytest.approx((-high, 0.2 - high))
    assert window["low"] == pytest.approx((-0.2 - low, -low))


@pytest.mark.parametrize("comparator, edge", [("high", 0), ("high", 1), ("low", 0), ("low", 1)])
def test_comparator_offset_inside_the_window_costs_nothing(comparator, edge):
    """An offset at 0.9 of either edge of the window leaves the codes whole. Past the edge at
    zero the first cycle already decides wrongly and codes are lost. The edge at P_9 is soft,
    since an overrange in the last cycles meets only the last decision, so codes are lost only
    once the threshold passes P_1."""
    parameters = typical()
    limit = redundancy_window(parameters)[comparator][edge]
    threshold = parameters["thresholds"][comparator]
    first_level = 0.5 / 2 * 0.995
    beyond = 1.1 * limit if abs(limit) == abs(threshold) else 1.1 * math.copysign(first_level - abs(threshold),
                                                                                  limit)
    results = []
    for offset in (0.9 * limit, beyond):
        instance = nominal_instance(parameters)
        instance.comparator_offset[comparator] = np.array([offset])
        results.append(linearity(code_widths(instance, span=1.3)))
    assert results[0]["missing"][0] == 0 and worst(results[0]["dnl"])[0] < 0.3
    assert results[1]["missing"][0] > 0


# Parameter dict

def broken():
    def remove(parameters):
        del parameters["coupling"]

    def remove_nested(parameters):
        del parameters["capacitors"]["B"]["cf"]

    def text(parameters):
        parameters["unit_sigma"] = "0.00078"

    def not_a_number(parameters):
        parameters["offset"]["sigma"] = float("nan")

    def empty_curve(parameters):
        parameters["opamp"] = {"output": [], "input": []}

    def text_curve(parameters):
        parameters["opamp_high"]["input"] = "1, 2"

    def unequal_curve(parameters):
        parameters["opamp_low"]["input"] = parameters["opamp_low"]["input"][:-1]

    def no_noise(parameters):
        del parameters["noise"]["reference"]

    return [remove, remove_nested, text, not_a_number, empty_curve, text_curve, unequal_curve, no_noise]


def test_typical_parameters_are_accepted():
    check_parameters(typical())


@pytest.mark.parametrize("damage", broken(), ids=lambda damage: damage.__name__)
def test_broken_parameters_raise(damage):
    parameters = copy.deepcopy(typical())
    damage(parameters)
    with pytest.raises(ParameterError):
        check_parameters(parameters)
    with pytest.raises(ParameterError):
        codes_for_inputs(parameters, [0.0])
