import shutil
import subprocess
import sys

import pytest

import ctrl_bench
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"


def log(name):
    return (CASES / name).read_text()


def copy_project(tmp_path, patch=None):
    root = tmp_path / "copy"
    for folder in ("rtl", "tb", "benches"):
        shutil.copytree(ROOT / folder, root / folder)
    if patch:
        subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / patch)], cwd=root, check=True,
                       capture_output=True)
    return root


def run(root, tmp_path, *args):
    return subprocess.run([sys.executable, str(root / "benches" / "ctrl_bench.py"), *args, "--out", str(tmp_path / "out")],
                          cwd=root, capture_output=True, text=True)


def figures(stdout):
    return {name: int(value) for name, _, value in (line.partition(" = ") for line in stdout.splitlines())}


# logs

def test_three_failures_read_three():
    assert ctrl_bench.bench_figures(log("ctrl_bench_three.log")) == (412, 3)


def test_two_unknown_outputs_read_two():
    assert ctrl_bench.reset_figures(log("ctrl_reset_two.log")) == (2750, 2)


@pytest.mark.parametrize("name", ["ctrl_bench_missing.log", "ctrl_bench_garbled.log", "ctrl_bench_understated.log",
                                  "ctrl_bench_twice.log"])
def test_bad_bench_log_fails(name):
    with pytest.raises(ctrl_bench.SummaryError):
        ctrl_bench.bench_figures(log(name))


@pytest.mark.parametrize("name", ["ctrl_reset_missing.log", "ctrl_reset_garbled.log"])
def test_bad_reset_log_fails(name):
    with pytest.raises(ctrl_bench.SummaryError):
        ctrl_bench.reset_figures(log(name))


# runs

def test_controller_passes_its_bench(tmp_path):
    done = run(ROOT, tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["failures"] == 0
    assert found["checks"] > 1000


def test_controller_has_no_unknown_output_after_reset(tmp_path):
    done = run(ROOT, tmp_path, "--reset")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"unknown_outputs": 0}


def test_bench_catches_a_guard_of_one(tmp_path):
    done = run(copy_project(tmp_path, "ctrl_guard_one.patch"), tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["failures"] > 0
    assert "held code is the first passing code plus two" in done.stderr


def test_bench_catches_the_engine_on_the_rising_edge(tmp_path):
    done = run(copy_project(tmp_path, "ctrl_engine_rising.patch"), tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["failures"] > 0
    assert "no core input change in the high phase" in done.stderr


def test_reset_test_counts_an_unreset_register(tmp_path):
    done = run(copy_project(tmp_path, "ctrl_addr_unreset.patch"), tmp_path, "--reset")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"unknown_outputs": 4}


def test_bench_that_does_not_compile_fails(tmp_path):
    root = copy_project(tmp_path)
    (root / "rtl" / "yerlatch_ctrl.sv").write_text("module yerlatch_ctrl (input logic clk; endmodule\n")
    done = run(root, tmp_path)
    assert done.returncode != 0
    assert "failures" not in done.stdout


def test_bench_that_ends_without_summary_fails(tmp_path):
    root = copy_project(tmp_path)
    bench = root / "tb" / "ctrl_bench.sv"
    text = bench.read_text()
    assert text.count('$display("checks = ') == 1
    bench.write_text(text.replace('$display("checks = ', '$display("ended: checks '))
    done = run(root, tmp_path)
    assert done.returncode != 0
    assert "failures" not in done.stdout
