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


def test_split_is_taken_at_sense_enable_and_smallest_wins(time):
    waves = two_reads(time)
    # bl flat, blb falls 1 mV/ps from the clock edge; se fires 60 ps and 90 ps after it
    waves["v(bl)"] = np.full_like(time, VDD)
    blb = np.full_like(time, VDD)
    for rise in (10, 30):
        after = (time > rise * NS) & (time < (rise + 1) * NS)
        blb[after] = VDD - (time[after] - rise * NS) * 1e9
    waves["v(blb)"] = blb
    for first, second in ((60e-12, 90e-12), (90e-12, 60e-12)):
        waves["v(se)"] = (edge(time, 10 * NS + first, width=1e-12) - edge(time, 15 * NS)
                          + edge(time, 30 * NS + second, width=1e-12) - edge(time, 35 * NS))
        splits = post.sense_splits(waves, post.read_windows(waves, LEVEL), LEVEL)
        assert min(splits) == pytest.approx(0.060, abs=0.002)
        assert max(splits) == pytest.approx(0.090, abs=0.002)


def test_energy_sign_and_scale(time):
    waves = two_reads(time)
    # the supply delivers 1 mA, so the source current is -1 mA: 10 ns at 1.8 V is 18 pJ
    waves["i(vcore)"] = np.full_like(time, -1e-3)
    energy = post.cycle_energy(waves, post.read_windows(waves, LEVEL), VDD)
    assert energy == pytest.approx(18e-12, rel=1e-3)


def test_calibration_cycles_counts_rising_edges_to_ready(time):
    waves = two_reads(time)
    waves["v(rst_n)"] = edge(time, 8 * NS)
    waves["v(ready)"] = edge(time, 36 * NS)
    assert post.calibration_cycles(waves, LEVEL) == 3


def test_main_adds_missing_compares_to_errors(tmp_path, time, capsys):
    waves = two_reads(time)
    waves["v(se)"] = edge(time, 10.1 * NS) - edge(time, 15 * NS) + edge(time, 30.1 * NS) - edge(time, 35 * NS)
    waves["v(bl)"] = np.full_like(time, VDD)
    waves["v(blb)"] = np.full_like(time, VDD - 0.1)
    waves["i(vcore)"] = np.full_like(time, -1e-4)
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
    assert float(printed["split_mv"]) == pytest.approx(100, abs=1)


def test_garbled_and_missing_inputs_fail(tmp_path, time):
    with pytest.raises(post.MeasureError):
        post.vector({"time": time}, "v(se)")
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
