import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import tables  # noqa: E402

LIBERTY = """library (nokit) {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("delay_swapped") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("nokit_inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                cell_fall ("delay_2x2") {
                    index_1("0.0, 1.0");
                    index_2("0.0, 0.1");
                    values("0.0, 0.1", \\
                           "1.0, 1.1");
                }
                cell_rise ("delay_swapped") {
                    index_1("0.0, 0.1");
                    index_2("0.0, 1.0");
                    values("0.0, 2.0", \\
                           "0.2, 2.2");
                }
                related_pin : "A";
                timing_type : "combinational";
            }
        }
    }
}
"""


# bilinear interpolation

def test_bilinear_known_answer():
    # f = x + y over a 2x2 table with unequal axes, so a swap of axes shows
    values = [[0.0, 10.0], [100.0, 110.0]]
    assert tables.bilinear([0, 1], [0, 10], values, 0.25, 8.0) == pytest.approx(33.0)
    assert tables.bilinear([0, 1], [0, 10], values, 1.0, 10.0) == pytest.approx(110.0)
    assert tables.bilinear([0, 1], [0, 10], values, 0.0, 0.0) == pytest.approx(0.0)


def test_bilinear_cross_term():
    values = [[0.0, 0.0], [0.0, 4.0]]
    assert tables.bilinear([0, 2], [0, 2], values, 1.0, 1.0) == pytest.approx(1.0)


def test_bilinear_refuses_outside_and_bad_shapes():
    values = [[0.0, 1.0], [2.0, 3.0]]
    with pytest.raises(ValueError):
        tables.bilinear([0, 1], [0, 1], values, 1.5, 0.5)
    with pytest.raises(ValueError):
        tables.bilinear([0, 1, 2], [0, 1], values, 0.5, 0.5)
    with pytest.raises(ValueError):
        tables.bilinear([1, 0], [0, 1], values, 0.5, 0.5)


# liberty

def test_liberty_arc_and_template_order():
    arc = tables.liberty_arc(LIBERTY, "nokit_inv", "Y", "A")
    fall = tables.bilinear(*arc["cell_fall"], 0.5, 0.05)
    rise = tables.bilinear(*arc["cell_rise"], 0.5, 0.05)
    assert fall == pytest.approx(0.55)
    # the rise table is stored load first, so it must come back transposed
    assert rise == pytest.approx(1.0 + 0.1)
    tables.check_units(LIBERTY)


def test_liberty_missing_cell_or_arc():
    with pytest.raises(ValueError):
        tables.liberty_arc(LIBERTY, "nokit_nand", "Y", "A")
    with pytest.raises(ValueError):
        tables.liberty_arc(LIBERTY, "nokit_inv", "Y", "B")


@pytest.mark.parametrize("damage", [
    ('values("0.0, 0.1", \\\n                           "1.0, 1.1");', 'values("0.0, 0.1");'),
    ('values("0.0, 0.1",', 'values("0.0, zero",'),
    ('                }\n                cell_rise', '                cell_rise'),
    ('related_pin : "A";', 'related_pin "A";'),
])
def test_liberty_garbled_fragment_raises(damage):
    broken = LIBERTY.replace(*damage)
    assert broken != LIBERTY
    with pytest.raises(ValueError):
        tables.liberty_arc(broken, "nokit_inv", "Y", "A")


def test_liberty_units_checked():
    with pytest.raises(ValueError):
        tables.check_units(LIBERTY.replace('"1ns"', '"1ps"'))
    with pytest.raises(ValueError):
        tables.check_units(LIBERTY.replace('"pf"', '"ff"'))


# waveform measurements

def test_crossing_and_delay_edges():
    t = np.linspace(0, 10e-9, 1001)
    rising = np.clip((t - 1e-9) / 1e-9, 0, 1) * 1.8
    falling = 1.8 - np.clip((t - 1.3e-9) / 1e-9, 0, 1) * 1.8
    assert tables.crossing(t, rising, 0.9, "rise") == pytest.approx(1.5e-9)
    assert tables.crossing(t, falling, 0.9, "fall") == pytest.approx(1.8e-9)
    assert tables.delay(t, rising, falling, 0.9, "rise", "fall") == pytest.approx(0.3e-9)
    with pytest.raises(tables.MeasureError):
        tables.crossing(t, rising, 0.9, "fall")
    with pytest.raises(tables.MeasureError):
        tables.crossing(t, rising, 0.9, "rise", after=2e-9)


def test_crossing_window_picks_the_right_edge():
    t = np.linspace(0, 10e-9, 10001)
    pulse = np.where((t > 2e-9) & (t < 6e-9), 1.0, 0.0)
    assert tables.crossing(t, pulse, 0.5, "fall", after=1e-9) == pytest.approx(6e-9, abs=2e-12)
    with pytest.raises(tables.MeasureError):
        tables.crossing(t, pulse, 0.5, "fall", after=1e-9, before=5e-9)


def test_measure_gate_rise_and_fall_not_swapped():
    t = np.linspace(0, 11e-9, 11001)
    source = np.where((t > 1e-9) & (t < 6e-9), 1.8, 0.0)
    vectors = ["v(in_a)"] + [f"v(out{index})" for index in range(len(tables.LOADS_FF))]
    data = {"scale": t, "v(in_a)": source}
    # output falls 30 ps after the rising input and rises 70 ps after the falling one
    output = np.where((t > 1.03e-9) & (t < 6.07e-9), 0.0, 1.8)
    for name in vectors[1:]:
        data[name] = output
    measures = [("A", "rise", "fall", 0.5, 5.5), ("A", "fall", "rise", 5.5, 11.0)]
    figures = tables.measure_gate(data, vectors, measures, 1.8)
    assert figures[0]["tpd_fall_ps"] == pytest.approx(30, abs=2)
    assert figures[0]["tpd_rise_ps"] == pytest.approx(70, abs=2)


def test_gm_over_id_of_exponential():
    vgs = np.linspace(0.0, 0.4, 81)
    slope = 1.0 / (1.5 * 0.02585)
    current = 1e-9 * np.exp(slope * vgs)
    assert np.allclose(tables.gm_over_id(vgs, current), slope, rtol=1e-3)
    assert tables.constant_current_vt(vgs, current, 1e-9 * math.exp(slope * 0.3)) == pytest.approx(0.3, abs=1e-4)


def test_gm_over_id_refuses_bad_sweeps():
    vgs = np.linspace(0, 1, 11)
    with pytest.raises(tables.MeasureError):
        tables.gm_over_id(vgs, -np.ones(11))
    with pytest.raises(tables.MeasureError):
        tables.gm_over_id(vgs[::-1], np.ones(11))
    with pytest.raises(tables.MeasureError):
        tables.constant_current_vt(vgs, np.full(11, 1e-9), 1e-6)


def test_bitline_slope_known_ramp():
    t = np.linspace(0, 200e-12, 2001)
    bitline = 1.8 - 3.0e9 * t
    assert tables.bitline_slope(t, bitline, 1.8) == pytest.approx(3.0e9, rel=1e-6)
    with pytest.raises(tables.MeasureError):
        tables.bitline_slope(t, np.full_like(t, 1.8), 1.8)


def test_read_wrdata_good_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n0 1\n1 2\n2 3\n")
    data = tables.read_wrdata(good, ["v(a)"])
    assert list(data["v(a)"]) == [1, 2, 3]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n0 1\n1 nan\n2 3\n")
    with pytest.raises(tables.MeasureError):
        tables.read_wrdata(garbled, ["v(a)"])
    short = tmp_path / "short.txt"
    short.write_text(" time v(a)\n0 1\n1\n2 3\n")
    with pytest.raises(tables.MeasureError):
        tables.read_wrdata(short, ["v(a)"])
    with pytest.raises(tables.MeasureError):
        tables.read_wrdata(tmp_path / "missing.txt", ["v(a)"])
    with pytest.raises(tables.MeasureError):
        tables.read_wrdata(good, ["v(a)", "v(b)"])


def test_corners_from_limits(tmp_path):
    corners = tables.load_corners()
    names = [corner["name"] for corner in corners]
    assert names == ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
    assert corners[1]["res"] == "high" and corners[1]["vdd"] == 1.6 and corners[1]["temp"] == -40
    broken = tmp_path / "limits.toml"
    broken.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n')
    with pytest.raises(ValueError):
        tables.load_corners(broken)


def test_generated_tables_carry_the_stamp():
    for path in sorted(tables.OUTPUT.glob("*.csv")):
        assert path.read_text().split("\n", 1)[0] == tables.STAMP


# dout latch bench measures, on the real latch and on broken copies

LATCH = tables.ROOT / "cells" / "dout_latch.spice"
LATCH_BENCH = tables.ROOT / "benches" / "dout_latch.sp"


def latch_figures(folder, changes=()):
    cell = LATCH.read_text()
    for old, new in changes:
        assert old in cell
        cell = cell.replace(old, new)
    folder.mkdir()
    (folder / "cells.spice").write_text(cell)
    deck = LATCH_BENCH.read_text().split("\n", 1)[1].replace(".end\n", "")
    body = f".include {tables.kit.standard_cells()}\n.include cells.spice\n{deck}"
    corner = tables.load_corners()[0]
    tables.simulate(folder, "dout latch bench check", corner, body, outputs=())
    figures = {}
    for line in (folder / "run.log").read_text().splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("latch_delay_ns", "latch_errors"):
            figures[parts[0].strip()] = float(parts[1])
    return figures


def assert_caught(folder, changes):
    # a measure that finds no edge voids the run, which fails it as well
    try:
        figures = latch_figures(folder, changes)
    except tables.MeasureError:
        return
    assert figures["latch_errors"] > 0


def test_latch_bench_measures(tmp_path):
    good = latch_figures(tmp_path / "good")
    assert good["latch_errors"] == 0
    assert 0.05 < good["latch_delay_ns"] < 0.5

    assert_caught(tmp_path / "swapped", [("dout_latch q qb dout", "dout_latch qb q dout")])
    assert_caught(tmp_path / "open", [("xnset one zero", "xnset one vdd"),
                                      ("xpsetfb one zero", "xpsetfb one vdd"),
                                      ("xnreset zero one", "xnreset zero vdd"),
                                      ("xpresetfb zero one", "xpresetfb zero vdd")])

    # a slow side in either direction must become the worst delay
    slow = "sky130_fd_pr__pfet_01v8 w=0.42 l=0.6"
    slow_set = latch_figures(tmp_path / "slow_set", [
        ("xpset one qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15", f"xpset one qb vdd vdd {slow}")])
    slow_reset = latch_figures(tmp_path / "slow_reset", [
        ("xpreset zero q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15", f"xpreset zero q vdd vdd {slow}")])
    for figures in (slow_set, slow_reset):
        assert figures["latch_errors"] == 0
        assert figures["latch_delay_ns"] > good["latch_delay_ns"] + 0.15


def test_latch_bench_missing_cell_fails(tmp_path):
    with pytest.raises(tables.MeasureError):
        latch_figures(tmp_path / "empty", [(LATCH.read_text(), "* nothing\n")])
