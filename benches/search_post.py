#!/usr/bin/env python3
"""Calibration search and reads at the chosen code, from the search_read lines of benches/search.sp.

    search_read PHASE DIRECTION CODE STORED HELD LATCH LATCH_B DOUT_FIRST DOUT_LAST SUPPLY
    search_read PHASE DIRECTION CODE STORED none        (se never fired in that read)

PHASE is 0 for a search read and 1 for a read at the chosen code. STORED is the value in word
15 of the far column, HELD whether the cell still held it at the start, LATCH and LATCH_B the
latch nodes where se rises through 10 % of the supply, DOUT_FIRST and DOUT_LAST the output
after the read of word 0 (which holds the opposite value) and after the read of word 15.
"""

import argparse
import os
import sys

CODES = range(16)
GUARD = 2
SEARCH, CHECK = 0, 1


class LogError(Exception):
    pass


def parse(lines):
    reads = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0] != "search_read":
            continue
        try:
            phase, direction, code, stored = (int(field) for field in fields[1:5])
        except ValueError:
            raise LogError(f"line {number}: bad search_read line: {line.strip()}")
        if phase not in (SEARCH, CHECK) or code not in CODES or stored not in (0, 1) or direction < 0:
            raise LogError(f"line {number}: phase, code or stored value out of range: {line.strip()}")
        read = {"phase": phase, "direction": direction, "code": code, "stored": stored}
        if fields[5:] == ["none"]:
            read["fired"] = False
        elif len(fields) == 11:
            try:
                held, latch, latch_b, dout_first, dout_last, supply = (float(field) for field in fields[5:])
            except ValueError:
                raise LogError(f"line {number}: bad number: {line.strip()}")
            if int(held) != stored:
                raise LogError(f"line {number}: word 15 did not start at {stored}")
            if not 0.5 < supply < 3.0:
                raise LogError(f"line {number}: supply {supply} V out of range")
            read.update(fired=True, latch=latch, latch_b=latch_b, dout_first=dout_first,
                        dout_last=dout_last, supply=supply)
        else:
            raise LogError(f"line {number}: expected 11 fields: {line.strip()}")
        reads.append(read)
    if not reads:
        raise LogError("no search_read lines")
    return reads


def reads_back(read):
    """The controller's compare: word 15 comes back as stored."""
    return read["fired"] and (read["dout_last"] > read["supply"] / 2) == bool(read["stored"])


def correct(read):
    """A read in use: word 0 and then word 15 both come back right."""
    if not read["fired"]:
        return False
    half = read["supply"] / 2
    return (read["dout_first"] > half) != bool(read["stored"]) and reads_back(read)


def split_mv(read):
    """Latch split in the direction that reads the stored value, so a wrong one is negative."""
    difference = read["latch"] - read["latch_b"]
    return 1000 * (difference if read["stored"] else -difference)


def first_pass(reads, stored, start):
    """Replays one search: the codes must run up from start without a gap and stop at the first pass."""
    searched = [read for read in reads if read["stored"] == stored]
    if not searched:
        raise LogError(f"stored {stored}: no search reads")
    for index, read in enumerate(searched):
        if read["code"] != start + index:
            raise LogError(f"stored {stored}: code {read['code']} searched where {start + index} was due")
        if reads_back(read):
            if index != len(searched) - 1:
                raise LogError(f"stored {stored}: the search went on past its pass at code {read['code']}")
            return read["code"]
    if searched[-1]["code"] != CODES[-1]:
        raise LogError(f"stored {stored}: the search stopped at code {searched[-1]['code']} without a pass")
    return None


def calibrate(reads, direction):
    """First passing codes of both patterns and the code that the controller holds."""
    search = [read for read in reads if read["direction"] == direction and read["phase"] == SEARCH]
    first_a = first_pass(search, 1, 0)
    first_b = None
    if first_a is None:
        if any(read["stored"] == 0 for read in search):
            raise LogError("pattern B was searched although pattern A never passed")
    else:
        first_b = first_pass(search, 0, first_a)
    chosen = CODES[-1] if first_b is None else min(first_b + GUARD, CODES[-1])
    return first_a, first_b, chosen


def figures(reads, prefix):
    results = {}
    errors = 0
    splits = []
    for direction in sorted({read["direction"] for read in reads}):
        first_a, first_b, chosen = calibrate(reads, direction)
        checks = [read for read in reads if read["direction"] == direction and read["phase"] == CHECK]
        if sorted(read["stored"] for read in checks) != [0, 1]:
            raise LogError(f"direction {direction}: expected one read of each stored value at the chosen code")
        for read in checks:
            if read["code"] != chosen:
                raise LogError(f"direction {direction}: read at code {read['code']}, but the search chose {chosen}")
            errors += 0 if correct(read) else 1
            if read["fired"]:
                splits.append(split_mv(read))
        suffix = f"_{direction}"
        if first_a is not None:
            results[f"{prefix}_first_a{suffix}"] = first_a
        if first_b is not None:
            results[f"{prefix}_first_b{suffix}"] = first_b
        results[f"{prefix}_code{suffix}"] = chosen
        results[f"{prefix}_cal_fail{suffix}"] = int(first_b is None)
    results[f"{prefix}_errors"] = errors
    if len(splits) == 2 * len({read["direction"] for read in reads}):
        results[f"{prefix}_split_mv"] = min(splits)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", nargs="?", help="ngspice log (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--prefix", required=True, help="figure prefix, drift or mc")
    options = parser.parse_args(argv)

    log = options.log
    if log is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("search_post: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    try:
        with open(log) as handle:
            results = figures(parse(handle), options.prefix)
    except (OSError, LogError) as error:
        print(f"search_post: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    if f"{options.prefix}_split_mv" not in results:
        print("search_post: a read at the chosen code never fired se, so the split is not printed",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
