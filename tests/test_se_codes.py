import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "se_codes_post.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run(case, *extra, env=None):
    command = [sys.executable, SCRIPT]
    if case is not None:
        command.append(os.path.join(CASES, case))
    command += list(extra)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(env or {})
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_known_split_per_code():
    code, figures = run("se_codes_known.log", "--vdd", "1.8")
    assert code == 0
    # stored 1 splits 40 mV a code, stored 0 10 mV more: the smaller one counts
    assert figures["split_c0_mv"] == pytest.approx(0, abs=0.1)
    assert figures["split_c3_mv"] == pytest.approx(120, abs=0.1)
    assert figures["split_c15_mv"] == pytest.approx(600, abs=0.1)
    assert figures["code_step_min_mv"] == pytest.approx(40, abs=0.1)
    assert figures["code_step_max_mv"] == pytest.approx(40, abs=0.1)


def test_known_read_results():
    code, figures = run("se_codes_known.log", "--vdd", "1.8")
    assert code == 0
    # code 0 reads the stored 0 back as 1
    assert figures["read_c0"] == 0
    assert all(figures[f"read_c{k}"] == 1 for k in range(1, 16))
    assert figures["first_pass_code"] == 1


def test_worst_picked_in_either_order():
    # here stored 0 has the smaller split and is listed first
    code, figures = run("se_codes_swapped.log", "--vdd", "1.8")
    assert code == 0
    assert figures["split_c3_mv"] == pytest.approx(120, abs=0.1)
    assert figures["split_c15_mv"] == pytest.approx(600, abs=0.1)
    # a failing code in the middle holds the first passing code above it
    assert figures["read_c5"] == 0
    assert figures["read_c0"] == 1
    assert figures["first_pass_code"] == 6


def test_supply_from_environment():
    code, figures = run("se_codes_known.log", env={"SIGNOFF_VDD": "1.8"})
    assert code == 0
    assert figures["split_c3_mv"] == pytest.approx(120, abs=0.1)


def test_se_that_never_rose_gives_no_split():
    code, figures = run("se_codes_never.log", "--vdd", "1.8")
    assert code == 0
    assert "split_c0_mv" not in figures
    assert "code_step_min_mv" not in figures
    assert figures["read_c0"] == 0
    assert figures["split_c1_mv"] == pytest.approx(40, abs=0.1)


@pytest.mark.parametrize("case", ["se_codes_missing.log", "se_codes_garbled.log", "se_codes_absent.log"])
def test_bad_log_fails(case):
    code, figures = run(case, "--vdd", "1.8")
    assert code != 0
    assert figures == {}


def test_missing_supply_fails():
    code, figures = run("se_codes_known.log")
    assert code != 0
    assert figures == {}


def test_missing_log_path_fails():
    code, figures = run(None, "--vdd", "1.8")
    assert code != 0
