"""The controller is synthesisable: Yosys reads it with read_slang and maps it to gates and flip-flops."""
import json
import shutil
import subprocess

import pytest

from conftest import ROOT


def synth_cells(tmp_path, source):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    stat = tmp_path / "stat.json"
    script = f"read_slang {source}; synth -top yerlatch_ctrl; tee -q -o {stat} stat -json"
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    modules = json.loads(stat.read_text())["modules"]
    return modules["\\yerlatch_ctrl"]["num_cells_by_type"]


def test_controller_synthesises_without_latches(tmp_path):
    cells = synth_cells(tmp_path, ROOT / "rtl" / "yerlatch_ctrl.sv")
    assert not [c for c in cells if "LATCH" in c], cells
    flops = {c: n for c, n in cells.items() if "DFF" in c}
    # the calibration engine and code register run on the falling edge, the port on the rising edge
    assert any(c.split("_")[2].startswith("N") for c in flops), flops
    assert any(c.split("_")[2].startswith("P") for c in flops), flops


def test_unreadable_source_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module yerlatch_ctrl (input logic clk; endmodule\n")
    with pytest.raises(AssertionError):
        synth_cells(tmp_path, broken)
