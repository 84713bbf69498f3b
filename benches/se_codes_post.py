#!/usr/bin/env python3
"""Bitline split and read result per sense-enable delay code.

Reads the se_read lines that benches/se_codes.sp writes to its log:

    se_read STORED CODE FIRE_NS BL BLB Q QB
    se_read STORED CODE none            (se never rose in that access)

STORED is the value held in word 15 of the far column, FIRE_NS the delay from
the buffered clock to se, both through vdd/2, BL and BLB are the bitlines at
that rise of se and Q, QB the sense amplifier's outputs late in the access. The split is counted in the direction that reads
STORED correctly, so a split of the wrong sign is negative.
"""

import argparse
import os
import sys

CODES = range(16)
STORED = (0, 1)


class LogError(Exception):
    pass


def parse(lines):
    reads = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0] != "se_read":
            continue
        try:
            stored = int(fields[1])
            code = int(fields[2])
        except (IndexError, ValueError):
            raise LogError(f"line {number}: bad se_read line: {line.strip()}")
        if stored not in STORED or code not in CODES:
            raise LogError(f"line {number}: stored {stored} or code {code} out of range")
        if (stored, code) in reads:
            raise LogError(f"line {number}: stored {stored} code {code} read twice")
        if fields[3:] == ["none"]:
            reads[(stored, code)] = None
            continue
        if len(fields) != 8:
            raise LogError(f"line {number}: expected 8 fields: {line.strip()}")
        try:
            fire_ns, bl, blb, q, qb = (float(field) for field in fields[3:])
        except ValueError:
            raise LogError(f"line {number}: bad number: {line.strip()}")
        reads[(stored, code)] = {"fire_ns": fire_ns, "bl": bl, "blb": blb, "q": q, "qb": qb}
    missing = [key for key in ((s, c) for s in STORED for c in CODES) if key not in reads]
    if missing:
        raise LogError(f"{len(missing)} reads missing, first stored {missing[0][0]} code {missing[0][1]}")
    return reads


def split_mv(stored, read):
    # reading a 1 pulls blb down, reading a 0 pulls bl down
    difference = read["bl"] - read["blb"] if stored else read["blb"] - read["bl"]
    return 1000 * difference


def read_correct(stored, read, vdd):
    high = read["q"] > vdd / 2
    low = read["qb"] < vdd / 2
    if stored:
        return high and low
    return not high and not low


def figures(reads, vdd):
    results = {}
    worst = {}
    for code in CODES:
        passed = 1
        splits = []
        for stored in STORED:
            read = reads[(stored, code)]
            if read is None:
                passed = 0
                continue
            splits.append(split_mv(stored, read))
            if not read_correct(stored, read, vdd):
                passed = 0
        if len(splits) == len(STORED):
            worst[code] = min(splits)
            results[f"split_c{code}_mv"] = worst[code]
        results[f"read_c{code}"] = passed

    first = None
    for code in reversed(CODES):
        if not results[f"read_c{code}"]:
            break
        first = code
    if first is not None:
        results["first_pass_code"] = first

    steps = [worst[code] - worst[code - 1] for code in CODES if code in worst and code - 1 in worst]
    if len(steps) == len(CODES) - 1:
        results["code_step_min_mv"] = min(steps)
        results["code_step_max_mv"] = max(steps)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", nargs="?", help="ngspice log (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    options = parser.parse_args(argv)

    log = options.log
    if log is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("se_codes_post: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    vdd = options.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            print("se_codes_post: no supply given and SIGNOFF_VDD is not a number", file=sys.stderr)
            return 1
    if not 0.5 < vdd < 3.0:
        print(f"se_codes_post: supply {vdd} V is out of range", file=sys.stderr)
        return 1

    try:
        with open(log) as handle:
            reads = parse(handle)
    except (OSError, LogError) as error:
        print(f"se_codes_post: {log}: {error}", file=sys.stderr)
        return 1

    results = figures(reads, vdd)
    for code in CODES:
        if reads[(0, code)] is None or reads[(1, code)] is None:
            print(f"se_codes_post: se never rose at code {code}", file=sys.stderr)
    if "first_pass_code" not in results:
        print("se_codes_post: code 15 does not read both values", file=sys.stderr)
    for name, value in results.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
