"""Conversion of iricycle-adc by charge conservation on each loop's summing node.

The model follows circuits/sccore.sp and circuits/adc_core.sp phase by phase. Every pass of either
loop is one charge balance on the top plates and summing node of the amplifying set, solved for the
op-amp output with the op-amp's DC transfer curve, its offset left after storage and its
output-to-input coupling. Both sides of a set are folded into one differential network whose
capacitors are the mean of the p and n sides. A plain flip-around cyclic converter with the same
signal loop and P fixed at R/2 is the baseline.
"""
import math
import numbers

import numpy as np

PASSES = 9
SETS = ("A", "B")
LOOPS = ("signal", "reference")
CAPACITORS = ("ca", "cb", "cf")
CURVES = ("opamp", "opamp_low", "opamp_high")
# The reference loop's op-amp on its own bias output, where the parameters hold it
REFERENCE_CURVE = "opamp_reference"
NOISE = ("sampling", "first", "pass", "reference")

# Output step of the resampled op-amp curve
CURVE_STEP = 0.5e-3
# Fixed-point steps of each pass; each one shrinks the error by about 1/(A beta), 0.01 to 0.03
ITERATIONS = 4


class ParameterError(ValueError):
    """A parameter dict that the model cannot use."""


# Parameter checks

def _number(value, name, minimum=None, above=None):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ParameterError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite: {value!r}")
    if minimum is not None and value < minimum:
        raise ParameterError(f"{name} is below {minimum}: {value!r}")
    if above is not None and value <= above:
        raise ParameterError(f"{name} must exceed {above}: {value!r}")
    return value


def _entry(mapping, key, where):
    if not isinstance(mapping, dict):
        raise ParameterError(f"{where} is not a dict")
    if key not in mapping:
        raise ParameterError(f"{where} has no key {key!r}")
    return mapping[key]


def _curve(value, name):
    output = _entry(value, "output", name)
    needed = _entry(value, "input", name)
    if isinstance(output, (str, bytes)) or isinstance(needed, (str, bytes)):
        raise ParameterError(f"{name} holds a string, not a curve")
    try:
        output = np.asarray(output, dtype=float)
        needed = np.asarray(needed, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{name} is not numeric: {error}") from None
    if output.ndim != 1 or needed.shape != output.shape or output.size < 2:
        raise ParameterError(f"{name} needs two equal lists of at least two points")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(needed))):
        raise ParameterError(f"{name} holds a value that is not finite")
    if np.any(np.diff(output) <= 0):
        raise ParameterError(f"{name} outputs do not rise")
    return {"output": output, "input": needed}


def check_parameters(parameters):
    """A checked copy of the parameter dict that model/blocks.py writes, with every value a float
    or a numpy array. A missing key or a value that is not a finite number raises ParameterError."""
    checked = {}
    corner = _entry(parameters, "corner", "parameters")
    if not isinstance(corner, str) or not corner:
        raise ParameterError(f"corner is not a name: {corner!r}")
    checked["corner"] = corner
    checked["vdd"] = _number(_entry(parameters, "vdd", "parameters"), "vdd", above=0)
    checked["reference"] = _number(_entry(parameters, "reference", "parameters"), "reference", above=0)

    capacitors = _entry(parameters, "capacitors", "parameters")
    checked["capacitors"] = {}
    for name in SETS:
        group = _entry(capacitors, name, "capacitors")
        values = {key: _number(_entry(group, key, f"capacitors[{name}]"), f"capacitors[{name}][{key}]",
                               above=0) for key in CAPACITORS}
        values["top"] = _number(_entry(group, "top", f"capacitors[{name}]"), f"capacitors[{name}][top]",
                                minimum=0)
        for key, value in group.items():
            if key not in values:
                values[key] = _number(value, f"capacitors[{name}][{key}]", minimum=0)
        checked["capacitors"][name] = values

    checked["opamp_input_capacitance"] = _number(
        _entry(parameters, "opamp_input_capacitance", "parameters"), "opamp_input_capacitance", minimum=0)
    checked["coupling"] = _number(_entry(parameters, "coupling", "parameters"), "coupling")
    checked["unit_sigma"] = _number(_entry(parameters, "unit_sigma", "parameters"), "unit_sigma", minimum=0)
    for name in CURVES:
        checked[name] = _curve(_entry(parameters, name, "parameters"), name)
    if REFERENCE_CURVE in parameters:
        checked[REFERENCE_CURVE] = _curve(parameters[REFERENCE_CURVE], REFERENCE_CURVE)

    offset = _entry(parameters, "offset", "parameters")
    checked["offset"] = {
        "mean": _number(_entry(offset, "mean", "offset"), "offset[mean]"),
        "sigma": _number(_entry(offset, "sigma", "offset"), "offset[sigma]", minimum=0),
        "samples": _number(_entry(offset, "samples", "offset"), "offset[samples]", minimum=0),
    }
    thresholds = _entry(parameters, "thresholds", "parameters")
    high = _number(_entry(thresholds, "high", "thresholds"), "thresholds[high]")
    low = _number(_entry(thresholds, "low", "thresholds"), "thresholds[low]")
    if not low < 0 < high:
        raise ParameterError(f"thresholds must straddle zero: low {low}, high {high}")
    # The shorted taps of the last decision, a few millivolts off zero
    zero = _number(thresholds.get("zero", 0.0), "thresholds[zero]")
    checked["thresholds"] = {"high": high, "low": low, "zero": zero}
    checked["comparator_sigma"] = _number(
        _entry(parameters, "comparator_sigma", "parameters"), "comparator_sigma", minimum=0)
    noise = _entry(parameters, "noise", "parameters")
    checked["noise"] = {key: _number(_entry(noise, key, "noise"), f"noise[{key}]", minimum=0)
                        for key in NOISE}
    return checked


# Loop gain

def closed_loop_factor(gain, feedback_factor):
    """alpha = 1 / (1 + 1 / (A beta)), the closed-loop gain against its ideal value."""
    return 1.0 / (1.0 + 1.0 / (np.asarray(gain, dtype=float) * feedback_factor))


class TransferCurve:
    """The op-amp input needed for each differential output, resampled on an even output grid so
    that a look-up is arithmetic. Beyond the swept range the end segments are extended straight."""

    def __init__(self, output, needed, step=CURVE_STEP):
        output = np.asarray(output, dtype=float)
        needed = np.asarray(needed, dtype=float)
        count = max(2, int(round((output[-1] - output[0]) / step)) + 1)
        grid = np.linspace(output[0], output[-1], count)
        self.start = grid[0]
        self.inverse_step = (count - 1) / (grid[-1] - grid[0])
        self.table = np.interp(grid, output, needed)
        self.slope = np.append(np.diff(self.table), np.diff(self.table)[-1])
        self.last = count - 2

    def __call__(self, output):
        position = (output - self.start) * self.inverse_step
        index = np.clip(np.floor(position), 0, self.last).astype(np.intp)
        return self.table[index] + (position - index) * self.slope[index]

    def gain(self, output, delta=1e-3):
        """Small-signal gain at an output, from the curve's slope."""
        return 2 * delta / (self(output + delta) - self(output - delta))


def linear_curve(gain, swing=0.6):
    """A straight curve of the given open-loop gain, for tests and known answers."""
    output = np.array([-swing, swing])
    if math.isinf(gain):
        return {"output": output, "input": np.zeros(2)}
    return {"output": output, "input": output / gain}


def solve_pass(charge, feedback, total, start, offset, curve, coupling):
    """Op-amp output at the end of one amplify phase.

    The summing node sits at offset - v_in(v) for an output v. Charge conservation on it gives
    (F + c) v + T v_in(v) = Q + c v_start + T offset, where Q is the charge the sampling
    capacitors bring, F the feedback capacitance, T all capacitance on the node and c the
    coupling, which returns c (v - v_start) to the node so that a pass loses c / (F + c) of its
    output change.
    """
    right = charge + coupling * start + total * offset
    denominator = feedback + coupling
    output = right / denominator
    for _ in range(ITERATIONS):
        output = (right - total * curve(output)) / denominator
    return output


# Instances

class Instance:
    """One or more converters: each loop's differential capacitors per set, each op-amp's offset,
    each comparator's offset, as arrays with one entry per instance."""

    def __init__(self, parameters, capacitors, opamp_offset, comparator_offset,
                 signal_curve="opamp", reference_curve="opamp"):
        self.parameters = parameters
        self.capacitors = capacitors
        self.opamp_offset = opamp_offset
        self.comparator_offset = comparator_offset
        self.curves = {"signal": TransferCurve(**_curve_arguments(parameters[signal_curve])),
                       "reference": TransferCurve(**_curve_arguments(parameters[reference_curve]))}
        self.curve_names = (signal_curve, reference_curve)
        self.parasitic = {name: parameters["capacitors"][name]["top"] + parameters["opamp_input_capacitance"]
                          for name in SETS}

    @property
    def count(self):
        return self.opamp_offset["signal"].shape[0]

    def take(self, index):
        """The instances at the given indices, one per lane."""
        copy = object.__new__(Instance)
        copy.__dict__.update(self.__dict__)
        copy.capacitors = {loop: {name: {key: value[index] for key, value in group.items()}
                                  for name, group in sets.items()} for loop, sets in self.capacitors.items()}
        copy.opamp_offset = {key: value[index] for key, value in self.opamp_offset.items()}
        copy.comparator_offset = {key: value[index] for key, value in self.comparator_offset.items()}
        return copy

    def network(self, loop, name, dimensions=1):
        """Ca, Cb, Cf and the total on the summing node of one set, shaped for the lanes."""
        group = self.capacitors[loop][name]
        ca, cb, cf = (_expand(group[key], dimensions) for key in CAPACITORS)
        return ca, cb, cf, ca + cb + cf + self.parasitic[name]


def _curve_arguments(curve):
    return {"output": curve["output"], "needed": curve["input"]}


def _expand(values, dimensions):
    return values.reshape(values.shape + (1,) * (dimensions - 1))


def capacitance(parameters, name, key):
    """A capacitor of one side of set name: its cap_cmim halves and the extracted wiring across them."""
    group = parameters["capacitors"][name]
    return group[key] + group.get(f"{key}_wiring", 0.0)


def nominal_instance(parameters, **curves):
    """The converter with nominal capacitors, the mean op-amp offset and no comparator offset."""
    parameters = check_parameters(parameters)
    capacitors = {loop: {name: {key: np.array([capacitance(parameters, name, key)]) for key in CAPACITORS}
                         for name in SETS} for loop in LOOPS}
    mean = parameters["offset"]["mean"]
    return Instance(parameters, capacitors,
                    {loop: np.array([mean]) for loop in LOOPS},
                    {"high": np.zeros(1), "low": np.zeros(1)}, **curves)


def draw_instances(parameters, count, seed, mismatch=True, offsets=True, **curves):
    """Converters with random capacitors and offsets from a fixed seed.

    Each capacitor is two half units on each side, each half drawn with unit_sigma, separately for
    each side, set and loop; the differential network takes the mean of the two sides. Each
    op-amp draws its offset left after storage, each comparator its own offset."""
    parameters = check_parameters(parameters)
    generator = np.random.default_rng(seed)
    sigma = parameters["unit_sigma"] if mismatch else 0.0
    capacitors = {}
    for loop in LOOPS:
        capacitors[loop] = {}
        for name in SETS:
            capacitors[loop][name] = {}
            for key in CAPACITORS:
                halves = 1 + sigma * generator.standard_normal((count, 2, 2))
                wiring = parameters["capacitors"][name].get(f"{key}_wiring", 0.0)
                sides = 0.5 * parameters["capacitors"][name][key] * halves.sum(axis=2) + wiring
                capacitors[loop][name][key] = sides.mean(axis=1)
    offset = parameters["offset"]
    opamp_offset = {loop: offset["mean"] + (offset["sigma"] * generator.standard_normal(count) if offsets
                                            else np.zeros(count)) for loop in LOOPS}
    comparator_sigma = parameters["comparator_sigma"] if offsets else 0.0
    comparator_offset = {key: comparator_sigma * generator.standard_normal(count) for key in ("high", "low")}
    return Instance(parameters, capacitors, opamp_offset, comparator_offset, **curves)


# Passes

def _noise(generator, rms, shape):
    if generator is None or rms == 0:
        return 0.0
    return rms * generator.standard_normal(shape)


def pass_set(k):
    """Set of the signal loop in pass k (k = 1 for r2) and of the reference loop making P_k.

    The signal loop's set A takes FIRST and the high halves, set B the low halves from r2 on.
    The reference loop's set A makes P_1 in the low half after FIRST and the later low halves,
    its set B the high halves."""
    signal = "B" if k % 2 else "A"
    reference = "A" if k % 2 else "B"
    return signal, reference


def reference_levels(instance, shape=None, generator=None):
    """P_1 to P_9 of the reference loop, one row a pass.

    P_1: set A's Cb samples VREF in TRACK and Ca and Cf take the feedback from rest, so
    (Ca + Cf) P_1 = Cb R. Later passes: Cb has sampled the last P and Ca VCM, Cf is the feedback,
    so Cf P' = Cb P. Each pass starts from the reference loop's last output."""
    parameters = instance.parameters
    dimensions = 1 if shape is None else len(shape)
    shape = (instance.count,) if shape is None else shape
    curve = instance.curves["reference"]
    coupling = parameters["coupling"]
    offset = _expand(instance.opamp_offset["reference"], dimensions)
    rms = parameters["noise"]["reference"]
    levels = []
    ca, cb, cf, total = instance.network("reference", "A", dimensions)
    level = solve_pass(cb * (parameters["reference"] + _noise(generator, rms, shape)), ca + cf, total,
                       0.0, offset, curve, coupling)
    levels.append(level)
    for k in range(2, PASSES + 1):
        _, name = pass_set(k)
        ca, cb, cf, total = instance.network("reference", name, dimensions)
        level = solve_pass(cb * (level + _noise(generator, rms, shape)), cf, total, level, offset, curve,
                           coupling)
        levels.append(level)
    return levels


def decide(residue, instance, dimensions):
    """1.5-bit decision of the two comparators at the ladder's thresholds plus their offsets."""
    thresholds = instance.parameters["thresholds"]
    above = residue > thresholds["high"] + _expand(instance.comparator_offset["high"], dimensions)
    below = residue < thresholds["low"] + _expand(instance.comparator_offset["low"], dimensions)
    return (above & ~below).astype(np.int64) - (below & ~above).astype(np.int64)


def convert(instance, inputs, recirculate=True, levels=None, generator=None, trace=False):
    """Codes of the converters for differential inputs.

    inputs has the instances along its first axis (or one instance for all). With recirculate
    False the signal loop takes P = R/2 from the bench each pass, the plain flip-around baseline.
    A generator adds the noise entries; without it the conversion is noiseless. With trace the
    residues, references and decisions come back as well."""
    parameters = instance.parameters
    inputs = np.asarray(inputs, dtype=float)
    dimensions = max(inputs.ndim, 1)
    noise = parameters["noise"]
    if not recirculate:
        levels = [parameters["reference"] / 2] * PASSES
    elif levels is None:
        levels = reference_levels(instance, inputs.shape if generator is not None else None, generator)
        levels = [level if generator is not None else _expand(level, dimensions) for level in levels]
    curve = instance.curves["signal"]
    coupling = parameters["coupling"]
    offset = _expand(instance.opamp_offset["signal"], dimensions)

    # FIRST on set A
    # Ca and Cb both track the input and both become the feedback; Cf, reset, hangs on the node.
    ca, cb, cf, total = instance.network("signal", "A", dimensions)
    sampled = inputs + _noise(generator, math.hypot(noise["sampling"], noise["first"]), inputs.shape)
    residue = solve_pass((ca + cb) * sampled, ca + cb, total, 0.0, offset, curve, coupling)

    # Nine cycles
    # The sampling set takes the op-amp output on Ca and Cb; its Cf, reset, becomes the feedback.
    code = np.full(inputs.shape, 511, dtype=np.int64)
    residues, decisions = [residue], []
    for k in range(1, PASSES + 1):
        decision = decide(residue, instance, dimensions)
        code += decision << (PASSES - k)
        name, _ = pass_set(k)
        ca, cb, cf, total = instance.network("signal", name, dimensions)
        source = residue + _noise(generator, noise["pass"], inputs.shape)
        residue = solve_pass((ca + cb) * (source - decision * levels[k - 1]), cf, total, residue, offset,
                             curve, coupling)
        residues.append(residue)
        decisions.append(decision)

    # Last decision against zero
    zero = instance.parameters["thresholds"]["zero"]
    last = (residue > zero + _expand(instance.comparator_offset["high"], dimensions)).astype(np.int64)
    code += last
    if trace:
        return {"code": code, "residues": residues, "decisions": decisions, "last": last,
                "levels": levels}
    return code


def redundancy_window(parameters, level=None):
    """Range of each comparator's offset that the redundancy absorbs in the last cycle.

    The ninth residue spans +-2 P_9, so the high threshold must stay between zero and P_9 and the
    low one between -P_9 and zero. Returns the lowest and highest offset for each comparator."""
    parameters = check_parameters(parameters)
    if level is None:
        level = float(reference_levels(nominal_instance(parameters))[-1][0])
    thresholds = parameters["thresholds"]
    return {"high": (-thresholds["high"], level - thresholds["high"]),
            "low": (-level - thresholds["low"], -thresholds["low"])}
