# ==============================================================================
# test_zener_loop.py  cases of the zener loop margin window
# ==============================================================================

import math
import shutil

import numpy as np
import pytest

import zener_cases
import zener_loop
from pole_loops import exact_crossing

FIGURES = {"window_pm_deg", "window_pm_vcm_v", "window_low_v", "window_high_v", "window_has_mid"}


def exact_margin(name):
    """Phase margin in deg of a case block."""
    return exact_crossing(*zener_cases.BLOCKS[name])[1]


def measure(folder, vdd=zener_cases.VDD):
    return zener_loop.margin_window(*zener_loop.read_zener(folder), vdd)


# ------------------------------------------------------------------------------
# Known loops
# ------------------------------------------------------------------------------

def test_exact_margins_are_apart():
    tight, medium, wide, weak = (exact_margin(name) for name in ("tight", "medium", "wide", "weak"))
    assert 55 < tight < 65 < medium < wide
    assert weak < tight - 10


def test_cases_are_current(tmp_path):
    zener_cases.make(tmp_path)
    for folder in sorted(zener_cases.HERE.glob("zener_*/")):
        for path in sorted(folder.iterdir()):
            made = (tmp_path / folder.name / path.name).read_text()
            assert made == path.read_text(), f"rerun tests/cases/zener_cases.py ({folder.name}/{path.name})"


def test_known_margin(bench, case):
    figures = bench("zener_loop").figures(case("zener_known"), vdd=1.8)
    assert set(figures) == FIGURES
    assert figures["window_pm_deg"]   == pytest.approx(exact_margin("tight"), abs=0.5)
    assert figures["window_pm_vcm_v"] == pytest.approx(1.2)
    assert figures["window_low_v"]    == pytest.approx(0.55)
    assert figures["window_high_v"]   == pytest.approx(1.375)
    assert figures["window_has_mid"]  == 1


def test_loop_below_window_gain_is_left_out(case):
    # At 0.525 V the loop crosses unity with a poor margin, but its gain at 1 kHz is under 10 dB.
    blocks, vcm = zener_loop.read_zener(case("zener_known"))
    index = int(np.flatnonzero(np.isclose(vcm, 0.525))[0])
    freq, gain = blocks[index]
    assert 0 < zener_loop.gain_db_at(freq, gain, 1e3) < 10
    assert zener_loop.unity_crossing(freq, gain)[1] < exact_margin("tight") - 10


@pytest.mark.parametrize("name, weakest", [("zener_ab", 0.6), ("zener_ba", 1.3)])
def test_worst_of_two_in_either_order(bench, case, name, weakest):
    figures = bench("zener_loop").figures(case(name), vdd=1.8)
    assert figures["window_pm_deg"]   == pytest.approx(exact_margin("tight"), abs=0.5)
    assert figures["window_pm_vcm_v"] == pytest.approx(weakest)
    assert figures["window_low_v"]    == pytest.approx(0.55)
    assert figures["window_high_v"]   == pytest.approx(1.375)


def test_window_that_misses_mid(bench, case):
    figures = bench("zener_loop").figures(case("zener_outside"), vdd=1.8)
    assert figures["window_has_mid"]  == 0
    assert figures["window_low_v"]    == pytest.approx(0.2)
    assert figures["window_high_v"]   == pytest.approx(0.6)
    assert figures["window_pm_deg"]   == pytest.approx(exact_margin("tight"), abs=0.5)
    assert figures["window_pm_vcm_v"] == pytest.approx(0.45)


def test_gain_at_window_frequency():
    freq = np.logspace(2, 6, 41)
    gain = zener_cases.loop_gain("tight", freq)
    assert zener_loop.gain_db_at(freq, gain, 1e3) == pytest.approx(20 * math.log10(25), abs=0.01)


# ------------------------------------------------------------------------------
# Broken data
# ------------------------------------------------------------------------------

def test_truncated_sweep_fails(bench, case):
    assert "frequency grid" in bench("zener_loop").refuses(case("zener_cut"), vdd=1.8)


def test_row_cut_mid_line_fails(bench, case, tmp_path):
    text = (case("zener_known") / "zener_loop.txt").read_text()
    (tmp_path / "zener_loop.txt").write_text(text[:-30])
    shutil.copy(case("zener_known") / "zener_loop_cm.txt", tmp_path)
    assert "columns" in bench("zener_loop").refuses(tmp_path, vdd=1.8)


def test_missing_loop_file_fails(bench, case, tmp_path):
    shutil.copy(case("zener_known") / "zener_loop_cm.txt", tmp_path)
    assert "zener_loop.txt" in bench("zener_loop").refuses(tmp_path, vdd=1.8)


def test_missing_cm_file_fails(bench, case, tmp_path):
    shutil.copy(case("zener_known") / "zener_loop.txt", tmp_path)
    assert "zener_loop_cm.txt" in bench("zener_loop").refuses(tmp_path, vdd=1.8)


def test_empty_cm_file_fails(bench, case, tmp_path):
    shutil.copy(case("zener_known") / "zener_loop.txt", tmp_path)
    (tmp_path / "zener_loop_cm.txt").write_text("\n")
    assert "no data" in bench("zener_loop").refuses(tmp_path, vdd=1.8)


def test_cm_count_mismatch_fails(bench, case, tmp_path):
    shutil.copy(case("zener_known") / "zener_loop.txt", tmp_path)
    levels = (case("zener_known") / "zener_loop_cm.txt").read_text().split()
    (tmp_path / "zener_loop_cm.txt").write_text(" ".join(levels[:-1]) + "\n")
    assert "66 AC sweeps but 65" in bench("zener_loop").refuses(tmp_path, vdd=1.8)


def test_no_supply_fails(bench, case):
    assert "SIGNOFF_VDD" in bench("zener_loop").refuses(case("zener_known"))


def test_other_supply_fails(bench, case):
    assert "VDD/2" in bench("zener_loop").refuses(case("zener_known"), vdd=1.62)


def test_no_window_leaves_margin_unmeasured(bench, case, tmp_path):
    blocks, vcm = zener_loop.read_zener(case("zener_known"))
    quiet = np.vstack([np.column_stack([freq, 1e-3 * gain.real, 1e-3 * gain.imag]) for freq, gain in blocks])
    np.savetxt(tmp_path / "zener_loop.txt", quiet)
    shutil.copy(case("zener_known") / "zener_loop_cm.txt", tmp_path)
    done = bench("zener_loop").start(tmp_path, vdd=1.8)
    assert done.returncode == 0
    assert done.stdout.split() == ["window_has_mid", "=", "0"]
    assert "never regulates" in done.stderr


def test_wrong_sign_inside_window_fails(case):
    blocks, vcm = zener_loop.read_zener(case("zener_known"))
    flipped = [(freq, -gain) for freq, gain in blocks]
    with pytest.raises(zener_loop.MeasureError, match="sign"):
        zener_loop.margin_window(flipped, vcm, 1.8)


def test_window_loop_without_crossing_fails(case):
    # A sweep inside the window that ends above unity gain must not be taken as open.
    blocks, vcm = zener_loop.read_zener(case("zener_known"))
    short = [(freq[:31], gain[:31]) for freq, gain in blocks]
    with pytest.raises(zener_loop.MeasureError, match="no crossing"):
        zener_loop.margin_window(short, vcm, 1.8)


def test_sweep_short_of_rail_fails(case):
    blocks, vcm = zener_loop.read_zener(case("zener_known"))
    with pytest.raises(zener_loop.MeasureError, match="not 0.1 V to 1.7 V"):
        zener_loop.margin_window(blocks[:-2], vcm[:-2], 1.8)
