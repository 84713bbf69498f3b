import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "search_post.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run(case, prefix="mc", env=None):
    command = [sys.executable, SCRIPT, "--prefix", prefix]
    if case is not None:
        command.append(os.path.join(CASES, case))
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(env or {})
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_search_and_guard_follow_the_controller():
    code, figures = run("search_known.log")
    assert code == 0
    # code 2 reads 0 back but not 1; code 3 reads both
    assert figures["mc_first_0"] == 3
    assert figures["mc_code_0"] == 5
    assert figures["mc_cal_fail_0"] == 0
    assert figures["mc_errors"] == 0


def test_smallest_split_wins_in_either_order():
    # known: 120 mV reading 0 and 150 mV reading 1; swapped: the other way round
    for case in ("search_known.log", "search_swapped.log"):
        code, figures = run(case)
        assert code == 0
        assert figures["mc_split_mv"] == pytest.approx(120, abs=0.1)
    assert run("search_swapped.log")[1]["mc_code_0"] == 3


def test_drift_counts_a_wrong_read_in_each_direction():
    code, figures = run("search_drift.log", prefix="drift")
    assert code == 0
    assert figures["drift_code_0"] == 3
    assert figures["drift_code_1"] == 6
    # calibrated hot at code 3, the cold read of a stored 0 comes back as 1
    assert figures["drift_errors"] == 1
    assert figures["drift_split_mv"] == pytest.approx(-10, abs=0.1)


def test_guard_saturates_at_code_15():
    code, figures = run("search_saturated.log")
    assert code == 0
    assert figures["mc_first_0"] == 14
    assert figures["mc_code_0"] == 15
    assert figures["mc_split_mv"] == pytest.approx(190, abs=0.1)


def test_no_passing_code_holds_15_and_fails_both_reads():
    code, figures = run("search_failed.log")
    assert code == 0
    assert figures["mc_cal_fail_0"] == 1
    assert figures["mc_code_0"] == 15
    assert figures["mc_errors"] == 2
    assert "mc_split_mv" not in figures


@pytest.mark.parametrize("case", ["search_garbled.log", "search_missing.log", "search_gap.log",
                                  "search_overrun.log", "absent.log"])
def test_bad_logs_fail(case):
    code, figures = run(case)
    assert code != 0
    assert figures == {}


def test_log_from_environment_and_none_given():
    code, figures = run(None, env={"SIGNOFF_DIR": os.path.join(CASES, "missing_folder")})
    assert code != 0
    code, figures = run(None)
    assert code != 0
