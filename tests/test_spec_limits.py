import pytest

from brenka import spec_limits

LIMITS = """
[[spec]]
name = "pin_access"
min = 2

[[spec]]
name = "block_pin_access"
max = 0
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def test_rows_give_their_bounds(limits):
    assert spec_limits.bound(limits, "pin_access") == (2, None)
    assert spec_limits.bound(limits, "block_pin_access") == (None, 0)


def test_value_at_each_bound_meets_it_and_one_past_misses():
    assert spec_limits.verdict(2, 2, None)[1]
    assert not spec_limits.verdict(1, 2, None)[1]
    assert spec_limits.verdict(0, None, 0)[1]
    assert not spec_limits.verdict(1, None, 0)[1]


@pytest.mark.parametrize("text", ["[[spec]\nname =", '[[spec]]\nname = "pin_access"\n', LIMITS + LIMITS])
def test_garbled_unbounded_or_doubled_rows_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(spec_limits.LimitError):
        spec_limits.bound(path, "pin_access")


def test_missing_file_or_row_fails(tmp_path, limits):
    with pytest.raises(spec_limits.LimitError):
        spec_limits.bound(tmp_path / "none.toml", "pin_access")
    with pytest.raises(spec_limits.LimitError):
        spec_limits.bound(limits, "nokit_row")
