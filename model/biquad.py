"""Nodal model of the biquad"""

import numpy as np

# differential source resistance of the benches, two 50 ohm arms
SOURCE_OHMS = 100.0

FIXED_UNITS = 4
SWITCHED_UNITS = 15

BOLTZMANN = 1.380649e-23

# rows of the nodal equations
SOURCE, NODE_A, NODE_B = 0, 1, 2


class ModelError(Exception):
    pass


def units_on(word, order=(0, 1, 2, 3)):
    """Switched units on at a word: bit k of the word enables 2^k units.

    order names the word bit that drives each unit group, lowest group first, so a swapped map
    can be modelled as such.
    """
    if not 0 <= word <= 15:
        raise ModelError(f"word {word} is outside 0 to 15")
    return sum((1 << group) * ((word >> bit) & 1) for group, bit in enumerate(order))


class TwoPort:
    """Differential y-parameters of a block against frequency, currents into its ports."""

    def __init__(self, frequency, y11, y12, y21, y22):
        self.frequency = np.asarray(frequency, dtype=float)
        if self.frequency.ndim != 1 or len(self.frequency) < 2 or np.any(np.diff(self.frequency) <= 0):
            raise ModelError("a block record needs two or more rising frequencies")
        self.y = [np.asarray(value, dtype=complex) for value in (y11, y12, y21, y22)]
        for value in self.y:
            if value.shape != self.frequency.shape or not np.all(np.isfinite(value)):
                raise ModelError("a block record has a missing or non-finite value")

    def at(self, frequency):
        """y11, y12, y21, y22 at the given frequencies, interpolated linearly in frequency.

        Linear interpolation keeps a capacitor's admittance and a flat transconductance exact.
        """
        frequency = np.asarray(frequency, dtype=float)
        if np.any(frequency < self.frequency[0]) or np.any(frequency > self.frequency[-1]):
            raise ModelError(f"{frequency.min():.4g} to {frequency.max():.4g} Hz lies outside the block record")
        return [interpolate(self.frequency, value, frequency) for value in self.y]


class Array:
    """A unit array from its block runs at words 0000 and 1111.

    Every switched unit adds the same share of the difference, so the array at a word is the
    array at 0000 plus that many shares. The share of one unit's transconductance is scaled by
    its own factor where the model draws mismatch.
    """

    def __init__(self, low, high):
        if not np.array_equal(low.frequency, high.frequency):
            raise ModelError("the array's two block runs have different frequencies")
        self.low = low
        self.high = high

    def at(self, frequency, word, order=(0, 1, 2, 3), scale=None):
        low = self.low.at(frequency)
        high = self.high.at(frequency)
        share = [(h - l) / SWITCHED_UNITS for l, h in zip(low, high)]
        count = units_on(word, order)
        y = [l + count * s for l, s in zip(low, share)]
        if scale is not None:
            y[2] = y[2] + transconductance_error(share[2], word, order, scale)
        return y


def transconductance_error(share, word, order, scale):
    """Change of y21 when each unit's transconductance is scaled by its own factor.

    scale holds 19 factors per draw, shape (draws, 19): the four fixed units first, then the
    switched units in the order of their groups (1, 2, 4 and 8 units). share holds one unit's
    y21 at frequencies of shape (draws, ...).
    """
    scale = np.asarray(scale, dtype=float)
    if scale.ndim != 2 or scale.shape[1] != FIXED_UNITS + SWITCHED_UNITS:
        raise ModelError("a mismatch draw needs one factor for each of the 19 units")
    enabled = np.zeros(FIXED_UNITS + SWITCHED_UNITS)
    enabled[:FIXED_UNITS] = 1
    start = FIXED_UNITS
    for group, bit in enumerate(order):
        size = 1 << group
        enabled[start:start + size] = (word >> bit) & 1
        start += size
    excess = (scale - 1) @ enabled
    return excess.reshape(excess.shape + (1,) * (np.ndim(share) - 1)) * share


class Filter:
    """The biquad and its bench: source, nodes A and B, four arrays and the buffer."""

    def __init__(self, gm1, gm2, node_a, node_b, buffer_input, buffer_gain):
        self.gm1 = gm1
        self.gm2 = gm2
        self.node_a = node_a
        self.node_b = node_b
        self.buffer_input = buffer_input
        self.buffer_gain = buffer_gain
        self.frequency = gm1.low.frequency

    def matrix(self, frequency, g1, g2, order1=(0, 1, 2, 3), scale_int=None, scale_fb=None):
        """Nodal admittance matrix of source, node A and node B, and the buffer's gain."""
        frequency = np.asarray(frequency, dtype=float)
        gin = self.gm2.at(frequency, g2)
        gdamp = gin
        gint = self.gm1.at(frequency, g1, order1, scale_int)
        gfb = self.gm1.at(frequency, g1, order1, scale_fb)
        ya = interpolate(self.frequency, self.node_a, frequency)
        yb = interpolate(self.frequency, self.node_b, frequency)
        buffer_in = interpolate(self.frequency, self.buffer_input, frequency)
        buffer_gain = interpolate(self.frequency, self.buffer_gain, frequency)

        shape = np.broadcast(gint[2], gfb[2], gin[2]).shape
        matrix = np.zeros(shape + (3, 3), dtype=complex)

        # stamp each block at its ports, sign +1 where its positive pin meets the node's positive side
        def stamp(block, first, first_sign, second, second_sign):
            y11, y12, y21, y22 = block
            matrix[..., first, first] += y11
            matrix[..., first, second] += first_sign * second_sign * y12
            matrix[..., second, first] += first_sign * second_sign * y21
            matrix[..., second, second] += y22

        matrix[..., SOURCE, SOURCE] += 1 / SOURCE_OHMS
        stamp(gin, SOURCE, 1, NODE_A, 1)
        stamp(gdamp, NODE_A, -1, NODE_A, 1)
        stamp(gint, NODE_A, 1, NODE_B, 1)
        stamp(gfb, NODE_B, -1, NODE_A, 1)
        matrix[..., NODE_A, NODE_A] += ya + buffer_in
        matrix[..., NODE_B, NODE_B] += yb
        return matrix, buffer_gain

    def transfer(self, frequency, g1, g2, node, **mismatch):
        """Differential output per differential current injected at a node."""
        matrix, buffer_gain = self.matrix(frequency, g1, g2, **mismatch)
        drive = np.zeros(matrix.shape[:-1], dtype=complex)
        drive[..., node] = 1
        voltage = np.linalg.solve(matrix, drive[..., None])[..., 0]
        return voltage[..., NODE_A] * buffer_gain

    def response(self, frequency, g1, g2, order1=(0, 1, 2, 3), scale_int=None, scale_fb=None):
        """Differential output over differential source voltage."""
        return self.transfer(frequency, g1, g2, SOURCE, order1=order1, scale_int=scale_int,
                             scale_fb=scale_fb) / SOURCE_OHMS

    def output_noise(self, frequency, g1, g2, noise):
        """Differential output noise density, V per root hertz, from the blocks' own densities.

        Every block's noise is independent of the others'. The arrays' output currents at a word
        are interpolated by unit count between their runs at 0000 and 1111, as their admittances
        are. The source's 100 ohm is counted, as the benches drive through it.
        """
        frequency = np.asarray(frequency, dtype=float)

        def array_power(low, high, word):
            low = interpolate(self.frequency, low, frequency).real ** 2
            high = interpolate(self.frequency, high, frequency).real ** 2
            return low + units_on(word) * (high - low) / SWITCHED_UNITS

        node_a = 2 * array_power(*noise["gm2"], g2) + array_power(*noise["gm1"], g1) + \
            interpolate(self.frequency, noise["node_a"], frequency).real ** 2
        node_b = array_power(*noise["gm1"], g1) + interpolate(self.frequency, noise["node_b"], frequency).real ** 2
        source = np.full(frequency.shape, 4 * BOLTZMANN * noise["kelvin"] / SOURCE_OHMS)
        power = source * np.abs(self.transfer(frequency, g1, g2, SOURCE)) ** 2
        power += node_a * np.abs(self.transfer(frequency, g1, g2, NODE_A)) ** 2
        power += node_b * np.abs(self.transfer(frequency, g1, g2, NODE_B)) ** 2
        power += interpolate(self.frequency, noise["buffer_output"], frequency).real ** 2
        return np.sqrt(power)

    def f0(self, g1, g2, low=5e6, high=300e6, order1=(0, 1, 2, 3), scale_int=None, scale_fb=None):
        """Frequency of the falling phase zero of the response, as the benches take it.

        With mismatch factors (draws, 19) it gives one f0 for each draw.
        """
        grid = np.geomspace(max(low, self.frequency[0]), min(high, self.frequency[-1]), 400)
        draws = None if scale_int is None else np.shape(scale_int)[0]
        sweep = grid if draws is None else np.broadcast_to(grid, (draws, len(grid)))
        phase = np.angle(self.response(sweep, g1, g2, order1, scale_int, scale_fb))
        return phase_zero(grid, phase, lambda f: np.angle(self.response(f, g1, g2, order1, scale_int, scale_fb)))

    def bandwidth(self, g1, g2):
        """-3 dB bandwidth and peak gain of the response."""
        grid = np.geomspace(max(2e6, self.frequency[0]), min(400e6, self.frequency[-1]), 4000)
        magnitude = np.abs(self.response(grid, g1, g2))
        peak = int(np.argmax(magnitude))
        return half_power_width(grid, magnitude), magnitude[peak]

    def stable(self, g1, g2):
        """Whether the phase falls through the peak, as it does for poles in the left half-plane.

        A pole pair that has crossed into the right half-plane turns the phase the other way, while
        the magnitude still peaks, so the bandwidth alone would not show it.
        """
        grid = np.geomspace(max(2e6, self.frequency[0]), min(400e6, self.frequency[-1]), 4000)
        response = self.response(grid, g1, g2)
        peak = int(np.argmax(np.abs(response)))
        if peak == 0 or peak == len(grid) - 1:
            raise ModelError("the response peaks at the end of the frequency range")
        turn = np.angle(response[peak + 1] / response[peak - 1])
        return bool(turn < 0)


def interpolate(grid, values, frequency):
    return np.interp(frequency, grid, values.real) + 1j * np.interp(frequency, grid, values.imag)


def phase_zero(grid, phase, evaluate, steps=40):
    """First falling crossing of zero phase, bisected to a small fraction of a hertz.

    phase may hold one row per mismatch draw, and evaluate gives the phase of every draw at one
    frequency each, so the search runs on every draw at once.
    """
    phase = np.atleast_2d(phase)
    falling = (phase[:, :-1] > 0) & (phase[:, 1:] <= 0)
    if not np.all(falling.any(axis=1)):
        raise ModelError("no falling phase zero in the frequency range")
    index = np.argmax(falling, axis=1)
    low = np.log(grid[index])
    high = np.log(grid[index + 1])
    for _ in range(steps):
        middle = (low + high) / 2
        above = np.atleast_1d(evaluate(np.exp(middle) if len(middle) > 1 else np.exp(middle[0]))) > 0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    result = np.exp((low + high) / 2)
    return result if len(result) > 1 else float(result[0])


def half_power_edges(grid, magnitude):
    """Lower and upper -3 dB frequencies on either side of the peak."""
    peak = int(np.argmax(magnitude))
    level = magnitude[peak] / np.sqrt(2)
    below = np.nonzero(magnitude[:peak] < level)[0]
    above = np.nonzero(magnitude[peak:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise ModelError("the response does not fall 3 dB on both sides of its peak")
    i = below[-1]
    j = peak + above[0]
    lower = np.interp(level, [magnitude[i], magnitude[i + 1]], [grid[i], grid[i + 1]])
    upper = np.interp(level, [magnitude[j], magnitude[j - 1]], [grid[j], grid[j - 1]])
    return lower, upper


def half_power_width(grid, magnitude):
    lower, upper = half_power_edges(grid, magnitude)
    return upper - lower


def step_ratios(f0):
    """Each of the 15 steps over the ideal step, the mean step from the first word to the last."""
    f0 = np.asarray(f0, dtype=float)
    steps = np.diff(f0, axis=-1)
    ideal = (f0[..., -1] - f0[..., 0]) / (f0.shape[-1] - 1)
    return steps / np.expand_dims(ideal, -1)
