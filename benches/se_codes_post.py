#!/usr/bin/env python3
"""Latch split, read result and timing per sense-enable delay code.

Reads the se_read lines that benches/se_codes.sp writes to its log, one per read of
word 15 of the far column:

    se_read STORED CODE LATCH LATCH_B BL BLB DOUT_FIRST DOUT_LAST ISO_EDGE_PS ISO_AT_SE
            LEAD_PS WL_AFTER_ISO_PS DELAY_FJ PHASE_FJ DECODER_FJ
    se_read STORED CODE none REASON...

LATCH and LATCH_B are the sense amplifier's latch nodes where its se input rises through
10 % of vdd, BL and BLB the bitlines where its iso input starts to rise (10 %), DOUT_FIRST
and DOUT_LAST the data output after the read of word 0 and after the read of word 15.
ISO_EDGE_PS is the 10-90 % rise of iso at the far column, ISO_AT_SE the level of iso
there, as a fraction of vdd, where se rises through 10 %. LEAD_PS is the far word line's
50 % rise less the replica row's, WL_AFTER_ISO_PS the far word line's 50 % fall less iso's
90 % rise. The last three fields are the charge drawn from the supplies of se_delay,
phase_gen and row_decoder over the read cycle of word 0, times vdd, in fJ.
"""

import argparse
import math
import os
import sys

CODES = range(16)
STORED = (0, 1)
FIELDS = ("latch", "latch_b", "bl", "blb", "dout_first", "dout_last", "iso_edge_ps",
          "iso_at_se", "lead_ps", "wl_after_iso_ps", "delay_fj", "phase_fj", "decoder_fj")
GUARD = 2
# word-line timing, nan in a read whose far word line never reached half the supply
TRACE = ("iso_edge_ps", "lead_ps", "wl_after_iso_ps")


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
        if len(fields) > 3 and fields[3] == "none":
            reads[(stored, code)] = None
            continue
        if len(fields) != 3 + len(FIELDS):
            raise LogError(f"line {number}: expected {3 + len(FIELDS)} fields: {line.strip()}")
        try:
            values = [float(field) for field in fields[3:]]
        except ValueError:
            raise LogError(f"line {number}: bad number: {line.strip()}")
        for name, value in zip(FIELDS, values):
            if math.isfinite(value) or (math.isnan(value) and name in TRACE):
                continue
            raise LogError(f"line {number}: {name} not finite: {line.strip()}")
        reads[(stored, code)] = dict(zip(FIELDS, values))
    missing = [(s, c) for s in STORED for c in CODES if (s, c) not in reads]
    if missing:
        raise LogError(f"{len(missing)} reads missing, first stored {missing[0][0]} code {missing[0][1]}")
    return reads


def signed(stored, high, low):
    # a stored 1 keeps bl and the latch node on its side high
    difference = high - low if stored else low - high
    return 1000 * difference


def read_correct(stored, read, vdd):
    first = read["dout_first"] > vdd / 2
    last = read["dout_last"] > vdd / 2
    return first == (not stored) and last == bool(stored)


def figures(reads, vdd):
    results = {}
    worst = {}
    passed = {}
    for code in CODES:
        splits = []
        bitline = []
        passed[code] = True
        for stored in STORED:
            read = reads[(stored, code)]
            if read is None:
                passed[code] = False
                continue
            splits.append(signed(stored, read["latch"], read["latch_b"]))
            bitline.append(signed(stored, read["bl"], read["blb"]))
            if not read_correct(stored, read, vdd):
                passed[code] = False
        if len(splits) == len(STORED):
            worst[code] = min(splits)
            results[f"split_c{code}_mv"] = worst[code]
            results[f"bl_split_c{code}_mv"] = min(bitline)
    if 0 in worst:
        results["code0_split_mv"] = worst[0]

    first = None
    for code in reversed(CODES):
        if not passed[code]:
            break
        first = code
    if first is not None:
        results["first_pass_code"] = first

    onset = next((code for code in CODES if code in worst and worst[code] >= 60), None)
    if onset is not None and onset < max(CODES):
        span = range(onset + 1, max(CODES) + 1)
        if all(code in worst for code in span):
            steps = [worst[code] - worst[code - 1] for code in span]
            results["step_min_mv"] = min(steps)
            results["step_max_mv"] = max(steps)

    timed = [read for read in reads.values() if read is not None]
    if len(timed) == len(reads):
        results["iso_at_se_pct"] = 100 * min(read["iso_at_se"] for read in timed)
        traced = [read for read in timed if not math.isnan(read["lead_ps"])]
        if traced:
            results["iso_edge_ps"] = max(read["iso_edge_ps"] for read in traced)
            results["replica_lead_ps"] = min(read["lead_ps"] for read in traced)
            results["wl_after_iso_ps"] = min(read["wl_after_iso_ps"] for read in traced)

    if first is not None:
        chosen = min(first + GUARD, max(CODES))
        results["chosen_code"] = chosen
        cycle = [reads[(stored, chosen)] for stored in STORED]
        for name, key in (("energy_se_delay_pj", "delay_fj"), ("energy_phase_gen_pj", "phase_fj"),
                          ("energy_row_decoder_pj", "decoder_fj")):
            results[name] = sum(read[key] for read in cycle) / len(cycle) / 1000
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
    for (stored, code), read in sorted(reads.items()):
        if read is None:
            print(f"se_codes_post: no measurement at stored {stored} code {code}", file=sys.stderr)
    if "first_pass_code" not in results:
        print("se_codes_post: code 15 does not read both values back", file=sys.stderr)
    if "step_min_mv" not in results:
        print("se_codes_post: no code step, no split of 60 mV before code 15", file=sys.stderr)
    for name, value in results.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}" if name.endswith("_pj") else f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
