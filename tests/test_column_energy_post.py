import pathlib

import numpy as np
import pytest

import column_energy_post as post

VDD = 1.8
NS = 1e-9
UA = 1e-6
CASES = pathlib.Path(__file__).parent / "cases"
NAMES = ["time", "v(clock)", "v(iso)", "v(se)", "v(wl13)", "v(wl14)", "v(bl)", "v(blb)", "v(xsense.latch)",
         "v(xsense.latch_b)", "v(dout)", "i(vbitline)", "i(vsense)", "i(vlatch)"]


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


def pulse(time, start, width):
    return ((time >= start) & (time < start + width)).astype(float)


def column(bitline_splits=(0.100, 0.080), latch_splits=(0.090, 0.076), se_delay=0.1 * NS):
    """A write at 5 ns, reads at 15 and 25 ns, an idle cycle at 35 ns. The first read pulls
    blb down and the second bl, each by the given split, and the latch nodes follow."""
    time = np.linspace(0, 46 * NS, 46001)
    waves = {"time": time}
    clock = np.zeros_like(time)
    for rise in (5, 15, 25, 35, 45):
        clock += ramp(time, rise * NS, 0.1 * NS, 0, VDD) - ramp(time, (rise + 5) * NS, 0.1 * NS, 0, VDD)
    waves["v(clock)"] = clock
    iso = np.full_like(time, VDD)
    se = np.zeros_like(time)
    bl = np.full_like(time, VDD)
    blb = np.full_like(time, VDD)
    latch = np.full_like(time, VDD)
    latch_b = np.full_like(time, VDD)
    for index, start in enumerate((15 * NS, 25 * NS)):
        iso -= ramp(time, start + 0.2 * NS, 0.05 * NS, 0, VDD) - ramp(time, start + 0.6 * NS, 0.02 * NS, 0, VDD)
        se += ramp(time, start + 0.6 * NS + se_delay, 0.02 * NS, 0, VDD) - ramp(time, start + 5 * NS, 0.1 * NS, 0, VDD)
        down = ramp(time, start + 0.4 * NS, 0.1 * NS, 0, 1) - ramp(time, start + 5.2 * NS, 0.1 * NS, 0, 1)
        falling_bitline, falling_latch = (blb, latch_b) if index == 0 else (bl, latch)
        falling_bitline -= bitline_splits[index] * down
        falling_latch -= latch_splits[index] * down
    # word 14 is read first and drops 50 ps after iso, word 13 second and 90 ps after
    waves["v(wl14)"] = ramp(time, 15.3 * NS, 0.02 * NS, 0, VDD) - ramp(time, 15.65 * NS, 0.02 * NS, 0, VDD)
    waves["v(wl13)"] = ramp(time, 25.3 * NS, 0.02 * NS, 0, VDD) - ramp(time, 25.69 * NS, 0.02 * NS, 0, VDD)
    waves.update({"v(iso)": iso, "v(se)": se, "v(bl)": bl, "v(blb)": blb,
                  "v(xsense.latch)": latch, "v(xsense.latch_b)": latch_b})
    # dout starts high, reads 0 then 1
    waves["v(dout)"] = VDD - ramp(time, 16 * NS, 0.1 * NS, 0, VDD) + ramp(time, 26 * NS, 0.1 * NS, 0, VDD)
    # source currents are negative when the supply delivers; the write's 1 mA must not count
    waves["i(vbitline)"] = -(1000 * UA * pulse(time, 10 * NS, 1 * NS) + 100 * UA * pulse(time, 21 * NS, 1 * NS)
                             + 200 * UA * pulse(time, 31 * NS, 1 * NS))
    waves["i(vsense)"] = -(50 * UA * pulse(time, 21 * NS, 1 * NS) + 50 * UA * pulse(time, 31 * NS, 1 * NS))
    waves["i(vlatch)"] = -(10 * UA * pulse(time, 17 * NS, 1 * NS) + 30 * UA * pulse(time, 27 * NS, 1 * NS))
    return waves


def write_raw(path, waves):
    points = len(waves["time"])
    lines = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(NAMES)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(NAMES)]
    table = np.column_stack([waves[name] for name in NAMES]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_known_energies_and_follow_ratio():
    results = post.figures(column(), VDD)
    # 100 fC and 200 fC at 1.8 V, mean 270 fJ
    assert results["energy_bitline_fj"] == pytest.approx(270, rel=0.01)
    assert results["energy_sense_fj"] == pytest.approx(90, rel=0.01)
    assert results["energy_latch_fj"] == pytest.approx(36, rel=0.01)
    assert results["follow_ratio"] == pytest.approx(0.90, abs=0.002)
    assert results["bl_split_mv"] == pytest.approx(80, abs=0.2)
    assert results["latch_split_mv"] == pytest.approx(76, abs=0.2)
    assert results["wordline_after_iso_ps"] == pytest.approx(70, abs=1)
    assert results["reads"] == 2
    assert results["read_errors"] == 0


def test_worst_ratio_in_either_order():
    # the second read now follows worse, 68 mV of 80
    results = post.figures(column(latch_splits=(0.090, 0.068)), VDD)
    assert results["follow_ratio"] == pytest.approx(0.85, abs=0.002)
    assert results["latch_split_mv"] == pytest.approx(68, abs=0.2)


def test_split_is_taken_at_iso_and_latch_at_se():
    # the bitline keeps falling after iso closes and the latch keeps its value
    waves = column()
    time = waves["time"]
    for start, name in ((15 * NS, "v(blb)"), (25 * NS, "v(bl)")):
        waves[name] = waves[name] - (ramp(time, start + 0.65 * NS, 0.2 * NS, 0, 0.3)
                                     - ramp(time, start + 5.2 * NS, 0.1 * NS, 0, 0.3))
    results = post.figures(waves, VDD)
    assert results["follow_ratio"] == pytest.approx(0.90, abs=0.002)
    assert results["bl_split_mv"] == pytest.approx(80, abs=0.2)


def test_se_before_iso_fails():
    with pytest.raises(post.MeasureError):
        post.figures(column(se_delay=-0.1 * NS), VDD)


def test_reads_that_do_not_move_dout_count_as_errors():
    waves = column()
    time = waves["time"]
    waves["v(dout)"] = np.full_like(time, VDD)
    assert post.figures(waves, VDD)["read_errors"] == 2
    # dout moved by the write and then by one read only
    waves["v(dout)"] = VDD - ramp(time, 6 * NS, 0.1 * NS, 0, VDD) + ramp(time, 26 * NS, 0.1 * NS, 0, VDD)
    assert post.figures(waves, VDD)["read_errors"] == 2


def test_read_without_a_complete_cycle_fails():
    waves = column()
    keep = waves["time"] < 30 * NS
    with pytest.raises(post.MeasureError):
        post.figures({name: values[keep] for name, values in waves.items()}, VDD)


def test_main_prints_figures(tmp_path, capsys):
    write_raw(tmp_path / "column_energy.raw", column())
    assert post.main([str(tmp_path / "column_energy.raw"), "--vdd", "1.8"]) == 0
    figures = printed(capsys)
    assert figures["energy_bitline_fj"] == pytest.approx(270, rel=0.01)
    assert figures["follow_ratio"] == pytest.approx(0.90, abs=0.002)


def test_supply_from_environment(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "column_energy.raw", column())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main([]) == 0
    assert printed(capsys)["energy_sense_fj"] == pytest.approx(90, rel=0.01)


def test_missing_and_garbled_inputs_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.main([str(tmp_path / "absent.raw"), "--vdd", "1.8"]) != 0
    assert post.main([str(CASES / "column_energy_garbled.raw"), "--vdd", "1.8"]) != 0
    write_raw(tmp_path / "column_energy.raw", column())
    assert post.main([str(tmp_path / "column_energy.raw")]) != 0
    assert post.main([]) != 0
    for name in ("v(xsense.latch)", "v(wl13)"):
        waves = column()
        del waves[name]
        if name == "v(wl13)":
            del waves["v(wl14)"]
        with pytest.raises(post.MeasureError):
            post.figures(waves, VDD)
    assert printed(capsys) == {}
