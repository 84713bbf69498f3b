import pathlib

import numpy as np
import pytest

import macro_post as post

VDD = 1.8
LEVEL = VDD / 2
NS = 1e-9


def edge(time, at, rising=True, width=0.1 * NS):
    """A ramp through the level at time `at`."""
    ramp = np.clip((time - at) / width + 0.5, 0.0, 1.0)
    return VDD * (ramp if rising else 1.0 - ramp)


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def two_reads(time, late_bit_delay=2.5 * NS, order=(0, 1)):
    """Clock rising at 10, 20, 30, 40 ns; strobes before the reads at 10 and 30 ns."""
    clock = np.zeros_like(time)
    for rise in (10, 20, 30, 40):
        clock = np.maximum(clock, edge(time, rise * NS) - edge(time, (rise + 5) * NS))
    strobe = edge(time, 5 * NS) - edge(time, 15 * NS) + edge(time, 25 * NS) - edge(time, 35 * NS)
    delays = [2.0 * NS, late_bit_delay]
    dout = {}
    for bit in range(2):
        first, second = delays[order[0]], delays[order[1]]
        delay_a = first if bit == 0 else second
        delay_b = second if bit == 0 else first
        dout[f"v(dout{bit})"] = edge(time, 10 * NS + delay_a) - edge(time, 30 * NS + delay_b)
    return {"time": time, "v(clk)": clock, "v(strobe)": strobe, **dout}


@pytest.fixture
def time():
    return np.linspace(0, 45 * NS, 9001)


def test_crossings_interpolate_both_directions(time):
    wave = edge(time, 7 * NS) - edge(time, 12 * NS)
    assert post.crossings(time, wave, LEVEL, 1) == pytest.approx([7 * NS], abs=1e-13)
    assert post.crossings(time, wave, LEVEL, -1) == pytest.approx([12 * NS], abs=1e-13)


def test_access_time_is_worst_bit_from_rising_clock(time):
    for order in ((0, 1), (1, 0)):
        waves = two_reads(time, order=order)
        windows = post.read_windows(waves, LEVEL)
        assert [start for start, _ in windows] == pytest.approx([10 * NS, 30 * NS], abs=1e-12)
        worst = post.access_time(waves, windows, ["v(dout0)", "v(dout1)"], LEVEL)
        assert worst == pytest.approx(2.5 * NS, abs=2e-12)


def test_consecutive_reads_under_one_strobe_get_a_window_each(time):
    waves = two_reads(time)
    waves["v(strobe)"] = edge(time, 5 * NS) - edge(time, 35 * NS)
    starts = [start for start, _ in post.read_windows(waves, LEVEL)]
    assert starts == pytest.approx([10 * NS, 20 * NS, 30 * NS], abs=1e-12)


def test_read_in_the_last_cycle_fails(time):
    waves = two_reads(time)
    waves["v(strobe)"] = edge(time, 35 * NS)
    with pytest.raises(post.MeasureError):
        post.read_windows(waves, LEVEL)


def test_access_time_fails_when_a_bit_does_not_toggle(time):
    waves = two_reads(time)
    waves["v(dout1)"] = np.zeros_like(time)
    windows = post.read_windows(waves, LEVEL)
    with pytest.raises(post.MeasureError):
        post.access_time(waves, windows, ["v(dout0)", "v(dout1)"], LEVEL)


def falling_line(time, starts, rate_v_per_s):
    """VDD until each start, then falling at the rate for 1 ns."""
    wave = np.full_like(time, VDD)
    for start in starts:
        after = (time > start) & (time < start + 1 * NS)
        wave[after] = VDD - (time[after] - start) * rate_v_per_s
    return wave


def pulses(time, rises, width=1e-12):
    """A line that rises at each time (through 10 % of VDD at exactly that time) and falls 4 ns later."""
    wave = np.zeros_like(time)
    for rise in rises:
        # a ramp of 10 ps whose 10 % point falls on `rise`
        wave = wave + edge(time, rise + 4e-12, width=10e-12) - edge(time, rise + 4 * NS)
    return wave


def test_latch_split_is_taken_where_se_reaches_ten_percent(time):
    waves = two_reads(time)
    # latch flat, latch_b falls 1 mV/ps from the clock edge; se reaches 10 % 60 and 90 ps after it
    waves["v(latch)"] = np.full_like(time, VDD)
    waves["v(latch_b)"] = falling_line(time, (10 * NS, 30 * NS), 1e9)
    for first, second in ((60e-12, 90e-12), (90e-12, 60e-12)):
        waves["v(se)"] = pulses(time, (10 * NS + first, 30 * NS + second))
        splits = post.sense_splits(waves, post.read_windows(waves, LEVEL), VDD)
        assert min(splits) == pytest.approx(0.060, abs=0.002)
        assert max(splits) == pytest.approx(0.090, abs=0.002)


def test_bitline_split_is_taken_where_iso_starts_to_rise(time):
    waves = two_reads(time)
    # bl falls 2 mV/ps; iso is high, falls at the clock edge and rises again 50 and 80 ps later
    waves["v(bl)"] = falling_line(time, (10 * NS, 30 * NS), 2e9)
    waves["v(blb)"] = np.full_like(time, VDD)
    for first, second in ((50e-12, 80e-12), (80e-12, 50e-12)):
        iso = np.full_like(time, VDD)
        for start, close in ((10 * NS, first), (30 * NS, second)):
            iso = iso - edge(time, start, width=10e-12) + edge(time, start + close + 4e-12, width=10e-12)
        waves["v(iso)"] = iso
        splits = post.bitline_splits(waves, post.read_windows(waves, LEVEL), VDD)
        assert sorted(splits) == pytest.approx([0.100, 0.160], abs=0.004)


def test_follow_ratio_is_the_worst_read():
    assert post.follow_ratio([0.09, 0.05], [0.10, 0.10]) == pytest.approx(50)
    assert post.follow_ratio([0.05, 0.09], [0.10, 0.10]) == pytest.approx(50)
    # a latch that holds less than its bitlines in one read and more in another
    assert post.follow_ratio([0.12, 0.08], [0.10, 0.16]) == pytest.approx(50)
    with pytest.raises(post.MeasureError):
        post.follow_ratio([0.1], [0.1, 0.1])
    with pytest.raises(post.MeasureError):
        post.follow_ratio([0.1], [0.0])


def test_energy_sign_and_scale(time):
    waves = two_reads(time)
    # the supply delivers 1 mA, so the source current is -1 mA: 10 ns at 1.8 V is 18 pJ
    waves["i(vcore)"] = np.full_like(time, -1e-3)
    energy = post.cycle_energy(waves, post.read_windows(waves, LEVEL), VDD)
    assert energy == pytest.approx(18e-12, rel=1e-3)


def test_energy_parts_read_their_ammeters_and_add_up(time):
    waves = two_reads(time)
    windows = post.read_windows(waves, LEVEL)
    # 0.6, 0.3 and 0.1 mA into the three nets, 1 mA out of the macro's source
    waves["i(vcol)"] = np.full_like(time, 0.6e-3)
    waves["i(vtiming)"] = np.full_like(time, 0.3e-3)
    waves["i(vio)"] = np.full_like(time, 0.1e-3)
    waves["i(vcore)"] = np.full_like(time, -1e-3)
    total = post.cycle_energy(waves, windows, VDD)
    parts = post.energy_parts(waves, windows, VDD, total)
    assert parts["col"] == pytest.approx(10.8e-12, rel=1e-3)
    assert parts["timing"] == pytest.approx(5.4e-12, rel=1e-3)
    assert parts["io"] == pytest.approx(1.8e-12, rel=1e-3)
    # an ammeter read with the wrong sign no longer adds up to the total
    waves["i(vio)"] = np.full_like(time, -0.1e-3)
    with pytest.raises(post.MeasureError):
        post.energy_parts(waves, windows, VDD, total)
    del waves["i(vtiming)"]
    with pytest.raises(post.MeasureError):
        post.energy_parts(waves, windows, VDD, total)


def test_calibration_cycles_counts_rising_edges_to_ready(time):
    waves = two_reads(time)
    waves["v(rst_n)"] = edge(time, 8 * NS)
    waves["v(ready)"] = edge(time, 36 * NS)
    assert post.calibration_cycles(waves, LEVEL) == 3


def test_main_adds_missing_compares_to_errors(tmp_path, time, capsys):
    waves = two_reads(time)
    waves["v(se)"] = pulses(time, (10.1 * NS, 30.1 * NS))
    waves["v(iso)"] = np.full_like(time, VDD) - pulses(time, (10 * NS, 30 * NS)) + pulses(time, (10.05 * NS, 30.05 * NS))
    waves["v(latch)"] = np.full_like(time, VDD)
    waves["v(latch_b)"] = np.full_like(time, VDD - 0.09)
    waves["v(bl)"] = np.full_like(time, VDD)
    waves["v(blb)"] = np.full_like(time, VDD - 0.1)
    waves["i(vcore)"] = np.full_like(time, -1e-4)
    waves["i(vcol)"] = np.full_like(time, 0.5e-4)
    waves["i(vtiming)"] = np.full_like(time, 0.3e-4)
    waves["i(vio)"] = np.full_like(time, 0.2e-4)
    waves["v(rst_n)"] = edge(time, 8 * NS)
    waves["v(ready)"] = edge(time, 9 * NS)
    waves["v(cal_fail)"] = np.zeros_like(time)
    # errors = 3, compared = 500 (0b0111110100)
    for index in range(10):
        waves[f"v(errors{index})"] = np.full_like(time, VDD if (3 >> index) & 1 else 0.0)
        waves[f"v(compared{index})"] = np.full_like(time, VDD if (500 >> index) & 1 else 0.0)
    for name in ("c", "first_a", "first_b"):
        for index in range(4):
            waves[f"v({name}{index})"] = np.zeros_like(time)
    for index in range(2, 16):
        waves[f"v(dout{index})"] = waves["v(dout0)"]
    write_raw(tmp_path / "macro.raw", waves)
    assert post.main([str(tmp_path / "macro.raw"), "--vdd", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["read_errors"] == "15"
    assert float(printed["access_ns"]) == pytest.approx(2.5, abs=0.01)
    assert float(printed["split_mv"]) == pytest.approx(90, abs=1)
    assert float(printed["bl_split_mv"]) == pytest.approx(100, abs=1)
    assert float(printed["latch_follow_pct"]) == pytest.approx(90, abs=1)
    assert float(printed["read_energy_col_pj"]) == pytest.approx(0.9, rel=1e-2)


def test_garbled_and_missing_inputs_fail(tmp_path, time):
    with pytest.raises(post.MeasureError):
        post.vector({"time": time}, "v(se)")
    waves = two_reads(time)
    waves["v(se)"] = np.zeros_like(time)
    waves["v(latch)"] = waves["v(latch_b)"] = np.full_like(time, VDD)
    with pytest.raises(post.MeasureError):
        post.sense_splits(waves, post.read_windows(waves, LEVEL), VDD)
    broken = tmp_path / "broken.raw"
    broken.write_bytes(b"Title: x\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\nBinary:\n" + b"\0" * 24)
    with pytest.raises(post.MeasureError):
        post.read_raw(broken)
    assert post.main([str(tmp_path / "absent.raw"), "--vdd", "1.8"]) != 0
    truncated = pathlib.Path(__file__).parent / "cases" / "macro_truncated.raw"
    with pytest.raises(post.MeasureError):
        post.read_raw(truncated)
    assert post.main([str(truncated), "--vdd", "1.8"]) != 0
    assert post.main([str(truncated)]) != 0
