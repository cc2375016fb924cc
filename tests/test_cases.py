# ==============================================================================
# test_cases.py  generated case data matches make_cases.py
# ==============================================================================

import numpy as np

import make_cases


def numbers(path):
    return np.array([float(word) for word in path.read_text().split()])


def test_cases_are_current(tmp_path):
    make_cases.make(tmp_path)
    made = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.dat"))
    kept = sorted(path.relative_to(make_cases.HERE) for path in make_cases.HERE.rglob("*.dat"))
    assert made == kept, "rerun tests/cases/make_cases.py"
    for name in made:
        assert np.allclose(numbers(tmp_path / name), numbers(make_cases.HERE / name), rtol=1e-8, atol=0), name
