import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "yerlatch_ctrl.sv", ROOT / "tb" / "yerlatch_seq.sv", ROOT / "tb" / "yerlatch_bench.sv",
           ROOT / "tests" / "cases" / "seq_counts_tb.sv"]


@pytest.fixture(scope="module", params=["", "WALK"])
def image(request, tmp_path_factory):
    path = tmp_path_factory.mktemp("seq") / "seq.vvp"
    defines = [f"-D{request.param}"] if request.param else []
    subprocess.run(["iverilog", "-g2012", *defines, "-o", str(path), *map(str, SOURCES)], check=True)
    return path


def run(image, *plusargs):
    """done, errors, compared and the chosen code of one run of the bench."""
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, check=True)
    found = re.search(r"counts: done=(\d+) errors=(\d+) compared=(\d+) code=(\d+)", result.stdout)
    assert found, result.stdout
    return tuple(int(value) for value in found.groups())


def counts(image, *plusargs):
    return run(image, *plusargs)[:3]


def chosen_code(image, *plusargs):
    return run(image, *plusargs)[3]


def test_clean_run_compares_every_bit(image):
    assert counts(image) == (1, 0, 512)


def test_one_wrong_bit_is_one_error(image):
    assert counts(image, "+flip_read=5") == (1, 1, 512)


def test_dout_that_follows_writes_is_counted(image):
    done, errors, compared = counts(image, "+disturb_write=1")
    assert (done, compared) == (1, 512)
    assert errors >= 16


def test_run_cut_short_leaves_compares_missing(image):
    done, errors, compared = counts(image, "+stop_ns=700")
    assert done == 0
    assert compared < 512


def test_calibration_is_not_fooled_by_the_last_write(image):
    # reads below the threshold return the last written word, as a read with no split
    # returns what the precharge left behind
    assert run(image, "+history=1") == (1, 0, 512, 4 + 2)


def test_calibration_code_is_first_pass_plus_guard(image):
    assert chosen_code(image, "+threshold=9") == 9 + 2
    assert chosen_code(image, "+threshold=14") == 15
