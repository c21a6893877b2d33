"""Figures of the converter model for the model bench, each from fixed seeds."""
import numpy as np

from model.converter import check_parameters, convert, draw_instances, nominal_instance, reference_levels

CODES = 1024
# Figures of signoff/adc.toml
DNL_LIMIT = 0.7
INSTANCES = 1000
SEED = 20251
NOISE_SEED = 7
# 41 cycles in 4096 samples at 100 kS/s, 1000.98 Hz: a prime number of cycles visits 4096 phases
SINE_SAMPLES = 4096
SINE_CYCLES = 41
# Grid of the code sweep in points a nominal LSB, and bisection steps on each code change
POINTS_PER_LSB = 4
BISECTIONS = 12
# Half width of the sweep against the reference R; the baseline's range widens with its gain error
SPAN = 1.1
LANES = 150_000


def lsb(parameters):
    """Nominal LSB, R / 512."""
    return parameters["reference"] / 512


def ideal_codes(inputs, reference):
    """code = 512 + floor(x / LSB), clipped to 0 to 1023."""
    step = reference / 512
    return np.clip(512 + np.floor(np.asarray(inputs, dtype=float) / step), 0, CODES - 1).astype(np.int64)


def codes_for_inputs(parameters, inputs, recirculate=True, **curves):
    """Codes of the nominal instance, without mismatch or noise, for DC inputs."""
    instance = nominal_instance(parameters, **curves)
    return convert(instance, np.asarray(inputs, dtype=float), recirculate=recirculate)


def code_widths(instance, recirculate=True, span=SPAN, points_per_lsb=POINTS_PER_LSB,
                bisections=BISECTIONS):
    """Width in volts of every code of every instance, one row an instance.

    The inputs are swept on an even grid, and every grid step in which the code changes is cut by
    bisection at the change. Each grid point's code then holds from the cut, or the middle, of
    the step before it to that of the step after it. Widths add over every stretch of a code, so
    a transfer that folds back gives wider codes rather than lost transitions. The end codes'
    widths are cut by the sweep and mean nothing."""
    parameters = instance.parameters
    reference = parameters["reference"]
    step = lsb(parameters) / points_per_lsb
    grid = np.arange(-span * reference, span * reference + step / 2, step)
    chunk = max(1, LANES // grid.size)
    widths = np.zeros((instance.count, CODES))
    for first in range(0, instance.count, chunk):
        part = instance.take(np.arange(first, min(first + chunk, instance.count)))
        levels = reference_levels(part) if recirculate else None
        inputs = np.broadcast_to(grid, (part.count, grid.size))
        grid_levels = None if levels is None else [level[:, None] for level in levels]
        codes = convert(part, inputs, recirculate, levels=grid_levels)
        if np.any(codes[:, 0] != 0) or np.any(codes[:, -1] != CODES - 1):
            raise ValueError("the sweep does not reach both end codes; widen span")

        # Cuts at each code change
        cuts = np.broadcast_to(grid[:-1] + step / 2, (part.count, grid.size - 1)).copy()
        rows, columns = np.nonzero(codes[:, 1:] != codes[:, :-1])
        lanes = part.take(rows)
        lane_levels = None if levels is None else [level[rows] for level in levels]
        low = grid[columns]
        high = low + step
        below = codes[rows, columns]
        for _ in range(bisections):
            middle = (low + high) / 2
            same = convert(lanes, middle, recirculate, levels=lane_levels) == below
            low = np.where(same, middle, low)
            high = np.where(same, high, middle)
        cuts[rows, columns] = (low + high) / 2

        # Widths by code
        edges = np.concatenate([np.full((part.count, 1), grid[0] - step / 2), cuts,
                                np.full((part.count, 1), grid[-1] + step / 2)], axis=1)
        spans = np.diff(edges, axis=1)
        index = codes + CODES * np.arange(part.count)[:, None]
        widths[first:first + part.count] = np.bincount(
            index.ravel(), weights=spans.ravel(), minlength=CODES * part.count).reshape(part.count, CODES)
    return widths


def linearity(widths):
    """DNL of codes 1 to 1022, endpoint-fit INL at transitions 1 to 1023 and missing codes, in
    LSB of the endpoint fit, one row an instance."""
    widths = np.atleast_2d(widths)
    inner = widths[:, 1:CODES - 1]
    step = inner.sum(axis=1, keepdims=True) / inner.shape[1]
    dnl = inner / step - 1
    inl = np.concatenate([np.zeros((widths.shape[0], 1)), np.cumsum(dnl, axis=1)], axis=1)
    missing = np.count_nonzero(inner == 0, axis=1)
    return {"dnl": dnl, "inl": inl, "missing": missing}


def worst(values, axis=-1):
    """Largest magnitude along an axis, whichever its sign."""
    return np.max(np.abs(values), axis=axis)


def passing(result, limit=DNL_LIMIT):
    """Instances whose DNL stays within the limit everywhere with no missing code."""
    return (worst(result["dnl"]) <= limit) & (result["missing"] == 0)


def dnl_yield_pct(parameters, count=INSTANCES, seed=SEED, recirculate=True, limit=DNL_LIMIT, **curves):
    """Share of fixed-seed mismatch instances with |DNL| within the limit and no missing code.
    signal_curve and reference_curve name the op-amp curve of each loop, "opamp" by default."""
    instances = draw_instances(parameters, count, seed, **curves)
    result = linearity(code_widths(instances, recirculate))
    return 100.0 * np.count_nonzero(passing(result, limit)) / count, result


def baseline_yield_pct(parameters, count=INSTANCES, seed=SEED, limit=DNL_LIMIT, **curves):
    """The same for the plain flip-around converter on the same instances."""
    return dnl_yield_pct(parameters, count, seed, recirculate=False, limit=limit, **curves)


def inl_lsb(parameters, recirculate=True, **curves):
    """Largest endpoint-fit INL of the nominal instance."""
    result = linearity(code_widths(nominal_instance(parameters, **curves), recirculate))
    return float(worst(result["inl"])[0]), result


def sine_codes(parameters, samples=SINE_SAMPLES, cycles=SINE_CYCLES, rate=100e3, amplitude=0.99,
               seed=NOISE_SEED, recirculate=True, **curves):
    """Codes of the nominal instance for a sampled sine with noise, holding a whole number of cycles."""
    parameters = check_parameters(parameters)
    instance = nominal_instance(parameters, **curves)
    time = np.arange(samples) / rate
    frequency = cycles * rate / samples
    inputs = amplitude * parameters["reference"] * np.sin(2 * np.pi * frequency * time + 0.1)
    generator = np.random.default_rng(seed)
    return convert(instance, inputs, recirculate, generator=generator)


def sndr_db(parameters, samples=SINE_SAMPLES, cycles=SINE_CYCLES, rate=100e3, amplitude=0.99,
            seed=NOISE_SEED, recirculate=True, **curves):
    """SNDR of a coherent sine: the signal bin against every other bin but DC."""
    codes = sine_codes(parameters, samples, cycles, rate, amplitude, seed, recirculate, **curves)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    return float(10 * np.log10(signal / rest))


def agree_lsb(model_codes, transistor_codes):
    """Largest difference between the model's and the transistors' codes."""
    return int(worst(np.asarray(model_codes) - np.asarray(transistor_codes), axis=None))


def figures(parameters, inputs=None, transistor_codes=None, count=INSTANCES):
    """Every figure of the model bench at one corner."""
    parameters = check_parameters(parameters)
    dnl_yield, result = dnl_yield_pct(parameters, count)
    baseline_yield, baseline = baseline_yield_pct(parameters, count)
    inl, _ = inl_lsb(parameters)
    figures = {
        "dnl_yield_pct": dnl_yield,
        "baseline_yield_pct": baseline_yield,
        "dnl_worst_lsb": float(np.max(worst(result["dnl"]))),
        "inl_lsb": inl,
        "sndr_db": sndr_db(parameters),
    }
    if inputs is not None:
        codes = codes_for_inputs(parameters, inputs)
        figures["codes"] = [int(code) for code in codes]
        if transistor_codes is not None:
            figures["agree_lsb"] = agree_lsb(codes, transistor_codes)
    return figures
