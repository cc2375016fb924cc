# ==============================================================================
# test_loop.py  cases of the unity-gain frequency and phase margin
# ==============================================================================

import math
import shutil

import numpy as np
import pytest

import loop
import make_cases
from pole_loops import exact_crossing

FIGURES = {"ugf_mhz", "pm_deg", "ugf_vcm_v", "pm_vcm_v", "ugf_spread_pct", "ugf_spread_tone_pct", "gain_20k_db",
           "gain_vcm_v"}
VDD     = 1.8


def gain_20k(name):
    """|T| in dB of a case block at 20 kHz."""
    return 20 * math.log10(abs(make_cases.loop_gain(name, np.array([20e3]))[0]))


def spread(*names):
    ugf = [exact(name)[0] for name in names]
    return 100 * (max(ugf) - min(ugf)) / min(ugf)


def exact(name):
    """UGF in MHz and PM in deg of a case block."""
    unity, margin = exact_crossing(*make_cases.LOOP_BLOCKS[name])
    return unity / (2 * math.pi) / 1e6, margin


def sweep(name, points=181):
    freq = np.logspace(0, 9, points)
    return freq, make_cases.loop_gain(name, freq)


# ------------------------------------------------------------------------------
# Known transfer functions
# ------------------------------------------------------------------------------

def test_exact_values_are_plausible():
    ugf, margin = exact("slow")
    assert 9 < ugf < 10 and 70 < margin < 75
    assert 53.9 < gain_20k("slow") < 54.0 and 59.9 < gain_20k("fast") < 60.0 and 39.9 < gain_20k("lean") < 40.0
    assert 50 < spread("slow", "fast") < 52.5


def test_known_transfer_function(bench, case):
    figures = bench("loop").figures(case("loop_single"), vdd=VDD)
    ugf, margin = exact("slow")
    assert set(figures) == FIGURES
    assert figures["ugf_mhz"]             == pytest.approx(ugf, rel=0.01)
    assert figures["pm_deg"]              == pytest.approx(margin, abs=0.5)
    assert figures["ugf_vcm_v"]           == pytest.approx(0.3)
    assert figures["pm_vcm_v"]            == pytest.approx(0.3)
    assert figures["ugf_spread_pct"]      == pytest.approx(0, abs=1e-9)
    assert figures["ugf_spread_tone_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["gain_20k_db"]         == pytest.approx(gain_20k("slow"), abs=0.05)


@pytest.mark.parametrize("name", ["loop_ab", "loop_ba"])
def test_worst_of_two_in_either_order(bench, case, name):
    figures = bench("loop").figures(case(name), vdd=VDD)
    assert figures["ugf_mhz"]             == pytest.approx(exact("slow")[0], rel=0.01)
    assert figures["ugf_vcm_v"]           == pytest.approx(0.3)
    assert figures["pm_deg"]              == pytest.approx(exact("fast")[1], abs=0.5)
    assert figures["pm_vcm_v"]            == pytest.approx(1.5)
    assert figures["ugf_spread_pct"]      == pytest.approx(spread("slow", "fast"), rel=0.02)
    assert figures["ugf_spread_tone_pct"] == pytest.approx(spread("slow", "fast"), rel=0.02)
    assert figures["gain_20k_db"]         == pytest.approx(gain_20k("slow"), abs=0.05)
    assert figures["gain_vcm_v"]          == pytest.approx(0.3)


@pytest.mark.parametrize("name", ["loop_tone", "loop_tone_rev"])
def test_gain_only_over_the_tone_range(bench, case, name):
    figures = bench("loop").figures(case(name), vdd=VDD)
    assert figures["gain_20k_db"]    == pytest.approx(gain_20k("slow"), abs=0.05)
    assert figures["gain_vcm_v"]     == pytest.approx(0.9)
    assert figures["ugf_spread_pct"] == pytest.approx(spread("lean", "fast"), rel=0.02)
    assert figures["ugf_mhz"]        == pytest.approx(exact("lean")[0], rel=0.01)


@pytest.mark.parametrize("name", ["loop_tone", "loop_tone_rev"])
def test_tone_spread_only_over_the_tone_range(bench, case, name):
    # The lean sweeps at 0.1 V and 1.7 V set the whole-range spread and lie outside the tone's range.
    figures = bench("loop").figures(case(name), vdd=VDD)
    assert figures["ugf_spread_tone_pct"] == pytest.approx(spread("slow", "fast"), rel=0.02)
    assert figures["ugf_spread_tone_pct"] < figures["ugf_spread_pct"]


def test_tone_range_follows_the_supply(bench, case):
    # At 2.6 V the tone spans 0.7 V to 1.9 V, so the sweep misses both ends.
    assert "does not cover the tone's range" in bench("loop").refuses(case("loop_tone"), vdd=2.6)
    figures = bench("loop").figures(case("loop_tone"), "--vdd", 1.4, vdd=2.6)
    assert figures["gain_20k_db"]         == pytest.approx(gain_20k("lean"), abs=0.05)
    assert figures["ugf_spread_tone_pct"] == pytest.approx(spread("lean", "fast"), rel=0.02)


def test_phase_past_minus_180(bench, case):
    figures = bench("loop").figures(case("loop_unstable"), vdd=VDD)
    ugf, margin = exact("unstable")
    assert margin < 0
    assert figures["pm_deg"]   == pytest.approx(margin, abs=0.5)
    assert figures["ugf_mhz"]  == pytest.approx(ugf, rel=0.01)
    assert figures["pm_vcm_v"] == pytest.approx(0.9)


@pytest.mark.parametrize("name", list(make_cases.LOOP_BLOCKS))
def test_fine_sweep(name):
    ugf, margin = loop.unity_crossing(*sweep(name, 1801))
    assert ugf / 1e6 == pytest.approx(exact(name)[0], rel=1e-4)
    assert margin    == pytest.approx(exact(name)[1], abs=0.02)


def test_coarse_sweep():
    freq = np.logspace(0, 9, 19)
    ugf, margin = loop.unity_crossing(freq, make_cases.loop_gain("slow", freq))
    assert ugf / 1e6 == pytest.approx(exact("slow")[0], rel=0.005)
    assert margin    == pytest.approx(exact("slow")[1], abs=0.5)


def test_blocks_split_where_frequency_falls():
    freq, gain = sweep("slow")
    blocks = loop.split_blocks(np.r_[freq, freq, freq[:50]], np.r_[gain, gain, gain[:50]])
    assert [block[0].size for block in blocks] == [181, 181, 50]


# ------------------------------------------------------------------------------
# Broken data
# ------------------------------------------------------------------------------

def test_sweep_short_of_crossing_fails(bench, case):
    error = bench("loop").refuses(case("loop_short"), vdd=VDD)
    assert "sweep 2" in error and "no crossing" in error


def test_missing_loop_file_fails(bench, tmp_path):
    assert "loop.dat" in bench("loop").refuses(tmp_path, vdd=VDD)


def test_no_supply_fails(bench, case):
    assert "SIGNOFF_VDD" in bench("loop").refuses(case("loop_ab"))


def test_missing_cm_file_fails(bench, case, tmp_path):
    shutil.copy(case("loop_ab") / "loop.dat", tmp_path)
    assert "loopcm.dat" in bench("loop").refuses(tmp_path, vdd=VDD)


def test_block_count_mismatch_fails(bench, case, tmp_path):
    shutil.copy(case("loop_ab") / "loop.dat", tmp_path)
    (tmp_path / "loopcm.dat").write_text(" 0 0.3\n")
    assert "2 AC sweeps but 1 common-mode" in bench("loop").refuses(tmp_path, vdd=VDD)


def test_empty_loop_file_fails(bench, case, tmp_path):
    (tmp_path / "loop.dat").write_text("\n")
    shutil.copy(case("loop_ab") / "loopcm.dat", tmp_path)
    assert "no data" in bench("loop").refuses(tmp_path, vdd=VDD)


def test_nan_fails(bench, case, tmp_path):
    lines = (case("loop_ab") / "loop.dat").read_text().splitlines()
    lines[7] = " 5.0e+00 nan 0.0e+00"
    (tmp_path / "loop.dat").write_text("\n".join(lines) + "\n")
    shutil.copy(case("loop_ab") / "loopcm.dat", tmp_path)
    assert "NaN" in bench("loop").refuses(tmp_path, vdd=VDD)


def test_no_blocks_fails():
    with pytest.raises(loop.MeasureError, match="no AC sweep"):
        loop.loop_margins([], [], VDD)


def test_tone_range_with_one_sweep_fails():
    freq, gain = sweep("slow")
    with pytest.raises(loop.MeasureError, match="1 sweeps inside the tone's range"):
        loop.loop_margins([(freq, gain)] * 3, [0.1, 0.9, 1.7], VDD)


def test_sweep_missing_the_tone_fails():
    freq, gain = sweep("slow")
    with pytest.raises(loop.MeasureError, match="misses 2e"):
        loop.gain_at(freq[freq > 1e5], gain[freq > 1e5], 20e3)
    with pytest.raises(loop.MeasureError, match="zero"):
        loop.gain_at(freq, np.where(freq > 1e4, 0, gain), 20e3)


def test_bad_block_checks():
    freq, gain = sweep("slow")
    with pytest.raises(loop.MeasureError, match="fewer than 10"):
        loop.unity_crossing(freq[:9], gain[:9])
    with pytest.raises(loop.MeasureError, match="not above 1"):
        loop.unity_crossing(freq, gain * 1e-5)
    with pytest.raises(loop.MeasureError, match="sign"):
        loop.unity_crossing(freq, -gain)
    with pytest.raises(loop.MeasureError, match="strictly ascending"):
        loop.unity_crossing(np.r_[freq[:5], freq[4:]], np.r_[gain[:5], gain[4:]])
