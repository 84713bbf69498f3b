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
ORDER = [0, 1]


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


def calibrate(reads, direction):
    """Replays one search: codes run up from 0 without a gap, each reads 0 and then 1 until one
    fails, and the search stops at the first code that reads both. Returns that code (None
    when no code passes) and the code that the controller then holds."""
    search = [read for read in reads if read["direction"] == direction and read["phase"] == SEARCH]
    if not search:
        raise LogError(f"direction {direction}: no search reads")
    codes = []
    for read in search:
        if not codes or codes[-1][0] != read["code"]:
            codes.append((read["code"], []))
        codes[-1][1].append(read)
    first = None
    for index, (code, at_code) in enumerate(codes):
        if code != index:
            raise LogError(f"direction {direction}: code {code} searched where {index} was due")
        if [read["stored"] for read in at_code] != ORDER[:len(at_code)]:
            raise LogError(f"direction {direction}, code {code}: values read out of order")
        results = [reads_back(read) for read in at_code]
        if False in results[:-1]:
            raise LogError(f"direction {direction}, code {code}: the search read on after a failure")
        if all(results) and len(results) == len(ORDER):
            if index != len(codes) - 1:
                raise LogError(f"direction {direction}: the search went on past its pass at code {code}")
            first = code
        elif results[-1]:
            raise LogError(f"direction {direction}, code {code}: the search stopped before a failure")
    if first is None and codes[-1][0] != CODES[-1]:
        raise LogError(f"direction {direction}: the search stopped at code {codes[-1][0]} without a pass")
    chosen = CODES[-1] if first is None else min(first + GUARD, CODES[-1])
    return first, chosen


def figures(reads, prefix):
    results = {}
    errors = 0
    splits = []
    directions = sorted({read["direction"] for read in reads})
    for direction in directions:
        first, chosen = calibrate(reads, direction)
        checks = [read for read in reads if read["direction"] == direction and read["phase"] == CHECK]
        if sorted(read["stored"] for read in checks) != [0, 1]:
            raise LogError(f"direction {direction}: expected one read of each stored value at the chosen code")
        for read in checks:
            if read["code"] != chosen:
                raise LogError(f"direction {direction}: read at code {read['code']}, but the search chose {chosen}")
            errors += 0 if correct(read) else 1
            if read["fired"]:
                splits.append(split_mv(read))
        if first is not None:
            results[f"{prefix}_first_{direction}"] = first
        results[f"{prefix}_code_{direction}"] = chosen
        results[f"{prefix}_cal_fail_{direction}"] = int(first is None)
    results[f"{prefix}_errors"] = errors
    if len(splits) == 2 * len(directions):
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
