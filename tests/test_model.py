import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import yerlatch_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases"


# hand estimates of the specification

def test_poly_word_line():
    resistance = model.line_resistance(1e-3, 1e-6, 10)
    assert resistance == pytest.approx(10e3)
    assert model.lumped_delay(resistance, 1.174e-12) == pytest.approx(11.74e-9, rel=1e-3)
    assert model.distributed_delay(resistance, 1.174e-12) == pytest.approx(4.5e-9, abs=0.1e-9)


def test_average_current_read():
    current = model.mean_current(875e-6, 452e-6)
    assert current == pytest.approx(663e-6, abs=1e-6)
    assert model.development_time(0.1e-12, 0.1, current) == pytest.approx(15e-12, abs=0.2e-12)


# interpolation

def test_grid2_is_exact_on_a_bilinear_surface():
    x = np.array([0.0, 0.9, 1.8])
    y = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.outer(1 + x, 2 + y)
    grid = model.Grid2(x, y, values)
    assert grid(0.45, 2.5) == pytest.approx(1.45 * 4.5)
    assert grid(5.0, -1.0) == pytest.approx(2.8 * 2.0)


def test_grid3_picks_its_planes_by_the_first_axis():
    z = np.array([1.0, 2.0])
    x = np.array([0.0, 1.0])
    y = np.array([0.0, 1.0])
    values = np.stack([np.full((2, 2), 10.0), np.full((2, 2), 30.0)])
    grid = model.Grid3(z, x, y, values)
    assert grid(1.25, 0.5, 0.5) == pytest.approx(15.0)
    assert np.allclose(grid(np.array([1.0, 2.0]), 0.0, 1.0), [10.0, 30.0])


def test_grid3_is_exact_on_a_trilinear_volume_at_points_in_different_planes():
    z = np.array([0.0, 0.5, 1.0, 2.0])
    x = np.array([0.0, 0.9, 1.8])
    y = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.einsum("i,j,k->ijk", 1 + z, 2 + x, 3 + y)
    grid = model.Grid3(z, x, y, values)
    points = grid(np.array([0.25, 1.5, 0.75, 9.0]), np.array([0.45, 1.2, 1.8, 0.0]), np.array([2.5, 0.5, 1.0, -1.0]))
    assert np.allclose(points, [1.25 * 2.45 * 5.5, 2.5 * 3.2 * 3.5, 1.75 * 3.8 * 4.0, 3.0 * 2.0 * 3.0])


def test_grid_with_a_wrong_shape_fails():
    with pytest.raises(ValueError):
        model.Grid2([0, 1], [0, 1, 2], np.zeros((2, 2)))


# sense timing

def test_single_bits_add_their_delays():
    times = {0: 100.0, 1: 110.0, 2: 125.0, 4: 150.0, 8: 200.0}
    delays = model.sense_delays(times)
    assert delays[0] == 100.0
    assert delays[3] == pytest.approx(135.0)
    assert delays[15] == pytest.approx(100.0 + 10 + 25 + 50 + 100)


def test_simulated_codes_of_several_bits_bend_the_delay():
    times = {0: 100.0, 1: 110.0, 2: 125.0, 4: 150.0, 8: 200.0, 12: 270.0}
    delays = model.sense_delays(times)
    assert delays[12] == pytest.approx(270.0)
    # load of code 10 is 125 ps, between code 8 (100, 100) and code 12 (150, 170)
    assert delays[10] == pytest.approx(100.0 + 100 + 25 * 70 / 50)


# bitline development

def constant_read(current=50e-6, leak=0.0, close=1e-9, sense=100e-12):
    time = np.arange(0, 200e-12, 0.1e-12)
    wordline = np.full_like(time, 1.8)
    isolation = np.where(time < close, 0.0, 1.8)[None, :]

    def cell(wl, bl):
        return np.where(wl > 0.9, current, leak)

    def iso(latch, gate, bl):
        return np.where(gate < 0.9, 1e-2 * (latch - bl), 0.0)

    return model.read_split(time, wordline, isolation, [sense], cell, iso, 20e-15, 10e-15, 1.8, 1.8)[0]


def test_split_of_a_constant_current_on_both_nodes():
    # 50 uA on 30 fF for 100 ps
    assert constant_read() == pytest.approx(0.1667, rel=0.02)


def test_latch_holds_its_split_once_isolation_closes():
    assert constant_read(close=50e-12) == pytest.approx(0.0833, rel=0.03)


def test_leakage_of_the_other_words_takes_from_the_split():
    # 15 cells of 1 uA on the other bitline
    assert constant_read(leak=1e-6) == pytest.approx((50e-6 - 15e-6) * 100e-12 / 30e-15, rel=0.02)


def test_sense_time_beyond_the_window_fails():
    with pytest.raises(ValueError):
        constant_read(sense=1e-9)


# read failure and the code chosen

def test_failure_at_the_mean_offset_is_one_half():
    assert model.failure_probability(0.010, -0.010, 0.006, 0.0) == pytest.approx(0.5)


def test_failure_three_sigma_above_the_offset():
    assert model.failure_probability(0.040, 0.010, 0.006, 0.008) == pytest.approx(1.35e-3, rel=0.01)
    assert model.failure_probability(0.040, -0.010, 0.006, 0.008) == pytest.approx(1.35e-3, rel=0.01)


def test_chosen_code_is_the_first_pass_plus_guard():
    splits = [0.0, 0.002, 0.012, 0.030, 0.1]
    assert model.calibration_code(splits, -0.011) == (2, 4)
    assert model.calibration_code(splits, 0.011) == (2, 4)
    assert model.calibration_code([0.0] * 14 + [0.05, 0.1], -0.011) == (14, 15)
    assert model.calibration_code([0.0] * 16, -0.011) == (None, None)


def test_kt_over_c():
    assert model.kt_over_c(10e-15, 27) == pytest.approx(643e-6, rel=0.01)


# the bench's measurements

def test_agreement_is_the_worst_code_in_either_order():
    predicted = [0.0] * 16
    predicted[4], predicted[8] = 0.044, 0.24
    assert bench.agreement(predicted, {4: 0.040, 8: 0.200}) == pytest.approx(20.0)
    predicted[4], predicted[8] = 0.048, 0.22
    assert bench.agreement(predicted, {8: 0.200, 4: 0.040}) == pytest.approx(20.0)


def test_agreement_leaves_out_splits_under_30_mV():
    predicted = [0.0] * 16
    predicted[2], predicted[8] = 0.020, 0.21
    assert bench.agreement(predicted, {2: 0.010, 8: 0.200}) == pytest.approx(5.0)
    with pytest.raises(bench.BenchError):
        bench.agreement(predicted, {2: 0.010})


def test_far_reads_known_answer():
    reads = bench.parse_far_reads((CASES / "model_far_read_known.log").read_text(), [4, 8])
    assert reads[4] == pytest.approx(0.01816, abs=1e-5)
    assert reads[8] == pytest.approx(0.27927, abs=1e-5)


@pytest.mark.parametrize("case", ["model_far_read_garbled.log", "model_far_read_unfound.log"])
def test_far_reads_garbled_or_unfound_fails(case):
    with pytest.raises(bench.BenchError):
        bench.parse_far_reads((CASES / case).read_text(), [4, 8])


def test_far_reads_missing_code_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_far_reads((CASES / "model_far_read_known.log").read_text(), [4, 8, 12])


def test_far_reads_end_at_the_first_split_under_30_mV():
    # read from code 8 down, code 4 holds 18 mV, so code 2 is not read
    reads = bench.parse_far_reads((CASES / "model_far_read_stopped.log").read_text(), [2, 4, 8])
    assert sorted(reads) == [4, 8]
    assert reads[8] == pytest.approx(0.27927, abs=1e-5)


def test_far_reads_that_stop_above_30_mV_fail():
    # code 8 holds 279 mV, so the reads must go on to code 4
    log = (CASES / "model_far_read_stopped.log").read_text().splitlines()
    with pytest.raises(bench.BenchError):
        bench.parse_far_reads("\n".join(log[:2]), [2, 4, 8])


def test_cell_table_known_answer(tmp_path):
    (tmp_path / "cell_current").write_text((CASES / "model_cell_current").read_text())
    cell = bench.cell_table(tmp_path)
    assert cell(1.8, 0.9) == pytest.approx(1e-5 * 1.8 * 1.9)
    assert cell(0.9, 1.8) == pytest.approx(1e-5 * 0.9 * 2.8)


@pytest.mark.parametrize("case", ["model_cell_current_unordered", "model_cell_current_garbled"])
def test_cell_table_garbled_fails(tmp_path, case):
    (tmp_path / "cell_current").write_text((CASES / case).read_text())
    with pytest.raises((bench.BenchError, ValueError)):
        bench.cell_table(tmp_path)


def test_cell_table_missing_fails(tmp_path):
    with pytest.raises(OSError):
        bench.cell_table(tmp_path)


def test_crossing_finds_the_edge_asked_for():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert bench.crossing(time, values, 0.5, 0.0) == pytest.approx(0.5)
    assert bench.crossing(time, values, 0.5, 1.0) == pytest.approx(2.5)
    assert bench.crossing(time, values, 0.5, 0.0, rising=False) == pytest.approx(1.5)
    with pytest.raises(bench.BenchError):
        bench.crossing(time, values, 2.0, 0.0)


def test_offsets_of_a_corner(tmp_path):
    table = tmp_path / "offsets.csv"
    table.write_text("# generated\ncorner,mean_mv,sigma_mv,samples\ntt,-11.44,6.54,30\nss_cold,-7.40,6.35,30\n")
    assert bench.offsets("ss_cold", table) == pytest.approx((-7.40e-3, 6.35e-3))
    with pytest.raises(bench.BenchError):
        bench.offsets("nocorner", table)


def test_committed_offsets_cover_every_corner():
    for corner in ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]:
        mean, sigma = bench.offsets(corner)
        assert -0.05 < mean < 0.05 and 0.001 < sigma < 0.012


# generators

def test_offsets_generator_known_answer(tmp_path):
    out = tmp_path / "offsets.csv"
    subprocess.run([sys.executable, str(ROOT / "model" / "offsets.py"), str(CASES / "sa_offset_runs"),
                    "--run", "test", "--out", str(out)], check=True)
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by model/offsets.py")
    assert "tt,-12.00,2.00,3" in lines
    assert "fs_hot,3.00,2.00,3" in lines


def test_offsets_generator_fails_on_a_garbled_run(tmp_path):
    runs = tmp_path / "runs"
    for corner in ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]:
        for sample in (1, 2):
            folder = runs / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("offset_mv = nan?\n" if corner == "ff_hot" else "offset_mv = 1\n")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "offsets.py"), str(runs), "--run", "test",
                             "--out", str(tmp_path / "out.csv")], capture_output=True, text=True)
    assert result.returncode != 0


def test_thresholds_generator_known_answer(tmp_path):
    out = tmp_path / "thresholds.svh"
    subprocess.run([sys.executable, str(ROOT / "model" / "thresholds.py"), str(CASES / "model_runs"),
                    "--run", "test", "--out", str(out)], check=True)
    text = out.read_text()
    assert text.startswith("// generated by model/thresholds.py")
    assert 'name = "ss_cold"; pattern_a = 3; pattern_b = 3;' in text
    assert 'name = "sf_cold"; pattern_a = 16; pattern_b = 16;' in text


def test_thresholds_generator_fails_without_a_corner(tmp_path):
    runs = tmp_path / "runs"
    (runs / "tt").mkdir(parents=True)
    (runs / "tt" / "command.log").write_text("first_code = 4\n")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "thresholds.py"), str(runs), "--run", "test",
                             "--out", str(tmp_path / "out.svh")], capture_output=True, text=True)
    assert result.returncode != 0
