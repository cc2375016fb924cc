# ==============================================================================
# test_trim.py  cases of the trim search and switch margin
# ==============================================================================

import pytest

import trim
import trim_cases


def read(case, name):
    return (trim_cases.HERE / case / name).read_text()


def test_cases_are_current(tmp_path):
    trim_cases.make(tmp_path)
    for name in trim_cases.cases():
        assert (tmp_path / name).read_text() == (trim_cases.HERE / name).read_text(), "rerun trim_cases.py"


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["trim_known", "trim_reversed"])
def test_nearest_code_at_the_corner_and_at_27c(case):
    tables = trim.cutoff_tables(read(case, "trim_search.log"))
    assert trim.nearest_code(tables["corner"]) == 13
    assert trim.nearest_code(tables["room"]) == 14
    found = tables["corner"][13]
    assert found["f3db_hz"] == pytest.approx(trim_cases.cutoff_hz(13, trim_cases.CORNER_UNITS), rel=1e-9)
    assert found["top_db"] - found["g0_db"] == pytest.approx(0.013, abs=1e-9)


def test_held_code_reads_the_corner_table():
    tables = trim.cutoff_tables(read("trim_known", "trim_search.log"))
    held = trim.nearest_code(tables["room"])
    assert tables["corner"][held]["f3db_hz"] == pytest.approx(500e3 * 46.5 / 48, rel=1e-9)


def test_tie_goes_to_the_lower_code_in_either_order():
    table = {4: {"f3db_hz": 510e3}, 5: {"f3db_hz": 490e3}}
    assert trim.nearest_code(table) == 4
    assert trim.nearest_code(dict(reversed(list(table.items())))) == 4


def test_far_code_is_not_picked():
    table = {code: {"f3db_hz": 400e3 + 10e3 * code} for code in range(32)}
    assert trim.nearest_code(table) == 10
    assert trim.nearest_code(table, 515e3) == 11


@pytest.mark.parametrize("case", ["trim_short", "trim_garbled"])
def test_search_refuses_a_missing_or_failed_code(case):
    with pytest.raises(trim.BenchError):
        trim.cutoff_tables(read(case, "trim_search.log"))


def test_search_refuses_a_repeated_code():
    text = read("trim_known", "trim_search.log")
    line = next(line for line in text.splitlines() if line.startswith("trim_point corner 3 "))
    with pytest.raises(trim.BenchError, match="twice"):
        trim.cutoff_tables(text + line + "\n")


def test_search_refuses_an_empty_log():
    with pytest.raises(trim.BenchError):
        trim.cutoff_tables("")


# ------------------------------------------------------------------------------
# Switch margin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["switch_known", "switch_reversed"])
def test_least_switch_margin_in_either_order(case):
    ratio, level, net = trim.switch_margin(read(case, "trim_switch.log"), trim_cases.LEVELS, trim_cases.NETS)
    assert ratio == pytest.approx(trim_cases.WORST[2], rel=1e-6)
    assert (round(level, 6), net) == trim_cases.WORST[:2]


def test_switch_margin_refuses_a_missing_point():
    with pytest.raises(trim.BenchError, match="lacks"):
        trim.switch_margin(read("switch_short", "trim_switch.log"), trim_cases.LEVELS, trim_cases.NETS)


def test_switch_margin_refuses_a_negative_susceptance():
    lines = read("switch_known", "trim_switch.log").splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("switch_point 0.5 p2_0 "))
    words = lines[index].split()
    words[4] = "-" + words[4]
    lines[index] = " ".join(words)
    with pytest.raises(trim.BenchError, match="positive"):
        trim.switch_margin("\n".join(lines), trim_cases.LEVELS, trim_cases.NETS)


def test_swing_levels_reach_both_ends():
    assert trim.swing_levels(1.62)[0] == pytest.approx(0.1)
    assert trim.swing_levels(1.62)[-1] == pytest.approx(1.52)
    assert trim.swing_levels(1.8)[-1] == pytest.approx(1.7)
    assert len(trim.swing_levels(1.8)) == 17


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def test_default_code_of_the_project():
    assert trim.read_default_code() == 13


def test_default_code_bits_in_order(tmp_path):
    path = tmp_path / "code.sp"
    path.write_text("".join(f"vtrim{bit}  trim{bit}   0       {'{vdd}' if bit in (1, 4) else 0}\n"
                            for bit in range(5)))
    assert trim.read_default_code(path) == 18
    assert trim.code_bits(18) == [0, 1, 0, 0, 1]


@pytest.mark.parametrize("text", ["vtrim0 trim0 0 {vdd}\n",
                                  "".join(f"vtrim{bit} trim{bit} 0 0.9\n" for bit in range(5)),
                                  "".join(f"vtrim{bit} trim{bit} 0 0\n" for bit in range(5)) + "vtrim9 trim9 0 0\n"])
def test_default_code_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "code.sp"
    path.write_text(text)
    with pytest.raises(trim.BenchError):
        trim.read_default_code(path)


def test_default_code_refuses_a_missing_file(tmp_path):
    with pytest.raises(trim.BenchError):
        trim.read_default_code(tmp_path / "none.sp")


@pytest.mark.parametrize("code", [-1, 32, 3.0])
def test_code_out_of_range(code):
    with pytest.raises(trim.BenchError):
        trim.code_bits(code)
