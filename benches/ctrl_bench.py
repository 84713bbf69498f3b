#!/usr/bin/env python3
"""Controller bench and reset test in Icarus, printed as signoff figures.

    python3 benches/ctrl_bench.py            checks and failures of tb/ctrl_bench.sv
    python3 benches/ctrl_bench.py --reset    unknown_outputs of tb/ctrl_reset.sv

The image and the simulator's log go to --out, else $SIGNOFF_DIR, else a temporary folder.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["rtl/yerlatch_ctrl.sv", "tb/core_model.sv"]
TIMEOUT_S = 300

BENCH_SUMMARY = re.compile(r"checks = (\d+) failures = (\d+)")
RESET_SUMMARY = re.compile(r"samples = (\d+) unknown_outputs = (\d+)")


class SummaryError(Exception):
    pass


def summary_line(text, pattern):
    """The one summary line of a log, matched whole."""
    start = pattern.pattern.split()[0]
    lines = [line.strip() for line in text.splitlines() if line.startswith(start)]
    if not lines:
        raise SummaryError("no summary line")
    if len(lines) > 1:
        raise SummaryError(f"{len(lines)} summary lines")
    found = pattern.fullmatch(lines[0])
    if not found:
        raise SummaryError(f"garbled summary: {lines[0]}")
    return tuple(int(value) for value in found.groups())


def bench_figures(text):
    """(checks, failures) of a controller bench log; every failure has its own FAIL line."""
    checks, failures = summary_line(text, BENCH_SUMMARY)
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if checks == 0:
        raise SummaryError("no checks ran")
    if failures > checks:
        raise SummaryError(f"{failures} failures in {checks} checks")
    if listed != failures:
        raise SummaryError(f"summary gives {failures} failures, the log lists {listed}")
    return checks, failures


def reset_figures(text):
    """(samples, unknown_outputs) of a reset test log; every unknown output has its own line."""
    samples, unknown = summary_line(text, RESET_SUMMARY)
    listed = sum(1 for line in text.splitlines() if line.startswith("unknown output "))
    if samples == 0:
        raise SummaryError("no samples taken")
    if listed != unknown:
        raise SummaryError(f"summary gives {unknown} unknown outputs, the log lists {listed}")
    return samples, unknown


def simulate(root, top, folder):
    """Compile and run one bench; its log, or an exception when either step fails."""
    image = folder / f"{top}.vvp"
    sources = [str(root / source) for source in SOURCES + [f"tb/{top}.sv"]]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(root / "tb"), "-o", str(image), *sources],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RuntimeError(f"vvp exited with {ran.returncode}:\n{ran.stdout[-2000:]}{ran.stderr}")
    return ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--reset", action="store_true", help="run the reset test")
    parser.add_argument("--root", type=pathlib.Path, default=ROOT, help="project root holding rtl/ and tb/")
    parser.add_argument("--out", type=pathlib.Path, help="folder for the image and log")
    args = parser.parse_args(argv)
    top = "ctrl_reset" if args.reset else "ctrl_bench"

    if args.out:
        folder = args.out
        folder.mkdir(parents=True, exist_ok=True)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = pathlib.Path(tempfile.mkdtemp(prefix=f"{top}_"))

    try:
        text = simulate(args.root.resolve(), top, folder)
        if args.reset:
            samples, unknown = reset_figures(text)
        else:
            checks, failures = bench_figures(text)
    except (RuntimeError, SummaryError, subprocess.TimeoutExpired) as error:
        print(f"{top}: {error}", file=sys.stderr)
        return 1

    # the log's own lines go to stderr, so that only the figures read as figures
    for line in text.splitlines():
        if line.startswith(("FAIL ", "unknown output ")):
            print(line, file=sys.stderr)
    if args.reset:
        print(f"unknown_outputs = {unknown}")
    else:
        print(f"checks = {checks}")
        print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
