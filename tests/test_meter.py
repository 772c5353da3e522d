from pathlib import Path

import pytest

from weald import meter

CASES = Path(__file__).parent / "cases"


def reading(name, **options):
    return meter.measure(meter.load(CASES / name), **options)


def test_divider_known_answer():
    result = reading("divider.dat")
    assert result.eff_pct == pytest.approx(50.0, abs=0.01)
    assert result.vout_mean == pytest.approx(0.5, abs=1e-5)
    assert result.ripple_mv == pytest.approx(20.0, abs=0.05)
    assert result.cycles == 100


def test_divider_energy_scale():
    result = reading("divider.dat")
    # 1 mA from 1 V for 100 periods of 500 ns, plus the sine's share
    assert result.e_in_pj == pytest.approx(1e12 * 1.0e-3 * 50e-6 * (1 + 0.5 * 0.02**2), rel=1e-3)


def test_capacitor_energy_is_not_delivered():
    result = reading("capacitor_ramp.dat")
    waves = meter.load(CASES / "capacitor_ramp.dat")
    edges = meter.rising_edges(waves["time"], waves["v(clk)"])
    start, stop = edges[20], edges[120]
    slope = 0.02 / waves["time"][-1]
    v_start, v_stop = 0.74 + slope * start, 0.74 + slope * stop
    e_load = (v_stop**3 - v_start**3) / (3 * slope * 37.5e3)
    e_capacitor = 0.5 * 500e-12 * (v_stop**2 - v_start**2)
    assert result.eff_pct == pytest.approx(100 * e_load / (e_load + e_capacitor), abs=0.005)
    assert result.eff_pct < 99.5


def test_window_starts_after_first_skip_run():
    result = reading("late_first_fire.dat", settle=8, cycles=112, start_after=1e-6)
    # the first fire crosses half swing at 8.1125 us, and the next rising clock edge is the 18th
    assert result.skip_end_us == pytest.approx(8.1125, abs=1e-6)
    assert result.eff_pct == pytest.approx(50.0, abs=0.01)
    with pytest.raises(meter.MeterError, match="131 needed"):
        reading("late_first_fire.dat", settle=8, cycles=113, start_after=1e-6)


def test_settle_count_still_bounds_an_early_fire():
    early = reading("late_first_fire.dat", settle=20, cycles=100, start_after=1e-6)
    assert early.skip_end_us == pytest.approx(8.1125, abs=1e-6)
    with pytest.raises(meter.MeterError, match="131 needed"):
        reading("late_first_fire.dat", settle=20, cycles=110, start_after=1e-6)


def test_no_fire_after_start_fails():
    with pytest.raises(meter.MeterError, match="no fire after"):
        reading("late_first_fire.dat", settle=8, start_after=70e-6)


def test_start_after_needs_fired_column():
    with pytest.raises(meter.MeterError, match="column fired missing"):
        reading("divider.dat", settle=8, start_after=1e-6)


def test_rising_edges_only():
    waves = meter.load(CASES / "divider.dat")
    edges = meter.rising_edges(waves["time"], waves["v(clk)"])
    # half swing is reached 12.5 ns into the rise, and a falling edge would sit at 312.5 ns
    assert edges[0] == pytest.approx(62.5e-9, abs=1e-12)
    assert edges[1] - edges[0] == pytest.approx(500e-9, rel=1e-6)


def test_window_follows_settle_count():
    early = reading("divider.dat", settle=0, cycles=10)
    late = reading("divider.dat", settle=20, cycles=10)
    assert early.eff_pct == pytest.approx(late.eff_pct, abs=0.01)
    with pytest.raises(meter.MeterError, match="rising clock edges"):
        reading("divider.dat", settle=20, cycles=200)


def test_swapped_current_sign_fails():
    with pytest.raises(meter.MeterError, match="input energy"):
        reading("divider_swapped_sign.dat")


def test_truncated_file_fails():
    with pytest.raises(meter.MeterError):
        meter.load(CASES / "divider_truncated.dat")


def test_garbled_file_fails():
    with pytest.raises(meter.MeterError, match="not a number"):
        meter.load(CASES / "divider_garbled.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(meter.MeterError, match="no waveform"):
        meter.load(tmp_path / "conv.dat")


def test_main_exits_nonzero_on_bad_input(capsys):
    assert meter.main([str(CASES / "divider_garbled.dat")]) == 1
    assert "not a number" in capsys.readouterr().err


def test_main_prints_figures(capsys):
    assert meter.main([str(CASES / "divider.dat")]) == 0
    printed = capsys.readouterr().out
    assert "eff_pct = 50" in printed
    assert "vout_mean = 0.5" in printed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_unequal_corners(order):
    corners = [
        meter.Reading(eff_pct=64.0, vout_mean=0.71, ripple_mv=22.0, e_in_pj=1, e_out_pj=1, cycles=100),
        meter.Reading(eff_pct=61.0, vout_mean=0.78, ripple_mv=35.0, e_in_pj=1, e_out_pj=1, cycles=100),
    ]
    worst = meter.worst([corners[index] for index in order])
    assert worst["eff_pct"] == 61.0
    assert worst["ripple_mv"] == 35.0
    assert worst["vout_mean"] == 0.71
