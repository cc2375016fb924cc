# ==============================================================================
# test_thd.py  cases of the coherent THD measurement
# ==============================================================================

import math

import numpy as np
import pytest

import make_cases
import thd

FIGURES = {"thd_dbc", "h2_dbc", "h3_dbc", "fund_vpk"}
ARGS    = ("--f0", 20e3, "--periods", 4, "--harmonics", 9)


def expected_thd(levels, highest):
    return 10 * math.log10(sum(10 ** (level / 10) for harmonic, level in levels.items() if harmonic <= highest))


def record(name):
    time, vout = thd.read_columns(make_cases.HERE / name / "thd.dat", 2).T
    return time, vout


# ------------------------------------------------------------------------------
# Known tones
# ------------------------------------------------------------------------------

def test_known_tone(bench, case):
    figures = bench("thd").figures(case("thd_known"), *ARGS)
    assert set(figures) == FIGURES
    assert figures["thd_dbc"]  == pytest.approx(expected_thd(make_cases.THD_TONES["thd_known"], 9), abs=0.2)
    assert figures["h2_dbc"]   == pytest.approx(-60, abs=0.2)
    assert figures["h3_dbc"]   == pytest.approx(-66, abs=0.2)
    assert figures["fund_vpk"] == pytest.approx(0.6, rel=1e-3)


def test_swapped_harmonics(bench, case):
    figures = bench("thd").figures(case("thd_swapped"), *ARGS)
    assert figures["thd_dbc"] == pytest.approx(expected_thd(make_cases.THD_TONES["thd_swapped"], 9), abs=0.2)
    assert figures["h2_dbc"]  == pytest.approx(-66, abs=0.2)
    assert figures["h3_dbc"]  == pytest.approx(-60, abs=0.2)


@pytest.mark.parametrize("highest", [3, 9, 10])
def test_highest_harmonic_counted(highest):
    figures = thd.harmonic_distortion(*record("thd_known"), 20e3, 4, highest)
    assert figures["thd_dbc"] == pytest.approx(expected_thd(make_cases.THD_TONES["thd_known"], highest), abs=0.2)


def test_uniform_grid():
    time = np.arange(5 * 1000 + 1) * 50e-9
    vout = 0.9 + 0.5 * np.cos(2 * math.pi * 20e3 * time) + 0.5e-3 * np.cos(4 * math.pi * 20e3 * time)
    figures = thd.harmonic_distortion(time, vout, 20e3, 4, 9)
    assert figures["thd_dbc"]  == pytest.approx(-60, abs=0.01)
    assert figures["fund_vpk"] == pytest.approx(0.5, rel=1e-4)


def test_settling_period_left_out(bench, case):
    known = bench("thd").figures(case("thd_known"), *ARGS)
    settling = bench("thd").figures(case("thd_settling"), *ARGS)
    assert settling == pytest.approx(known, abs=0.01)


def test_shorter_settle_accepts_short_record(bench, case):
    figures = bench("thd").figures(case("thd_short"), *ARGS, "--settle", 0.5)
    assert figures["h2_dbc"] == pytest.approx(-60, abs=0.2)


# ------------------------------------------------------------------------------
# Broken data
# ------------------------------------------------------------------------------

def test_short_record_fails(bench, case):
    assert "record spans 4.5 periods" in bench("thd").refuses(case("thd_short"), *ARGS)


def test_missing_file_fails(bench, tmp_path):
    assert "thd.dat" in bench("thd").refuses(tmp_path, *ARGS)


def test_cut_row_fails(bench, case, tmp_path):
    text = (case("thd_known") / "thd.dat").read_text()
    (tmp_path / "thd.dat").write_text(text[:-3])
    assert "not numeric" in bench("thd").refuses(tmp_path, *ARGS)


def test_nan_fails(bench, tmp_path):
    (tmp_path / "thd.dat").write_text(" 0.0 0.9\n 1e-7 nan\n")
    assert "NaN" in bench("thd").refuses(tmp_path, *ARGS)


def test_record_checks():
    time, vout = record("thd_known")
    with pytest.raises(thd.MeasureError, match="strictly increasing"):
        thd.harmonic_distortion(np.r_[time[:100], time[99:]], np.r_[vout[:100], vout[99:]], 20e3)
    with pytest.raises(thd.MeasureError, match="tone is absent"):
        thd.harmonic_distortion(time, 0.9 + (vout - 0.9) * 1e-3, 20e3)
    with pytest.raises(thd.MeasureError, match="time step"):
        thd.harmonic_distortion(np.r_[time[:-1:20], time[-1]], np.r_[vout[:-1:20], vout[-1]], 20e3)
    with pytest.raises(thd.MeasureError, match="whole number"):
        thd.harmonic_distortion(time, vout, 20e3, periods=2.5)
