#!/usr/bin/env python3
"""Figures of the macro and walk benches, from the binary rawfile that the deck writes."""

import argparse
import os
import sys

import numpy as np

EXPECTED_COMPARES = 512
SUPPLY_NETS = ("col", "timing", "io")


class MeasureError(Exception):
    pass


def read_raw(path):
    with open(path, "rb") as stream:
        blob = stream.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    names = []
    points = None
    in_variables = False
    for line in header:
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise MeasureError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            fields = line.split()
            if len(fields) < 3:
                raise MeasureError(f"{path}: bad variable line {line!r}")
            names.append(fields[1].lower())
    if points is None or not names:
        raise MeasureError(f"{path}: header lacks points or variables")
    data = np.frombuffer(blob[marker + len("Binary:\n"):], dtype="<f8")
    if data.size != points * len(names):
        raise MeasureError(f"{path}: {data.size} values for {points} points of {len(names)} vectors")
    table = data.reshape(points, len(names))
    if points < 2 or np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: table[:, index] for index, name in enumerate(names)}


def vector(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"vector {name} is missing")
    return waves[key]


def crossings(time, values, level, direction):
    """Times where values cross level, rising (+1) or falling (-1), linearly interpolated."""
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def any_crossings(time, values, level):
    return np.sort(np.concatenate([crossings(time, values, level, 1), crossings(time, values, level, -1)]))


def value_at(time, values, when):
    return float(np.interp(when, time, values))


def bus_value(waves, names, level, when=None):
    """Unsigned value of a bus given MSB first, at a time or at the end."""
    time = vector(waves, "time")
    value = 0
    for name in names:
        sample = vector(waves, name)[-1] if when is None else value_at(time, vector(waves, name), when)
        value = value * 2 + (1 if sample > level else 0)
    return value


def read_windows(waves, level, clock="v(clk)", strobe="v(strobe)"):
    """One window per strobed read: from the rising clock edge of a cycle whose strobe is high
    to the next rising edge. The sequencer raises the strobe on the falling edge before each
    measured read, so consecutive reads share one strobe pulse."""
    time = vector(waves, "time")
    clock_rises = crossings(time, vector(waves, clock), level, 1)
    strobe_wave = vector(waves, strobe)
    windows = []
    for index, start in enumerate(clock_rises):
        if value_at(time, strobe_wave, start) <= level:
            continue
        if index + 1 >= clock_rises.size:
            raise MeasureError(f"read at {start * 1e9:.3f} ns has no complete clock cycle")
        windows.append((start, clock_rises[index + 1]))
    return windows


def access_time(waves, windows, bits, level):
    """Largest clock-to-dout delay; every bit must toggle in every window."""
    time = vector(waves, "time")
    worst = None
    for start, end in windows:
        for name in bits:
            edges = any_crossings(time, vector(waves, name), level)
            edges = edges[(edges > start) & (edges <= end)]
            if edges.size == 0:
                raise MeasureError(f"{name} has no edge in the read at {start * 1e9:.3f} ns")
            delay = edges[-1] - start
            worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise MeasureError("no strobed read")
    return worst


def first_rise(time, values, level, start, end, what):
    rises = crossings(time, values, level, 1)
    inside = rises[(rises > start) & (rises <= end)]
    if inside.size == 0:
        raise MeasureError(f"{what} never rises through {level:.3g} V in the read at {start * 1e9:.3f} ns")
    return inside[0]


def split_at(waves, when, positive, negative):
    time = vector(waves, "time")
    return abs(value_at(time, vector(waves, positive), when) - value_at(time, vector(waves, negative), when))


def sense_splits(waves, windows, vdd, sense="v(se)", latch="v(latch)", latch_b="v(latch_b)"):
    """Split |latch - latch_b| that the far column's latch holds where its footer input rises
    through 10 % of vdd, one a window."""
    time = vector(waves, "time")
    footer = vector(waves, sense)
    splits = [split_at(waves, first_rise(time, footer, 0.1 * vdd, start, end, "se"), latch, latch_b)
              for start, end in windows]
    if not splits:
        raise MeasureError("no strobed read")
    return splits


def bitline_splits(waves, windows, vdd, isolation="v(iso)", bitline="v(bl)", bitline_b="v(blb)"):
    """Split |bl - blb| where iso starts to rise (10 % of vdd) at the sense moment, one a window.
    iso falls at the start of a read, so its first rise through 10 % inside the window is the
    sense moment."""
    time = vector(waves, "time")
    closing = vector(waves, isolation)
    splits = [split_at(waves, first_rise(time, closing, 0.1 * vdd, start, end, "iso"), bitline, bitline_b)
              for start, end in windows]
    if not splits:
        raise MeasureError("no strobed read")
    return splits


def follow_ratio(latch_splits, bitline_splits_):
    """Smallest share, in percent, of the bitline split that the latch holds, read by read."""
    if len(latch_splits) != len(bitline_splits_) or not latch_splits:
        raise MeasureError("latch and bitline splits do not pair up")
    ratios = []
    for held, bitline in zip(latch_splits, bitline_splits_):
        if bitline <= 0:
            raise MeasureError("no bitline split at the sense moment")
        ratios.append(100 * held / bitline)
    return min(ratios)


def cycle_energy(waves, windows, supply_volts, current="i(vcore)", sign=-1):
    """Mean energy drawn from a supply over each window. The macro's own source delivers with a
    negative current (sign -1); an ammeter in series with a supply net reads positive (sign +1)."""
    time = vector(waves, "time")
    drawn = sign * vector(waves, current)
    energies = []
    for start, end in windows:
        grid = np.concatenate([[start], time[(time > start) & (time < end)], [end]])
        energies.append(supply_volts * np.trapezoid(np.interp(grid, time, drawn), grid))
    if not energies:
        raise MeasureError("no strobed read")
    return float(np.mean(energies))


def energy_parts(waves, windows, supply_volts, total):
    """Read energy of each supply net; the parts must add up to the macro's total."""
    parts = {net: cycle_energy(waves, windows, supply_volts, f"i(v{net})", sign=1) for net in SUPPLY_NETS}
    if abs(sum(parts.values()) - total) > 0.01 * abs(total) + 1e-15:
        raise MeasureError(f"supply parts add up to {sum(parts.values()) * 1e12:.4g} pJ, "
                           f"not the total of {total * 1e12:.4g} pJ")
    return parts


def calibration_cycles(waves, level, clock="v(clk)", reset="v(rst_n)", ready="v(ready)"):
    time = vector(waves, "time")
    releases = crossings(time, vector(waves, reset), level, 1)
    readies = crossings(time, vector(waves, ready), level, 1)
    if releases.size == 0:
        raise MeasureError("reset is never released")
    if readies.size == 0:
        raise MeasureError("ready never rises")
    release = releases[-1]
    ready_at = readies[readies > release]
    if ready_at.size == 0:
        raise MeasureError("ready never rises after the reset release")
    rises = crossings(time, vector(waves, clock), level, 1)
    return int(np.count_nonzero((rises > release) & (rises <= ready_at[0])))


def calibration_reads(waves, vdd, addr_bits, code_bits, sense="v(se)", latch="v(latch)",
                      latch_b="v(latch_b)", ready="v(ready)"):
    """Code and latch split of every sense of the calibration word before ready. The split is
    signed latch - latch_b, so its sign tells which value the latch was given."""
    level = vdd / 2
    time = vector(waves, "time")
    readies = crossings(time, vector(waves, ready), level, 1)
    end = readies[0] if readies.size else time[-1]
    reads = []
    for when in crossings(time, vector(waves, sense), 0.1 * vdd, 1):
        if when >= end:
            break
        if bus_value(waves, addr_bits, level, when) != 15:
            continue
        split = value_at(time, vector(waves, latch), when) - value_at(time, vector(waves, latch_b), when)
        reads.append((bus_value(waves, code_bits, level, when), split))
    return reads


def bus(prefix, width):
    return [f"v({prefix}{index})" for index in reversed(range(width))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--walk", action="store_true", help="print read_errors only")
    parser.add_argument("--cal", action="store_true", help="list the calibration reads")
    options = parser.parse_args(argv)

    raw = options.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "macro.raw")
    try:
        vdd = options.vdd if options.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    except ValueError:
        vdd = float("nan")
    if not vdd > 0:
        print("macro_post: supply voltage unknown", file=sys.stderr)
        return 2
    level = vdd / 2

    # a figure that cannot be measured is left out, so its row fails as not measured;
    # the exit status stays 0 so that the other figures of the run still count
    def attempt(name, compute):
        try:
            return compute()
        except MeasureError as error:
            print(f"macro_post: {name} not measured: {error}", file=sys.stderr)
            return None

    def report(name, compute, form="{:.4g}"):
        value = attempt(name, compute)
        if value is not None:
            print(f"{name} = {form.format(value)}")
        return value

    try:
        waves = read_raw(raw)
    except (OSError, MeasureError) as error:
        print(f"macro_post: {error}", file=sys.stderr)
        return 2

    errors = report("seq_errors", lambda: bus_value(waves, bus("errors", 10), level), "{}")
    compared = report("seq_compared", lambda: bus_value(waves, bus("compared", 10), level), "{}")
    if errors is not None and compared is not None:
        print(f"read_errors = {errors + max(0, EXPECTED_COMPARES - compared)}")
    cal_fail = report("cal_fail", lambda: bus_value(waves, ["v(cal_fail)"], level), "{}")
    report("cal_code", lambda: bus_value(waves, bus("c", 4), level), "{}")
    report("cal_first_a", lambda: bus_value(waves, bus("first_a", 4), level), "{}")
    report("cal_first_b", lambda: bus_value(waves, bus("first_b", 4), level), "{}")
    if options.walk:
        return 0

    if cal_fail == 0:
        report("cal_cycles", lambda: calibration_cycles(waves, level), "{}")
    else:
        print("macro_post: cal_cycles not printed because calibration failed", file=sys.stderr)

    try:
        windows = read_windows(waves, level)
    except MeasureError as error:
        print(f"macro_post: no read windows: {error}", file=sys.stderr)
        return 0
    print(f"timed_reads = {len(windows)}")
    latch = attempt("split_mv", lambda: sense_splits(waves, windows, vdd))
    bitline = attempt("bl_split_mv", lambda: bitline_splits(waves, windows, vdd))
    if latch is not None:
        print(f"split_mv = {1e3 * min(latch):.4g}")
    if bitline is not None:
        print(f"bl_split_mv = {1e3 * min(bitline):.4g}")
    if latch is not None and bitline is not None:
        report("latch_follow_pct", lambda: follow_ratio(latch, bitline))
    report("access_ns", lambda: 1e9 * access_time(waves, windows, bus("dout", 16), level))
    total = report("read_energy_pj", lambda: 1e12 * cycle_energy(waves, windows, vdd))
    parts = None if total is None else attempt("energy parts", lambda: energy_parts(waves, windows, vdd, total * 1e-12))
    for net, energy in (parts or {}).items():
        print(f"read_energy_{net}_pj = {energy * 1e12:.4g}")

    if options.cal:
        for index, (code, split) in enumerate(calibration_reads(waves, vdd, bus("a", 4), bus("c", 4))):
            print(f"cal_read_{index}: code {code}, split {1e3 * split:+.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
