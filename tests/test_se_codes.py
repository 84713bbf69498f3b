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
    # stored 1 holds the smaller split at every code, stored 0 is 10 mV above it
    assert figures["code0_split_mv"] == pytest.approx(0, abs=0.1)
    assert figures["split_c3_mv"] == pytest.approx(45, abs=0.1)
    assert figures["split_c15_mv"] == pytest.approx(540, abs=0.1)
    assert figures["bl_split_c4_mv"] == pytest.approx(101, abs=0.1)


def test_known_steps_from_the_first_60_mv_code():
    code, figures = run("se_codes_known.log", "--vdd", "1.8")
    assert code == 0
    # code 4 is the first at 60 mV, so the 35 mV step into code 5 counts and the
    # 25 mV step into code 3 does not
    assert figures["step_min_mv"] == pytest.approx(35, abs=0.1)
    assert figures["step_max_mv"] == pytest.approx(45, abs=0.1)


def test_known_reads_and_chosen_code():
    code, figures = run("se_codes_known.log", "--vdd", "1.8")
    assert code == 0
    # stored 0 reads back wrong up to code 2
    assert figures["first_pass_code"] == 3
    assert figures["chosen_code"] == 5
    # mean of the two stored values at code 5: 850 and 870 fJ
    assert figures["energy_se_delay_pj"] == pytest.approx(0.860, abs=0.001)
    assert figures["energy_phase_gen_pj"] == pytest.approx(0.305, abs=0.001)
    assert figures["energy_row_decoder_pj"] == pytest.approx(0.250, abs=0.001)


def test_known_timing_worst():
    code, figures = run("se_codes_known.log", "--vdd", "1.8")
    assert code == 0
    assert figures["iso_edge_ps"] == pytest.approx(32.0, abs=0.05)
    assert figures["iso_at_se_pct"] == pytest.approx(95.0, abs=0.05)
    assert figures["replica_lead_ps"] == pytest.approx(142.5, abs=0.05)
    assert figures["wl_after_iso_ps"] == pytest.approx(189.0, abs=0.05)


def test_worst_picked_in_either_order():
    # here stored 0 holds the smaller split and comes first, and the worst timing sits
    # on the other stored value
    code, figures = run("se_codes_swapped.log", "--vdd", "1.8")
    assert code == 0
    assert figures["split_c3_mv"] == pytest.approx(45, abs=0.1)
    assert figures["split_c15_mv"] == pytest.approx(540, abs=0.1)
    assert figures["step_min_mv"] == pytest.approx(35, abs=0.1)
    assert figures["iso_edge_ps"] == pytest.approx(32.0, abs=0.05)
    assert figures["iso_at_se_pct"] == pytest.approx(95.0, abs=0.05)
    assert figures["wl_after_iso_ps"] == pytest.approx(189.0, abs=0.05)
    # a wrong read at code 5 holds the first passing code above it
    assert figures["first_pass_code"] == 6
    assert figures["chosen_code"] == 8


def test_supply_from_environment():
    code, figures = run("se_codes_known.log", env={"SIGNOFF_VDD": "1.8"})
    assert code == 0
    assert figures["split_c3_mv"] == pytest.approx(45, abs=0.1)


def test_read_with_no_edge_leaves_its_figures_out():
    code, figures = run("se_codes_never.log", "--vdd", "1.8")
    assert code == 0
    assert "split_c0_mv" not in figures
    assert "code0_split_mv" not in figures
    assert "iso_edge_ps" not in figures
    assert figures["split_c1_mv"] == pytest.approx(5, abs=0.1)
    assert figures["first_pass_code"] == 3


def test_word_line_timing_of_short_codes_may_be_nan():
    # codes 0 and 1 dropped the far word line before it reached half the supply: their
    # splits still count, their timing does not
    code, figures = run("se_codes_untraced.log", "--vdd", "1.8")
    assert code == 0
    assert figures["code0_split_mv"] == pytest.approx(0, abs=0.1)
    assert figures["split_c1_mv"] == pytest.approx(5, abs=0.1)
    assert figures["iso_edge_ps"] == pytest.approx(32.0, abs=0.05)
    assert figures["replica_lead_ps"] == pytest.approx(142.5, abs=0.05)
    assert figures["wl_after_iso_ps"] == pytest.approx(189.0, abs=0.05)


def test_nan_outside_word_line_timing_fails(tmp_path):
    lines = open(os.path.join(CASES, "se_codes_known.log")).read().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[:3] == ["se_read", "1", "2"]:
            fields[3] = "nan"
            lines[index] = " ".join(fields)
    log = tmp_path / "latch_nan.log"
    log.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, SCRIPT, str(log), "--vdd", "1.8"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "latch not finite" in result.stderr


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
