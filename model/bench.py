"""Model bench: block simulations at one corner, the error model, and the far column on
transistors to compare with it."""
import csv
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import yerlatch_model as model  # noqa: E402
from macro_post import crossings  # noqa: E402

ROOT = pathlib.Path.cwd()
HERE = pathlib.Path(__file__).resolve().parent
AGREEMENT_FLOOR_MV = 30
TIMING_CODES = tuple(range(16))


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def column_names(netlist):
    """Probe names inside the far column: the extracted column is flat, with the schematic's
    hierarchy folded into its net names."""
    text = pathlib.Path(netlist).read_text()
    body = re.search(r"^\.subckt column .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError(f"no column in {netlist}")
    flat = "xsense_latch" in body.group(0)
    separator = "_" if flat else "."
    return {"latch": f"xcol.xsense{separator}latch", "latch_b": f"xcol.xsense{separator}latch_b",
            "cell": lambda word, node: f"xcol.xcell{word}{separator}{node}"}


def expand(path, names):
    """A deck with the project's bench includes inlined and its own copies of cells dropped,
    since the netlist from signoff holds them."""
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        include = re.match(r"\.include \$ROOT/(\S+)", line)
        if include and include.group(1).startswith("cells/"):
            continue
        if include:
            lines += expand(ROOT / include.group(1), names)[1:]
            continue
        line = re.sub(r"xcol\.xcell(\d+)\.(qb|q)\b", lambda m: names["cell"](m.group(1), m.group(2)), line)
        lines.append(line)
    return lines


def run_deck(name, env, names, replace=None):
    lines = expand(HERE / f"{name}.sp", names)
    text = "\n".join([lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
                     + lines[1:]) + "\n"
    for key, value in (replace or {}).items():
        text = text.replace(key, value)
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error|error:|simulation\(s\) aborted", output, re.M | re.I):
        raise BenchError(f"ngspice failed on {deck}, see {log}")
    return output


def columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise BenchError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    return [data[:, 2 * i + 1] for i in range(count)], data[:, 0]


def sweep_axis(values, shape, axis, name):
    """The swept values along one axis of a nested sweep, which must repeat on every other axis
    and rise."""
    grid = values.reshape(shape)
    index = [0] * len(shape)
    index[axis] = slice(None)
    line = grid[tuple(index)]
    if not np.allclose(grid, np.expand_dims(line, [i for i in range(len(shape)) if i != axis]), atol=1e-9) \
            or np.any(np.diff(line) <= 0):
        raise BenchError(f"{name}: not a regular sweep")
    return line


def cell_table(folder):
    (wordline, current), bitline = columns(folder / "cell_current", 2)
    points = int(round(math.sqrt(len(current))))
    if points < 2 or points * points != len(current):
        raise BenchError(f"cell_current: {len(current)} points is not a square sweep")

    # outer sweep is the word line, inner the bitline
    shape = (points, points)
    return model.Grid2(sweep_axis(wordline, shape, 0, "cell_current"), sweep_axis(bitline, shape, 1, "cell_current"),
                       current.reshape(shape))


def iso_table(folder):
    (latch, gate, current), bitline = columns(folder / "iso_current", 3)
    levels = len(np.unique(np.round(latch, 6)))
    points = int(round(math.sqrt(len(current) / levels)))
    if points < 2 or levels < 2 or points * points * levels != len(current):
        raise BenchError(f"iso_current: {len(current)} points for {levels} latch levels")

    # latch level outermost, then the gate, then the bitline
    shape = (levels, points, points)
    return model.Grid3(sweep_axis(latch, shape, 0, "iso_current"), sweep_axis(gate, shape, 1, "iso_current"),
                       sweep_axis(bitline, shape, 2, "iso_current"), current.reshape(shape))


def crossing(time, values, level, after, rising=True):
    found = crossings(time, values, level, 1 if rising else -1)
    found = found[found > after]
    if not len(found):
        raise BenchError(f"no crossing of {level:.3f} V after {after:.3e} s")
    return found[0]


class Curve:
    """C(V) from a constant-current discharge, held flat beyond its ends."""

    def __init__(self, levels, values):
        self.levels = np.asarray(levels)[::-1]
        self.values = np.asarray(values)[::-1]
        self.top = self.levels[-1]

    def __call__(self, voltage):
        return np.interp(voltage, self.levels, self.values)


def discharge_curves(folder, channel, sink=10e-6, start=0.52e-9):
    curves = []
    for node in ("bitline", "latch"):
        (voltage,), time = columns(folder / f"discharge_{node}", 1)
        after = time >= start
        levels, values = model.capacitance_curve(time[after], voltage[after], sink)
        curves.append(Curve(levels, values + channel / 2))
    return curves


def timing(folder, vdd):
    runs = {}
    for code in TIMING_CODES:
        (clock, wordline, iso, se), time = columns(folder / f"timing_{code}", 4)
        edge = crossing(time, clock, vdd / 2, 6e-9)
        runs[code] = {"time": time, "wordline": wordline, "iso": iso, "edge": edge,
                      "iso_start": crossing(time, iso, vdd / 10, edge + 0.1e-9),
                      "se": crossing(time, se, vdd / 10, edge)}
    return runs


def model_splits(runs, cell, iso, c_bl, c_latch, c_channel, start_levels, coupling, step=0.5e-12):
    first, last = runs[0], runs[15]
    start = first["edge"]
    iso_starts = model.sense_delays({code: runs[code]["iso_start"] for code in runs})
    se_times = model.sense_delays({code: runs[code]["se"] for code in runs})
    time = np.arange(start, se_times.max() + 20e-12, step)
    wordline = np.interp(time, last["time"], last["wordline"])

    # each code's iso edge is code 0's edge moved later; before it the line is low, as code 15's
    low = np.interp(time, last["time"], last["iso"])
    isolation = []
    for shift in iso_starts - first["iso_start"]:
        moved = np.interp(time - shift, first["time"], first["iso"])
        isolation.append(np.where(time - shift >= first["iso_start"] - 30e-12, moved, low))
    splits = model.read_split(time, wordline, np.array(isolation), se_times, cell, iso, c_bl, c_latch,
                              start_levels["bitline"], start_levels["latch"], c_channel,
                              coupling["bitline"], coupling["latch"])
    return splits, iso_starts - start, se_times - start


def far_reads(env, names, codes):
    output = run_deck("far_read", env, names, {"CODES": " ".join(str(c) for c in sorted(codes, reverse=True)),
                                               "FLOOR": f"{AGREEMENT_FLOOR_MV}e-3",
                                               "LATCH_B": names["latch_b"], "LATCH": names["latch"]})
    return parse_far_reads(output, codes)


def parse_far_reads(output, codes):
    """Latch split at sense-enable of each code, from the far_read lines of the deck's log.

    The deck reads from the highest code down and stops after the first split under the agreement
    floor, so every code from the highest to that one must be there."""
    reads = {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] != ["far_read"]:
            continue
        if len(fields) != 9:
            raise BenchError(f"far_read: garbled line {line!r}")
        try:
            code = int(fields[1])
            edge, iso_start, fire, latch, latch_b = (float(v) for v in fields[2:7])
        except ValueError:
            raise BenchError(f"far_read: garbled line {line!r}") from None
        if min(edge, iso_start, fire) <= 0:
            raise BenchError(f"far_read: an edge was not found at code {code}")
        reads[code] = abs(latch - latch_b)
    missing = []
    for code in sorted(codes, reverse=True):
        if code not in reads:
            missing.append(code)
        elif reads[code] * 1e3 < AGREEMENT_FLOOR_MV:
            break
    if missing:
        raise BenchError(f"far_read: no read at codes {missing}")
    return reads


def offsets(corner, path=HERE / "sa_offset.csv"):
    with open(path) as table:
        for row in csv.DictReader(line for line in table if not line.startswith("#")):
            if row["corner"] == corner:
                return float(row["mean_mv"]) * 1e-3, float(row["sigma_mv"]) * 1e-3
    raise BenchError(f"{path} has no corner {corner}")


def agreement(predicted, measured):
    """Largest error of the model over the codes whose transistor split is 30 mV or more."""
    errors = [abs(predicted[code] - split) / split * 100 for code, split in measured.items()
              if split * 1e3 >= AGREEMENT_FLOOR_MV]
    if not errors:
        raise BenchError("no transistor read reached 30 mV")
    return max(errors)


def main():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    names = column_names(env["SIGNOFF_NETLIST"])

    # block simulations
    run_deck("cell_current", env, names)
    run_deck("iso_current", env, names)
    caps = run_deck("capacitance", env, names, {"BITLINE_B": "xcol.blb", "BITLINE": "xcol.bl",
                                                 "LATCH_B": names["latch_b"], "LATCH": names["latch"]})
    run_deck("timing", env, names)
    keys = ("c_bl_ff", "c_latch_ff", "c_open_ff", "bl_start", "latch_start", "k_bitline", "k_latch")
    found = dict(re.findall(r"^(\w+) (\S+)$", caps, re.M))
    if not set(keys) <= set(found):
        raise BenchError("capacitance: a figure is missing")
    c_bl, c_latch, c_open = (float(found[key]) * 1e-15 for key in keys[:3])
    start = {"bitline": float(found["bl_start"]), "latch": float(found["latch_start"])}
    coupling = {"bitline": float(found["k_bitline"]), "latch": float(found["k_latch"])}

    # the open isolation device's channel, half on each of its sides, over C(V) of each node
    channel = c_open - c_bl - c_latch
    c_bl_curve, c_latch_curve = discharge_curves(folder, channel)
    noise = run_deck("latch_noise", env, names, {"BITLINE_CAP": f"{c_bl:.4g}"})
    found = re.findall(r"^latch_noise_uv (\S+)", noise, re.M)
    if len(found) != 1:
        raise BenchError("latch_noise: no figure")
    noise_rms = float(found[0]) * 1e-6

    # model
    cell = cell_table(folder)
    iso = iso_table(folder)
    runs = timing(folder, vdd)
    splits, iso_delays, se_delays = model_splits(runs, cell, iso, c_bl_curve, c_latch_curve, channel, start, coupling)
    offset_mean, offset_sigma = offsets(env["SIGNOFF_CORNER"])
    failures = [model.failure_probability(split, offset_mean, offset_sigma, noise_rms) for split in splits]
    first, chosen = model.calibration_code(splits, offset_mean)

    # transistors
    # codes that the model leaves under 3 mV are not read, as long as the lowest code read is
    # still under 30 mV on transistors, so no code that the row covers is skipped
    compared = [code for code, split in enumerate(splits) if split >= 3e-3 or code == model.LAST_CODE]
    compared = list(range(max(compared[0] - 1, 0), model.LAST_CODE + 1))
    measured = far_reads(env, names, compared)
    lowest = min(measured)
    if lowest > 0 and measured[lowest] * 1e3 >= AGREEMENT_FLOOR_MV:
        raise BenchError(f"code {lowest}, the lowest read, already has 30 mV on transistors")

    rows = ["code  iso_ps  se_ps  model_mv  transistor_mv  fail_ppm"]
    for code, split in enumerate(splits):
        transistor = f"{measured[code] * 1e3:13.1f}" if code in measured else " " * 13
        mark = "  first" if code == first else ""
        mark += "  chosen" if code == chosen else ""
        rows.append(f"{code:4d} {iso_delays[code] * 1e12:7.1f} {se_delays[code] * 1e12:6.1f} {split * 1e3:9.1f}"
                    f" {transistor} {failures[code] * 1e6:9.3g}{mark}")
    (folder / "model_table.txt").write_text("\n".join(rows) + "\n")
    print("\n".join(rows))

    print(f"c_bitline_ff = {c_bl * 1e15:.2f}")
    print(f"c_latch_ff = {c_latch * 1e15:.2f}")
    print(f"c_bitline_low_ff = {c_bl_curve(0.5 * c_bl_curve.top) * 1e15:.2f}")
    print(f"c_channel_ff = {channel * 1e15:.2f}")
    print(f"bitline_coupling = {coupling['bitline']:.4f}")
    print(f"latch_coupling = {coupling['latch']:.4f}")
    print(f"bitline_start_v = {start['bitline']:.3f}")
    print(f"latch_start_v = {start['latch']:.3f}")
    print(f"latch_noise_uv = {noise_rms * 1e6:.1f}")
    print(f"unit_delay_ps = {(se_delays[15] - se_delays[0]) / 15 * 1e12:.2f}")
    print(f"split_error_pct = {agreement(splits, measured):.2f}")
    if chosen is None:
        print("no code beats the mean offset; bit_fail_ppm is taken at code 15")
        first, chosen = 16, 15
    print(f"first_code = {first}")
    print(f"model_code = {chosen}")
    print(f"bit_fail_ppm = {failures[chosen] * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
