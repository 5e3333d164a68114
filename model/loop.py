"""Phase of the loop by term"""

import math
import os
import tomllib

import numpy as np

from model.biquad import Array, Filter, ModelError, TwoPort, interpolate

LIMITS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff", "biquad.limits.toml")

# the ringdown row compares swings seven periods apart
DECAY_PERIODS = 7

# frequency at which the phase terms are stated
REFERENCE_HZ = 50e6


def locked_limit(row, bound, path=LIMITS):
    """A bound (min or max) of a row of the locked limits, so the model judges by the sign-off's own figure."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"limits of {row}: {error}")
    entries = [entry for entry in limits.get("spec", []) if entry.get("name") == row]
    if len(entries) != 1 or not isinstance(entries[0].get(bound), (int, float)):
        raise ModelError(f"{path} has no single {bound} for the row {row}")
    return float(entries[0][bound])


# limits of the rows that the loop's phase decides
DECAY_LIMIT = locked_limit("loop_stability", "max")
NARROWEST_LIMIT_HZ = locked_limit("bandwidth_narrowest", "max") * 1e6
WIDEST_LIMIT_HZ = locked_limit("bandwidth_widest", "min") * 1e6

# code pairs of the rows
DECAY_CODE = (15, 0)
TUNING_G2 = 8
NARROW_G2 = 0
WIDE_G2 = 15


def decay_ratio(bandwidth, f0):
    """Later over earlier swing of a ring whose poles give a -3 dB bandwidth; a negative bandwidth, for
    poles in the right half-plane, gives a ratio above 1."""
    return math.exp(-DECAY_PERIODS * math.pi * bandwidth / f0)


def bandwidth_for_ratio(ratio, f0):
    if ratio <= 0:
        raise ModelError(f"a decay ratio of {ratio} is not positive")
    return -math.log(ratio) * f0 / (DECAY_PERIODS * math.pi)


def excess_lag(frequency, value, at):
    """Lag of a transadmittance at a frequency against its own sign at the lowest frequency of the record."""
    value = np.asarray(value, dtype=complex)
    sign = np.sign(value[0].real)
    if sign == 0 or abs(value[0].imag) > abs(value[0].real):
        raise ModelError("the transadmittance is not real at the lowest frequency of its record")
    return float(-np.angle(sign * interpolate(frequency, value, np.asarray(at, dtype=float))))


def terms(model, frequency, g1, g2):
    """Each term of the loop's bandwidth at one frequency and code pair.

    Node A is C1's side (GM_FB's output), node B C2's (GM_INT's output). Each conductance across a
    node widens the bandwidth by G/(2 pi C), and each integrator's net lead widens it by that lead
    times the frequency, so the bandwidth is the nominal one, the loss of both nodes and both net
    leads times the frequency. Phases are in rad, bandwidths in Hz.
    """
    omega = 2 * math.pi * frequency
    at = np.array([frequency])
    gin = [value[0] for value in model.gm2.at(at, g2)]
    gint = [value[0] for value in model.gm1.at(at, g1)]
    node_a = interpolate(model.frequency, model.node_a, at)[0]
    node_b = interpolate(model.frequency, model.node_b, at)[0]
    buffer = interpolate(model.frequency, model.buffer_input, at)[0]

    # array ports on each node, as the model stamps them
    damping = -gin[1] - gin[2]
    ports_a = gin[3] + gin[0] + gin[3] + gint[0] + gint[3]
    ports_b = gint[3] + gint[0]
    total_a = node_a + buffer + damping + ports_a
    total_b = node_b + ports_b
    capacitance_a = total_a.imag / omega
    capacitance_b = total_b.imag / omega
    if capacitance_a <= 0 or capacitance_b <= 0:
        raise ModelError("a node's capacitance is not positive")

    # one switched unit's share, and the whole array at the word
    unit_lag = excess_lag(model.frequency, model.gm1.high.y[2] - model.gm1.low.y[2], frequency)
    array = model.gm1.at(model.frequency, g1)
    lag = excess_lag(model.frequency, array[2], frequency)

    # Each integrator's forward current meets the other's reverse feedthrough in the loop, so the
    # loop sees y21 - y12 of the array at each integrator.
    reverse = lag - excess_lag(model.frequency, array[2] - array[1], frequency)

    lead_a = node_a.real / (omega * capacitance_a)
    lead_b = node_b.real / (omega * capacitance_b)
    buffer_lag = -buffer.real / (omega * capacitance_a)
    net_int = lead_b + reverse - lag - buffer_lag / 2
    net_fb = lead_a + reverse - lag - buffer_lag / 2
    nominal = damping.real / (2 * math.pi * capacitance_a)
    loss_a = ports_a.real / (2 * math.pi * capacitance_a)
    loss_b = ports_b.real / (2 * math.pi * capacitance_b)
    return {
        "frequency": frequency,
        "capacitance_a": capacitance_a,
        "capacitance_b": capacitance_b,
        "unit_lag": unit_lag,
        "lag": lag,
        "lead_a": lead_a,
        "lead_b": lead_b,
        "reverse": reverse,
        "buffer_lag": buffer_lag,
        "net_int": net_int,
        "net_fb": net_fb,
        "nominal": nominal,
        "loss_a": loss_a,
        "loss_b": loss_b,
        "bandwidth": nominal + loss_a + loss_b + (net_int + net_fb) * frequency,
    }


def shifted(model, lead):
    """The model with every g1 integrator's phase moved by lead (rad at 50 MHz, scaled with frequency)."""
    turn = np.exp(1j * lead * model.frequency / REFERENCE_HZ)

    def rotate(port):
        y11, y12, y21, y22 = port.y
        return TwoPort(port.frequency, y11, y12, y21 * turn, y22)

    gm1 = Array(rotate(model.gm1.low), rotate(model.gm1.high))
    return Filter(gm1, model.gm2, model.node_a, model.node_b, model.buffer_input, model.buffer_gain)


def with_buffer(model, frequency, conductance, capacitance, tolerance=0.05):
    """The model with the buffer's admittance across node A taken from the admittance run over its band.

    Outside the run's band the block run's own admittance stays. The two must agree at the band's ends
    to within tolerance of the admittance's size, or the admittance run is of another buffer.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the admittance run needs two or more rising frequencies")
    run = np.asarray(conductance, dtype=float) + 2j * math.pi * frequency * np.asarray(capacitance, dtype=float)
    if not np.all(np.isfinite(run)):
        raise ModelError("the admittance run holds a value that is not finite")
    if frequency[0] < model.frequency[0] or frequency[-1] > model.frequency[-1]:
        raise ModelError("the admittance run reaches outside the block runs")
    own = interpolate(model.frequency, model.buffer_input, frequency)
    for index in (0, -1):
        if abs(run[index] - own[index]) > tolerance * abs(own[index]):
            raise ModelError(f"the admittance run gives {run[index]:.4g} S at {frequency[index] / 1e6:g} MHz "
                             f"against the block run's {own[index]:.4g} S")
    inside = (model.frequency >= frequency[0]) & (model.frequency <= frequency[-1])
    buffer = model.buffer_input.copy()
    buffer[inside] = interpolate(frequency, run, model.frequency[inside])
    return Filter(model.gm1, model.gm2, model.node_a, model.node_b, buffer, model.buffer_gain)


def bandwidth(model, g1, g2, points=3000, widenings=4):
    """-3 dB bandwidth and f0, with the peak resolved on a grid about its own width.

    A ring that barely decays has a peak far narrower than the model's own grid, so the edges are
    taken again on a grid four bandwidths wide, doubled while an edge lies outside it.
    """
    width, _ = model.bandwidth(g1, g2)
    f0 = model.f0(g1, g2)
    span = max(4 * width, 0.01 * f0)
    for _ in range(widenings + 1):
        grid = np.linspace(max(f0 - span, model.frequency[0]), min(f0 + span, model.frequency[-1]), points)
        magnitude = np.abs(model.response(grid, g1, g2))
        peak = int(np.argmax(magnitude))
        if peak == 0 or peak == points - 1:
            raise ModelError(f"g1 {g1:04b} g2 {g2:04b}: the response peaks at the end of its grid")
        level = magnitude[peak] / math.sqrt(2)
        below = np.nonzero(magnitude[:peak] < level)[0]
        above = np.nonzero(magnitude[peak:] < level)[0]
        if len(below) and len(above):
            break
        span *= 2
    else:
        raise ModelError(f"g1 {g1:04b} g2 {g2:04b}: a -3 dB edge lies outside {span / 1e6:.3g} MHz of f0")
    i, j = below[-1], peak + above[0]
    lower = np.interp(level, [magnitude[i], magnitude[i + 1]], [grid[i], grid[i + 1]])
    upper = np.interp(level, [magnitude[j], magnitude[j - 1]], [grid[j], grid[j - 1]])
    return float(upper - lower), f0


def ring(model, g1, g2):
    """f0, -3 dB bandwidth and decay ratio of a code pair; a pole pair in the right half-plane grows."""
    width, f0 = bandwidth(model, g1, g2)
    sign = 1 if model.stable(g1, g2) else -1
    return f0, width, decay_ratio(sign * width, f0)


def word_nearest(model, target=REFERENCE_HZ, g2=TUNING_G2):
    """g1 word whose f0 at the tuning g2 word lies nearest the target, as the bandwidth bench finds it."""
    f0 = [model.f0(word, g2) for word in range(16)]
    return min(range(16), key=lambda word: abs(f0[word] - target))


def row_figures(model, word):
    """Decay ratio at g1 1111, g2 0000 and both bandwidths at a g1 word."""
    _, _, ratio = ring(model, *DECAY_CODE)
    narrowest, _ = bandwidth(model, word, NARROW_G2)
    widest, _ = bandwidth(model, word, WIDE_G2)
    return {"decay_ratio": ratio, "narrowest": narrowest, "widest": widest}


def phase_limits(model, word, low=-0.1, high=0.1, steps=30):
    """Lead added to both integrators (rad at 50 MHz) that puts each row at its limit.

    A positive figure is lead that the row still needs, a negative one lag that it still allows. The
    decay-ratio and widest-bandwidth rows bound the lead from below, the narrowest from above.
    """
    rows = {
        "decay_ratio": (lambda lead: ring(shifted(model, lead), *DECAY_CODE)[2] - DECAY_LIMIT, -1),
        "narrowest": (lambda lead: bandwidth(shifted(model, lead), word, NARROW_G2)[0] - NARROWEST_LIMIT_HZ, 1),
        "widest": (lambda lead: bandwidth(shifted(model, lead), word, WIDE_G2)[0] - WIDEST_LIMIT_HZ, 1),
    }
    limits = {}
    for name, (excess, slope) in rows.items():
        below, above = excess(low) * slope, excess(high) * slope
        if below > 0 or above < 0:
            raise ModelError(f"the {name} row does not reach its limit between {low * 1e3:g} and {high * 1e3:g} mrad")
        a, b = low, high
        for _ in range(steps):
            middle = (a + b) / 2
            if excess(middle) * slope < 0:
                a = middle
            else:
                b = middle
        limits[name] = (a + b) / 2
    return limits
