#!/usr/bin/env python3
"""Energy shares per read and latch-follow ratio of the column energy bench."""

import argparse
import os
import sys

import numpy as np

from macro_post import MeasureError, crossings, read_raw, value_at, vector

SUPPLIES = {
    "energy_bitline_fj": "i(vbitline)",
    "energy_sense_fj": "i(vsense)",
    "energy_latch_fj": "i(vlatch)",
}
FRACTION = 0.1


def read_windows(waves, level):
    """One window per read, from the clock edge that starts it to the next one. A read is a
    cycle in which iso falls."""
    time = vector(waves, "time")
    rises = crossings(time, vector(waves, "v(clock)"), level, 1)
    opens = crossings(time, vector(waves, "v(iso)"), level, -1)
    windows = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = opens[(opens > start) & (opens < end)]
        if inside.size > 1:
            raise MeasureError(f"iso opens {inside.size} times in the cycle at {start * 1e9:.3f} ns")
        if inside.size == 1:
            windows.append((start, end))
    late = opens[opens > (rises[-1] if rises.size else -np.inf)]
    if late.size:
        raise MeasureError(f"the read at {late[0] * 1e9:.3f} ns has no complete clock cycle")
    if not windows:
        raise MeasureError("no read")
    return windows


def window_energy(waves, window, current, vdd):
    """Energy from one supply over a window; the source current is negative when it delivers."""
    time = vector(waves, "time")
    drawn = -vector(waves, current)
    start, end = window
    grid = np.concatenate([[start], time[(time > start) & (time < end)], [end]])
    return vdd * np.trapezoid(np.interp(grid, time, drawn), grid)


def follow(waves, window, vdd):
    """Bitline split where iso starts to rise and latch split where se starts to rise."""
    time = vector(waves, "time")
    start, end = window
    level = FRACTION * vdd
    opens = crossings(time, vector(waves, "v(iso)"), vdd / 2, -1)
    opens = opens[(opens > start) & (opens < end)]
    closes = crossings(time, vector(waves, "v(iso)"), level, 1)
    closes = closes[(closes > opens[0]) & (closes < end)]
    fires = crossings(time, vector(waves, "v(se)"), level, 1)
    fires = fires[(fires > start) & (fires < end)]
    if closes.size == 0:
        raise MeasureError(f"iso never closes in the read at {start * 1e9:.3f} ns")
    if fires.size == 0:
        raise MeasureError(f"se never fires in the read at {start * 1e9:.3f} ns")
    if fires[0] < closes[0]:
        raise MeasureError(f"se fires before iso closes in the read at {start * 1e9:.3f} ns")
    bitline = abs(value_at(time, vector(waves, "v(bl)"), closes[0])
                  - value_at(time, vector(waves, "v(blb)"), closes[0]))
    latch = abs(value_at(time, vector(waves, "v(xsense.latch)"), fires[0])
                - value_at(time, vector(waves, "v(xsense.latch_b)"), fires[0]))
    if bitline <= 0:
        raise MeasureError(f"no bitline split in the read at {start * 1e9:.3f} ns")
    return bitline, latch


def wordline_lag(waves, window, vdd):
    """Time from iso rising through half supply to the first word line falling through it."""
    time = vector(waves, "time")
    start, end = window
    lines = [name for name in waves if name.startswith("v(wl")]
    if not lines:
        raise MeasureError("no word line vector")
    closes = crossings(time, vector(waves, "v(iso)"), vdd / 2, 1)
    closes = closes[(closes > start) & (closes < end)]
    if closes.size == 0:
        raise MeasureError(f"iso never closes in the read at {start * 1e9:.3f} ns")
    falls = np.concatenate([crossings(time, waves[name], vdd / 2, -1) for name in lines])
    falls = falls[(falls > closes[0]) & (falls < end)]
    if falls.size == 0:
        raise MeasureError(f"no word line falls after iso in the read at {start * 1e9:.3f} ns")
    return falls.min() - closes[0]


def read_errors(waves, windows, level):
    """Reads in which dout does not change exactly once, plus dout edges outside reads. The
    bench reads alternate values, so every correct read moves dout."""
    time = vector(waves, "time")
    dout = vector(waves, "v(dout)")
    edges = np.sort(np.concatenate([crossings(time, dout, level, 1), crossings(time, dout, level, -1)]))
    errors = 0
    inside = np.zeros(edges.size, dtype=bool)
    for start, end in windows:
        hits = (edges > start) & (edges <= end)
        inside |= hits
        if np.count_nonzero(hits) != 1:
            errors += 1
    return errors + int(np.count_nonzero(~inside))


def figures(waves, vdd):
    windows = read_windows(waves, vdd / 2)
    results = {}
    for name, current in SUPPLIES.items():
        energies = [window_energy(waves, window, current, vdd) for window in windows]
        results[name] = 1e15 * float(np.mean(energies))
    splits = [follow(waves, window, vdd) for window in windows]
    ratios = [latch / bitline for bitline, latch in splits]
    results["follow_ratio"] = min(ratios)
    results["bl_split_mv"] = 1000 * min(bitline for bitline, _ in splits)
    results["latch_split_mv"] = 1000 * min(latch for _, latch in splits)
    results["wordline_after_iso_ps"] = 1e12 * float(np.mean([wordline_lag(waves, window, vdd) for window in windows]))
    results["reads"] = len(windows)
    results["read_errors"] = read_errors(waves, windows, vdd / 2)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", help="rawfile (default $SIGNOFF_DIR/column_energy.raw)")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    options = parser.parse_args(argv)

    raw = options.raw
    if raw is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("column_energy_post: no rawfile given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        raw = os.path.join(os.environ["SIGNOFF_DIR"], "column_energy.raw")
    vdd = options.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            print("column_energy_post: no supply given and SIGNOFF_VDD is not a number", file=sys.stderr)
            return 1
    if not 0.5 < vdd < 3.0:
        print(f"column_energy_post: supply {vdd} V is out of range", file=sys.stderr)
        return 1

    try:
        results = figures(read_raw(raw), vdd)
    except (OSError, MeasureError) as error:
        print(f"column_energy_post: {raw}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
