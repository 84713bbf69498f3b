import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sa_offset.sp"
WORK = ROOT / "build" / "test_sa_offset"
INSTANCE = "xsense bl blb se iso pre_b q qb vdd 0 sense_amp"

CONFIG = """include = "signoff/yerlatch.limits.toml"
name = "test_sa_offset"
[library]
cells = ["sense_amp", "dout_latch", "precharge"]
schematic = "cells/{cell}.spice"
""" + "".join(f'[[cell]]\nname = "sky130_fd_sc_hd__{kit}"\nschematic = ""\n'
          for kit in ("buf_2", "buf_4", "buf_16", "and2_4"))

# a series source lifts one input of the amplifier above its bitline
PLANTS = {
    "clean": INSTANCE,
    "bl_up": "vplant bl_planted bl 10m\n" + INSTANCE.replace(" bl blb ", " bl_planted blb "),
    "blb_up": "vplant blb_planted blb 10m\n" + INSTANCE.replace(" bl blb ", " bl blb_planted "),
    "out_of_range": "vplant bl_planted bl 150m\n" + INSTANCE.replace(" bl blb ", " bl_planted blb "),
}


@pytest.fixture(scope="module")
def offsets():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the bisection cannot run")
    deck = DECK.read_text()
    assert INSTANCE in deck
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    config = CONFIG
    for name, instance in PLANTS.items():
        (WORK / f"{name}.sp").write_text(deck.replace(INSTANCE, instance))
        config += f'[[bench]]\nname = "{name}"\ndeck = "build/test_sa_offset/{name}.sp"\n'
    (WORK / "config.toml").write_text(config)
    result = subprocess.run(
        ["signoff", "sim", "-j", "2", "--out", str(WORK / "out"), str(WORK / "config.toml"),
         *PLANTS, "--corner", "tt", "--samples", "0"],
        cwd=ROOT, capture_output=True, text=True)
    found = {}
    for name in PLANTS:
        match = re.search(rf"^{name} tt:.*\boffset_mv=(\S+?)(,|$)", result.stdout, re.M)
        found[name] = float(match.group(1)) if match else None
    return found


def test_clean_offset_is_the_built_in_one(offsets):
    # the 0.5 um latch-side buffer gives -10.6 mV at tt with no mismatch
    assert offsets["clean"] is not None
    assert offsets["clean"] == pytest.approx(-10.6, abs=1.5)


def test_planted_source_on_bl(offsets):
    # bl lifted by 10 mV reads 1 with 10 mV less split
    assert offsets["bl_up"] - offsets["clean"] == pytest.approx(-10, abs=1.5)


def test_planted_source_on_blb(offsets):
    assert offsets["blb_up"] - offsets["clean"] == pytest.approx(10, abs=1.5)


def test_offset_out_of_range_prints_nothing(offsets):
    assert offsets["out_of_range"] is None
