"""Error model of a Yerlatch read: bitline development, sense timing, offset and noise."""
import math

import numpy as np

BOLTZMANN = 1.380649e-23
GUARD_CODES = 2
LAST_CODE = 15


# hand estimates

def line_resistance(length, width, sheet):
    return sheet * length / width


def lumped_delay(resistance, capacitance):
    return resistance * capacitance


def distributed_delay(resistance, capacitance):
    """50 % delay at the far end of a uniform RC line driven by a step."""
    return 0.38 * resistance * capacitance


def mean_current(*currents):
    return sum(currents) / len(currents)


def development_time(capacitance, split, current):
    return capacitance * split / current


# tables from block simulations

class Grid2:
    """Bilinear interpolation on a regular grid, clamped at its edges."""

    def __init__(self, x, y, values):
        self.x = np.asarray(x, float)
        self.y = np.asarray(y, float)
        self.values = np.asarray(values, float)
        if self.values.shape != (len(self.x), len(self.y)):
            raise ValueError(f"grid of {self.values.shape} for axes of {len(self.x)} and {len(self.y)}")

    @staticmethod
    def _locate(axis, value):
        value = np.clip(value, axis[0], axis[-1])
        index = np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2)
        weight = (value - axis[index]) / (axis[index + 1] - axis[index])
        return index, weight

    @staticmethod
    def _weigh(low_low, high_low, low_high, high_high, u, w):
        return ((1 - u) * (1 - w) * low_low + u * (1 - w) * high_low
                + (1 - u) * w * low_high + u * w * high_high)

    def cells(self, x, y):
        i, u = self._locate(self.x, np.asarray(x, float))
        j, w = self._locate(self.y, np.asarray(y, float))
        return i, u, j, w

    def __call__(self, x, y):
        i, u, j, w = self.cells(x, y)
        v = self.values
        return self._weigh(v[i, j], v[i + 1, j], v[i, j + 1], v[i + 1, j + 1], u, w)


class Grid3:
    """Trilinear interpolation: a stack of Grid2 tables along a first axis."""

    def __init__(self, z, x, y, values):
        self.z = np.asarray(z, float)
        values = np.asarray(values, float)
        if values.shape[0] != len(self.z):
            raise ValueError(f"{values.shape[0]} planes for {len(self.z)} levels")
        self.axes = Grid2(x, y, values[0])
        self.values = values

    def __call__(self, z, x, y):
        shape = np.broadcast(z, x, y).shape
        z, x, y = (np.broadcast_to(np.asarray(a, float), shape).ravel() for a in (z, x, y))
        k, t = Grid2._locate(self.z, z)

        # each point is taken from its own two planes alone, which share their axes
        i, u, j, w = self.axes.cells(x, y)
        v = self.values
        lower = Grid2._weigh(v[k, i, j], v[k, i + 1, j], v[k, i, j + 1], v[k, i + 1, j + 1], u, w)
        upper = Grid2._weigh(v[k + 1, i, j], v[k + 1, i + 1, j], v[k + 1, i, j + 1], v[k + 1, i + 1, j + 1], u, w)
        return ((1 - t) * lower + t * upper).reshape(shape)


# sense timing

def sense_delays(times, codes=range(LAST_CODE + 1)):
    """Sense moment of every code from simulated moments of code 0, of each bit alone and of
    any codes of several bits that were simulated.

    Each set bit adds its capacitor to the starved node, and the delay that a bit adds alone
    measures its load. The gate capacitors and the keeper make the delay grow faster than
    that load (16 ps more than the sum at code 6 at tt), so a code's delay is interpolated
    against its load on the simulated codes.
    times: {code: moment}, with at least the codes 0, 1, 2, 4 and 8
    """
    start = times[0]

    def load(code):
        return sum(times[bit] - start for bit in (1, 2, 4, 8) if code & bit)

    loads, delays = zip(*sorted((load(code), times[code] - start) for code in times))

    def delay(code):
        # past the heaviest simulated code each added load adds its own delay
        extra = max(load(code) - loads[-1], 0.0)
        return np.interp(load(code), loads, delays) + extra

    return np.array([start + delay(code) for code in codes])


# bitline development

def read_split(time, wordline, isolation, sense_times, cell, iso, c_bitline, c_latch, bitline_start, latch_start,
               c_channel=0.0, bitline_coupling=0.0, latch_coupling=0.0, leaking_cells=15):
    """Latch split at each sense time, by forward Euler on both sides of the column.

    The selected cell draws cell(V_wl, V_bl) from the read bitline; on the other bitline the
    cells of the other 15 words, holding the opposite value, leak cell(0, V_blb). Each latch
    node follows its bitline through the isolation device, iso(V_latch, V_iso, V_bl), until
    the iso line shuts it.

    time: common time axis; wordline: V(t) of the far word line; isolation: V(t) of the iso
    line, one row for each sense time; c_bitline, c_latch: capacitance against the node's
    voltage, since the junctions on a node change with its level. The nodes start where the release of precharge and the
    opening of isolation leave them, a little below vdd.

    As iso rises, each isolation device's channel charge leaves through both its ends, half to
    each, while the channel lasts. The channel of the side that fell lasts a shorter time, so the
    latch gains split during the iso edge. The channel left is taken as the device's conductance
    against that at a fully open gate.

    Each node's change moves its complement by the coupling that a block simulation gives (the
    drop of blb for a drop of bl, of latch_b for one of latch), which takes from the split.
    """
    isolation = np.atleast_2d(isolation)
    codes = isolation.shape[0]
    c_bitline, c_latch = (c if callable(c) else (lambda v, c=c: c) for c in (c_bitline, c_latch))
    read_bl = np.full(codes, float(bitline_start))
    other_bl = np.full(codes, float(bitline_start))
    read_latch = np.full(codes, float(latch_start))
    other_latch = np.full(codes, float(latch_start))
    held = np.full(codes, np.nan)
    sense_times = np.asarray(sense_times, float)

    def channel_left(latch, gate, bitline):
        source = np.maximum(latch, bitline)
        open_current = iso(source, np.zeros_like(gate), source - 0.05)
        return np.clip(iso(source, gate, source - 0.05) / open_current, 0.0, 1.0)

    for step in range(len(time) - 1):
        dt = time[step + 1] - time[step]
        gate = isolation[:, step]
        rise = np.maximum(isolation[:, step + 1] - gate, 0.0)
        i_read = cell(np.full(codes, wordline[step]), read_bl)
        i_leak = leaking_cells * cell(np.zeros(codes), other_bl)
        i_iso_read = iso(read_latch, gate, read_bl)
        i_iso_other = iso(other_latch, gate, other_bl)
        kick_read = 0.5 * c_channel * rise * channel_left(read_latch, gate, read_bl)
        kick_other = 0.5 * c_channel * rise * channel_left(other_latch, gate, other_bl)

        step_read_bl = (dt * (i_iso_read - i_read) + kick_read) / c_bitline(read_bl)
        step_other_bl = (dt * (i_iso_other - i_leak) + kick_other) / c_bitline(other_bl)
        step_read_latch = (kick_read - dt * i_iso_read) / c_latch(read_latch)
        step_other_latch = (kick_other - dt * i_iso_other) / c_latch(other_latch)

        read_bl = read_bl + step_read_bl + bitline_coupling * step_other_bl
        other_bl = other_bl + step_other_bl + bitline_coupling * step_read_bl
        read_latch = read_latch + step_read_latch + latch_coupling * step_other_latch
        other_latch = other_latch + step_other_latch + latch_coupling * step_read_latch

        sensing = np.isnan(held) & (time[step + 1] >= sense_times)
        held[sensing] = (other_latch - read_latch)[sensing]

    if np.isnan(held).any():
        raise ValueError("a sense time lies beyond the simulated window")
    return held


# read failure

def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def failure_probability(split, offset_mean, offset_sigma, noise_rms):
    """One bit, the stored value against which the mean offset works: the latch reads
    wrong when offset and noise exceed the split."""
    sigma = math.hypot(offset_sigma, noise_rms)
    return q_function((split - abs(offset_mean)) / sigma)


def calibration_code(splits, offset_mean):
    """Code that calibration chooses with no mismatch: the first code whose split beats the
    mean offset for both stored values, plus the guard, held at 15. None if no code passes."""
    for code, split in enumerate(splits):
        if split > abs(offset_mean):
            return code, min(code + GUARD_CODES, LAST_CODE)
    return None, None


def capacitance_curve(time, voltage, current, step=0.1):
    """C(V) of a node discharged by a constant current: the current over the slope, averaged in
    steps of voltage. Returns the levels, falling, and C at each."""
    voltage = np.minimum.accumulate(np.asarray(voltage, float))
    levels = np.arange(voltage.max() - step, voltage.min(), -step)
    if len(levels) < 2:
        raise ValueError("the discharge covers less than two steps of voltage")
    falling = np.concatenate([[True], np.diff(voltage) < 0])
    crossings = [np.interp(-level, -voltage[falling], np.asarray(time)[falling]) for level in levels]
    capacitance = current * np.diff(crossings) / step
    return (levels[:-1] + levels[1:]) / 2, capacitance


def kt_over_c(capacitance, temperature_c):
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)
