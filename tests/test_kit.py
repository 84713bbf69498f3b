import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import kit  # noqa: E402


@pytest.fixture
def fake_kit(tmp_path):
    combined = tmp_path / "libs.tech" / "combined"
    names = []
    for process in kit.PROCESSES:
        names += [f"continuous/parameters_fet_{process}.spice", f"corners/{process}.spice",
                  f"corners/{process}/specialized_cells.spice"]
    for level in ("nom", "low", "high"):
        names += [f"continuous/parameters_res_{level}.spice", f"continuous/parameters_cap_{level}.spice"]
    for res in ("typical", "low", "high"):
        for cap in ("typical", "low", "high"):
            names += [f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    for model in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        names.append(f"continuous/models_{model}.spice")
    for name in names:
        path = combined / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    return tmp_path


def included(text):
    return [line.split(None, 1)[1] for line in text.splitlines() if line.startswith(".include")]


def test_slow_cold_corner_files(fake_kit):
    text = kit.header("ss", 1.6, -40, "high", "high", kit=fake_kit)
    files = [Path(path).relative_to(fake_kit / "libs.tech" / "combined").as_posix() for path in included(text)]
    assert "continuous/parameters_fet_ss.spice" in files
    assert "continuous/parameters_res_high.spice" in files
    assert "continuous/parameters_cap_high.spice" in files
    assert "corners/ss.spice" in files
    assert "rescap/res_high__cap_high.spice" in files
    assert not any("_tt" in name or "/tt" in name or "typical" in name for name in files)
    assert files.index("continuous/parameters_fet_ss.spice") < files.index("continuous/models_fet.spice")
    assert ".temp -40" in text and ".param vdd=1.6" in text


def test_nominal_corner_files(fake_kit):
    text = kit.header("fs", 1.6, 125, kit=fake_kit)
    assert text.count("parameters_fet_fs.spice") == 1
    assert "parameters_res_nom.spice" in text and "parameters_cap_nom.spice" in text
    assert "res_typical__cap_typical.spice" in text and "res_typical__cap_typical__lin.spice" in text
    assert "corners/fs/specialized_cells.spice" in text
    assert ".temp 125" in text


def test_corner_dictionary(fake_kit):
    corner = {"name": "ff_hot", "process": "ff", "vdd": 1.95, "temp": 125, "res": "low", "cap": "low"}
    text = kit.corner_header(corner, seed=7, kit=fake_kit)
    assert "parameters_fet_ff.spice" in text and "res_low__cap_low.spice" in text
    assert ".option seed=7" in text and ".param vdd=1.95" in text


def test_res_and_cap_not_swapped(fake_kit):
    text = kit.header("tt", 1.8, 27, res="low", cap="high", kit=fake_kit)
    assert "parameters_res_low.spice" in text and "parameters_cap_high.spice" in text
    assert "res_low__cap_high.spice" in text


def test_refuses_unknown_process(fake_kit):
    with pytest.raises(ValueError):
        kit.header("nokit", 1.8, 27, kit=fake_kit)
    with pytest.raises(ValueError):
        kit.header("tt", 1.8, 27, res="nom", kit=fake_kit)


def test_missing_model_file_fails(fake_kit):
    (fake_kit / "libs.tech" / "combined" / "corners" / "sf.spice").unlink()
    with pytest.raises(FileNotFoundError):
        kit.header("sf", 1.6, -40, kit=fake_kit)
    kit.header("tt", 1.8, 27, kit=fake_kit)


def test_spiceinit_sets_one_thread():
    assert "set num_threads=1" in kit.SPICEINIT.splitlines()
    assert "set ngbehavior=hsa" in kit.SPICEINIT.splitlines()
