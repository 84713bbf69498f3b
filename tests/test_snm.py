import importlib.util
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "snm_post.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("snm_post", SCRIPT)
snm_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(snm_post)

SUPPLY = 1.8


def step_inverter(trip):
    """Sweep and response of an inverter that drops from the supply to 0 V over 2 mV at trip."""
    sweep = np.linspace(0, SUPPLY, 1801)
    response = SUPPLY * (1 - np.clip((sweep - trip) / 0.002 + 0.5, 0, 1))
    return sweep, response


def write_case(folder, right_trip, left_trip):
    for name, trip in (("snm_right.txt", right_trip), ("snm_left.txt", left_trip)):
        np.savetxt(folder / name, np.column_stack(step_inverter(trip)))


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


# ideal halves: the q-low lobe is min(right trip, supply - left trip),
# the q-high lobe is min(supply - right trip, left trip)
@pytest.mark.parametrize("right_trip, left_trip, q_high, q_low", [
    (0.7, 0.9, 0.9, 0.7),
    (1.1, 0.9, 0.7, 0.9),
    (0.9, 0.9, 0.9, 0.9),
])
def test_step_lobes(right_trip, left_trip, q_high, q_low):
    q_forced, qb_response = step_inverter(right_trip)
    qb_forced, q_response = step_inverter(left_trip)
    lobes = snm_post.lobe_squares(q_forced, qb_response, qb_forced, q_response)
    assert lobes == pytest.approx((q_high, q_low), abs=0.003)


@pytest.mark.parametrize("right_trip, left_trip", [(0.7, 0.9), (1.1, 0.9), (0.9, 1.1), (0.9, 0.7)])
def test_smaller_lobe_printed(tmp_path, right_trip, left_trip):
    write_case(tmp_path, right_trip, left_trip)
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert result.stdout.strip().startswith("read_snm_mv = ")
    assert float(result.stdout.split("=")[1]) == pytest.approx(700, abs=3)


def test_kit_cell_case():
    # brute-force largest square on a 2 mV raster of the same curves gave 388 mV
    result = run_script(CASES / "snm_fs_hot")
    assert result.returncode == 0
    assert float(result.stdout.split("=")[1]) == pytest.approx(388, abs=3)


def test_single_stable_point_is_zero(tmp_path):
    # a right half that only sags to 1.26 V crosses the left half once, at q low
    write_case(tmp_path, 0.9, 0.9)
    sweep = np.linspace(0, SUPPLY, 1801)
    np.savetxt(tmp_path / "snm_right.txt", np.column_stack((sweep, SUPPLY - 0.3 * sweep)))
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert float(result.stdout.split("=")[1]) == 0


def test_missing_file_fails(tmp_path):
    write_case(tmp_path, 0.9, 0.9)
    (tmp_path / "snm_left.txt").unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout


def test_garbled_file_fails():
    result = run_script(CASES / "snm_garbled")
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout


def test_short_or_unsorted_file_fails(tmp_path):
    write_case(tmp_path, 0.9, 0.9)
    data = np.loadtxt(tmp_path / "snm_right.txt")
    np.savetxt(tmp_path / "snm_right.txt", data[::-1])
    assert run_script(tmp_path).returncode != 0
    np.savetxt(tmp_path / "snm_right.txt", data[:5])
    assert run_script(tmp_path).returncode != 0
