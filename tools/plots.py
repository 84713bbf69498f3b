#!/usr/bin/env python3
"""Datasheet plots: latch split and read failure per delay code from se_codes and model runs,
and the read energy shares at tt."""
import argparse
import datetime
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import se_codes_post  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
COLOURS = dict(zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:green", "tab:orange")))
CODES = tuple(se_codes_post.CODES)
SPLIT_LIMIT_MV = 60
FAIL_LIMIT_PPM = 1
FAIL_FLOOR_PPM = 1e-12
MODEL_HEADER = ["code", "iso_ps", "se_ps", "model_mv", "transistor_mv", "fail_ppm"]
MODEL_MARKS = ("first", "chosen")
WIDTH_IN = 7
DPI = 100

# read energy shares at tt (pJ), measured and budget, typed from the README's Energy table. The
# total and vdd_io come from the macro bench (drawn column), the column's shares from the
# column_energy bench (schematic column) and the timing shares from se_codes at code 5 (drawn
# column), all runs of 2026-12-25.
ENERGY_SHARES = (
    ("bitlines, 16 columns", 0.23, 0.3),
    ("sense amplifiers", 1.11, 1.3),
    ("output latches and buffers", 0.58, 0.6),
    ("se_delay, iso and se lines", 1.41, 0.8),
    ("phase_gen", 1.21, 0.45),
    ("row_decoder and word line", 0.39, 0.35),
    ("clock buffer, input latches,\nrest of vdd_io", 0.6, 0.6),
)
ENERGY_TOTAL_PJ = 6.886
ENERGY_LIMIT_PJ = 6.0


class PlotError(Exception):
    pass


# inputs

def read_splits(path):
    """Latch split at sense-enable per code (mV), the smaller signed split of the two stored
    values, as se_codes_post takes it. A code with an unmeasured read is left out."""
    try:
        with open(path) as handle:
            reads = se_codes_post.parse(handle)
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    except se_codes_post.LogError as error:
        raise PlotError(f"{path}: {error}") from None

    splits = {}
    for code in CODES:
        pair = {stored: reads[(stored, code)] for stored in se_codes_post.STORED}
        if None in pair.values():
            print(f"plots: {path}: code {code} has an unmeasured read, left out", file=sys.stderr)
            continue
        splits[code] = min(se_codes_post.signed(stored, read["latch"], read["latch_b"])
                           for stored, read in pair.items())
    if not splits:
        raise PlotError(f"{path}: no code has both reads measured")
    return splits


def read_model_table(path):
    """Rows of model_table.txt by code: model_mv, transistor_mv (None when blank), fail_ppm and
    the marks (first, chosen)."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    lines = [line for line in lines if line.strip()]
    if not lines or lines[0].split() != MODEL_HEADER:
        raise PlotError(f"{path}: header is not '{' '.join(MODEL_HEADER)}'")

    rows = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        marks = []
        while fields and fields[-1] in MODEL_MARKS:
            marks.insert(0, fields.pop())
        try:
            code = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except (IndexError, ValueError):
            raise PlotError(f"{path}: line {number}: garbled row: {line.strip()}") from None
        if len(values) not in (4, 5) or not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}: line {number}: garbled row: {line.strip()}")
        if code in rows or code not in CODES:
            raise PlotError(f"{path}: line {number}: code {code} repeated or out of range")
        if len(set(marks)) != len(marks):
            raise PlotError(f"{path}: line {number}: a mark repeated: {line.strip()}")

        # a blank transistor column leaves four numbers
        transistor = values[3] if len(values) == 5 else None
        fail = values[-1]
        if not 0 <= fail <= 1e6:
            raise PlotError(f"{path}: line {number}: fail_ppm {fail} outside 0 to 1e6")
        rows[code] = {"model_mv": values[2], "transistor_mv": transistor, "fail_ppm": fail, "marks": marks}

    missing = [code for code in CODES if code not in rows]
    if missing:
        raise PlotError(f"{path}: no row for codes {missing}")
    if sum("chosen" in row["marks"] for row in rows.values()) > 1:
        raise PlotError(f"{path}: more than one chosen code")
    return rows


def find_runs(folders, bench, name):
    """The file of each corner: a folder holds it directly (the folder named after the corner)
    or as signoff lays out a run, BENCH/CORNER/NAME or spec/BENCH/CORNER/NAME."""
    found = {}
    for folder in map(pathlib.Path, folders):
        if not folder.is_dir():
            raise PlotError(f"{bench} run folder {folder} does not exist")
        if (folder / name).is_file():
            paths = [folder / name]
        else:
            paths = sorted(folder.glob(f"{bench}/*/{name}")) + sorted(folder.glob(f"spec/{bench}/*/{name}"))
        if not paths:
            raise PlotError(f"{folder}: no {name} of a {bench} run")
        for path in paths:
            corner = path.parent.name
            if corner not in CORNERS:
                raise PlotError(f"{path}: folder {corner} is not a corner ({', '.join(CORNERS)})")
            if corner in found:
                raise PlotError(f"{bench} at {corner} given twice: {found[corner]} and {path}")
            found[corner] = path
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"no {bench} run at {', '.join(missing)}")
    return found


def run_dates(paths):
    dates = sorted({datetime.date.fromtimestamp(path.stat().st_mtime).isoformat() for path in paths})
    return " and ".join(dates)


# figures

def finish(figure, path, description, footnote):
    figure.text(0.01, 0.01, footnote, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Description": description})
    plt.close(figure)
    print(f"plots: wrote {path}")


def code_axis(axes):
    axes.set_xlabel("delay code")
    axes.set_xticks(CODES)
    axes.set_xlim(-0.5, 15.5)
    axes.grid(color="0.9")


def plot_splits(transistors, models, path, description, footnote):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 4.6))
    for corner in CORNERS:
        model = models[corner]
        axes.plot(CODES, [model[code]["model_mv"] for code in CODES], color=COLOURS[corner], linewidth=1.2,
                  label=corner)
        measured = transistors[corner]
        axes.plot(list(measured), list(measured.values()), linestyle="none", marker="o", markersize=4.5,
                  markerfacecolor="none", color=COLOURS[corner])
    axes.plot([], [], color="0.3", linewidth=1.2, label="model")
    axes.plot([], [], color="0.3", linestyle="none", marker="o", markersize=4.5, markerfacecolor="none",
              label="transistors")
    axes.axhline(SPLIT_LIMIT_MV, color="grey", linestyle="--", linewidth=1, label=f"{SPLIT_LIMIT_MV} mV limit")

    code_axis(axes)
    axes.set_ylabel("latch split at sense-enable (mV)")
    axes.legend(fontsize=8, loc="upper left")
    finish(figure, path, description, footnote)


def plot_failures(models, path, description, footnote):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 4.6))
    for index, corner in enumerate(CORNERS):
        rows = models[corner]
        failures = [max(rows[code]["fail_ppm"], FAIL_FLOOR_PPM) for code in CODES]
        axes.plot(CODES, failures, color=COLOURS[corner], linewidth=1.2, marker=".", label=corner)

        # corners often choose the same code at the floor, so each corner's marker has its own size
        chosen = [code for code in CODES if "chosen" in rows[code]["marks"]]
        for code in chosen:
            axes.plot(code, failures[code], linestyle="none", marker="D", markersize=6 + 3 * index,
                      markerfacecolor="none", markeredgewidth=1.3, color=COLOURS[corner])
    axes.plot([], [], linestyle="none", marker="D", markerfacecolor="none", color="0.3", label="chosen code")
    axes.axhline(FAIL_LIMIT_PPM, color="grey", linestyle="--", linewidth=1,
                 label=f"{FAIL_LIMIT_PPM} ppm stretch limit")

    axes.set_yscale("log")
    axes.set_ylim(FAIL_FLOOR_PPM / 10, 1e7)
    code_axis(axes)
    axes.set_ylabel("read failure of one bit, model (ppm)\nvalues under 1e-12 drawn at 1e-12")
    axes.legend(fontsize=8, loc="center right")
    finish(figure, path, description, footnote)


def plot_energy(path, description, footnote):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 4.4))
    names = [share[0] for share in ENERGY_SHARES]
    positions = range(len(names))
    height = 0.38
    measured = axes.barh([p - height / 2 for p in positions], [share[1] for share in ENERGY_SHARES], height,
                         color="tab:blue", label="measured")
    budget = axes.barh([p + height / 2 for p in positions], [share[2] for share in ENERGY_SHARES], height,
                       color="0.75", label="plan budget")
    axes.bar_label(measured, fmt="%g", padding=2, fontsize=8)
    axes.bar_label(budget, fmt="%g", padding=2, fontsize=8, color="0.35")

    shares = sum(share[1] for share in ENERGY_SHARES)
    axes.text(0.98, 0.04, f"total measured {ENERGY_TOTAL_PJ:.3f} pJ, limit {ENERGY_LIMIT_PJ:g} pJ\n"
              f"the shares add to {shares:.2f} pJ", transform=axes.transAxes, ha="right", va="bottom",
              fontsize=8)
    axes.set_yticks(list(positions), names, fontsize=8)
    axes.invert_yaxis()
    axes.set_xlabel("read energy at tt (pJ per 16-bit read)")
    axes.set_xlim(0, 1.75)
    axes.grid(axis="x", color="0.9")
    axes.set_axisbelow(True)
    axes.legend(fontsize=8, loc="upper right")
    finish(figure, path, description, footnote)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--se-codes", nargs="+", required=True, metavar="FOLDER",
                        help="se_codes run folders, together holding the five corners")
    parser.add_argument("--model", nargs="+", required=True, metavar="FOLDER",
                        help="model run folders, together holding the five corners")
    parser.add_argument("--out", default="doc", help="folder for the PNGs (default doc)")
    options = parser.parse_args(argv)

    out = pathlib.Path(options.out)
    try:
        if not out.is_dir():
            raise PlotError(f"output folder {out} does not exist")
        logs = find_runs(options.se_codes, "se_codes", "run.log")
        tables = find_runs(options.model, "model", "model_table.txt")

        transistors = {}
        models = {}
        for corner in CORNERS:
            transistors[corner] = read_splits(logs[corner])
            print(f"plots: {corner} transistors from {logs[corner]}")
            models[corner] = read_model_table(tables[corner])
            print(f"plots: {corner} model from {tables[corner]}")
            if not any("chosen" in row["marks"] for row in models[corner].values()):
                print(f"plots: {tables[corner]}: no chosen code, none marked at {corner}", file=sys.stderr)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    corners = ", ".join(CORNERS)
    se_dates = run_dates(logs.values())
    model_dates = run_dates(tables.values())
    se_runs = f"the se_codes runs (signoff sim signoff/yerlatch.toml se_codes --corner C, far column, drawn " \
              f"column) at {corners}, run.log of {se_dates}"
    model_runs = f"the model runs (signoff sim signoff/yerlatch.toml model --corner C) at {corners}, " \
                 f"model_table.txt of {model_dates}"

    plot_splits(transistors, models, out / "split_per_code.png",
                f"Generated by tools/plots.py from {se_runs}, and {model_runs}.",
                f"transistors: se_codes bench, far column, drawn column, {se_dates}; "
                f"lines: model bench, {model_dates}")
    plot_failures(models, out / "failure_per_code.png",
                  f"Generated by tools/plots.py from {model_runs}.",
                  f"model bench at {corners}, {model_dates}")
    plot_energy(out / "energy_shares.png",
                "Generated by tools/plots.py from figures typed in from the macro bench at tt (drawn column), "
                "the column_energy bench at tt (schematic column) and the se_codes bench at tt, code 5 "
                "(drawn column), runs of 2026-12-25.",
                "macro, column_energy and se_codes benches at tt, 2026-12-25")
    return 0


if __name__ == "__main__":
    sys.exit(main())
