# ==============================================================================
# test_gm.py  cases of the gm variation measurement
# ==============================================================================

import numpy as np
import pytest

import gm
import make_cases

FIGURES = {"variation_pct", "gm_min_us", "gm_max_us", "vcm_at_min_v", "vcm_at_max_v"}


def measure(folder, vdd):
    return gm.gm_variation(*gm.read_gm(folder / "gm.dat"), vdd)


# ------------------------------------------------------------------------------
# Known curves
# ------------------------------------------------------------------------------

def test_known_curve(bench, case):
    figures = bench("gm").figures(case("gm_known"), vdd=1.8)
    assert set(figures) == FIGURES
    assert figures["variation_pct"] == pytest.approx(100 * (160 - 96) / 96, rel=1e-5)
    assert figures["gm_min_us"]     == pytest.approx(96, rel=1e-5)
    assert figures["gm_max_us"]     == pytest.approx(160, rel=1e-5)
    assert figures["vcm_at_min_v"]  == pytest.approx(0.1, abs=1e-6)
    assert figures["vcm_at_max_v"]  == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("name, vcm_at_min, vcm_at_max", [("gm_rising", 0.1, 1.7), ("gm_falling", 1.7, 0.1)])
def test_either_end_high(case, name, vcm_at_min, vcm_at_max):
    figures = measure(case(name), 1.8)
    assert figures["variation_pct"] == pytest.approx(15.0, rel=1e-6)
    assert figures["gm_min_us"]     == pytest.approx(200, rel=1e-6)
    assert figures["gm_max_us"]     == pytest.approx(230, rel=1e-6)
    assert figures["vcm_at_min_v"]  == pytest.approx(vcm_at_min, abs=1e-6)
    assert figures["vcm_at_max_v"]  == pytest.approx(vcm_at_max, abs=1e-6)


def test_sum_of_both_pairs(case):
    vcm, gm_n, gm_p = gm.read_gm(case("gm_sign") / "gm.dat")
    assert gm.gm_variation(vcm, gm_n, gm_p, 1.62)["variation_pct"] == pytest.approx(100 / 3, rel=1e-6)
    assert gm.gm_variation(vcm, gm_n, -gm_p, 1.62)["variation_pct"] == pytest.approx(50, rel=1e-6)


def test_negative_total_fails(case):
    vcm, gm_n, gm_p = make_cases.gm_known()
    with pytest.raises(gm.MeasureError, match="not positive"):
        gm.gm_variation(vcm, gm_n, -gm_p, 1.8)


# ------------------------------------------------------------------------------
# Supply and window
# ------------------------------------------------------------------------------

def test_window_follows_supply(bench, case):
    figures = bench("gm").figures(case("gm_sign"), vdd=1.62)
    assert figures["variation_pct"] == pytest.approx(100 / 3, rel=1e-5)
    assert figures["vcm_at_max_v"]  == pytest.approx(1.52, abs=1e-6)


def test_vdd_argument_wins(bench, case):
    figures = bench("gm").figures(case("gm_sign"), "--vdd", 1.62, vdd=1.8)
    assert figures["variation_pct"] == pytest.approx(100 / 3, rel=1e-5)


def test_supply_beyond_sweep_fails(bench, case):
    assert "does not cover 1.7 V" in bench("gm").refuses(case("gm_sign"), vdd=1.8)


def test_no_supply_fails(bench, case):
    assert "SIGNOFF_VDD" in bench("gm").refuses(case("gm_known"))


# ------------------------------------------------------------------------------
# Broken data
# ------------------------------------------------------------------------------

def test_cut_row_fails(bench, case):
    assert "line 65 has 2 columns" in bench("gm").refuses(case("gm_cut"), vdd=1.8)
    with pytest.raises(gm.MeasureError, match="columns"):
        gm.read_gm(case("gm_cut") / "gm.dat")


def test_short_sweep_fails(bench, case):
    assert "does not cover 1.7 V" in bench("gm").refuses(case("gm_short"), vdd=1.8)
    with pytest.raises(gm.MeasureError, match="does not cover"):
        measure(case("gm_short"), 1.8)


def test_missing_file_fails(bench, tmp_path):
    assert "gm.dat" in bench("gm").refuses(tmp_path, vdd=1.8)
    with pytest.raises(gm.MeasureError, match="cannot read"):
        gm.read_gm(tmp_path / "gm.dat")


def test_no_run_folder_fails(bench):
    assert "SIGNOFF_DIR" in bench("gm").refuses(None, vdd=1.8)


@pytest.mark.parametrize("text, message", [
    ("",                                         "no data"),
    (" 0.1 1e-4 0.1 1e-4\n 0.2 nan 0.2 1e-4\n",  "NaN"),
    (" 0.1 1e-4 0.1 1e-4\n 0.2 1e-4 0.3 1e-4\n", "columns 1 and 3 differ"),
    (" 0.1 1e-4 0.1 1e-4\n 0.2 1e-4 0.2 x\n",    "not numeric"),
])
def test_unreadable_file_fails(tmp_path, text, message):
    (tmp_path / "gm.dat").write_text(text)
    with pytest.raises(gm.MeasureError, match=message):
        gm.read_gm(tmp_path / "gm.dat")


def test_sweep_checks():
    vcm, gm_n, gm_p = make_cases.gm_known()
    with pytest.raises(gm.MeasureError, match="strictly increasing"):
        gm.gm_variation(np.r_[vcm[:10], vcm[9:]], np.r_[gm_n[:10], gm_n[9:]], np.r_[gm_p[:10], gm_p[9:]], 1.8)
    with pytest.raises(gm.MeasureError, match="step of 50 mV"):
        gm.gm_variation(vcm[::2], gm_n[::2], gm_p[::2], 1.8)
    with pytest.raises(gm.MeasureError, match="does not cover 0.1 V"):
        gm.gm_variation(vcm[1:], gm_n[1:], gm_p[1:], 1.8)
    with pytest.raises(gm.MeasureError, match="one length"):
        gm.gm_variation(vcm, gm_n[1:], gm_p, 1.8)
