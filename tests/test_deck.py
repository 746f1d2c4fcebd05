import pytest

from casefiles import CASES
from poisebank.deck import DeckError, params


def test_known_values():
    found = params(CASES / "deck_params.sp")
    assert found["vdd"] == pytest.approx(1.08, abs=1e-12)
    assert found["stair_first"] == pytest.approx(-0.039, abs=1e-12)
    assert found["stair_step"] == pytest.approx(0.002, abs=1e-12)
    assert found["period"] == pytest.approx(20e-9, rel=1e-12, abs=0)
    assert found["width"] == pytest.approx(1.5e-12, rel=1e-12, abs=0)
    assert found["gap"] == pytest.approx(2e6, abs=1e-6)
    assert found["tiny"] == pytest.approx(100e-15, rel=1e-12, abs=0)
    assert found["count"] == 40
    assert "ignored" not in found and "twice" not in found


def test_milli_is_not_mega():
    found = params(CASES / "deck_milli_mega.sp")
    assert found["a"] == pytest.approx(1e-3, rel=1e-12, abs=0)
    assert found["b"] == pytest.approx(1e6, abs=1e-6)


def test_missing_deck(tmp_path):
    with pytest.raises(DeckError):
        params(tmp_path / "absent.sp")


@pytest.mark.parametrize("name", ["deck_formula.sp", "deck_word.sp", "deck_empty_value.sp", "deck_no_name.sp"])
def test_not_a_plain_number(name):
    with pytest.raises(DeckError):
        params(CASES / name)
