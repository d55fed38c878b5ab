import pytest

from coqara import compression, model


def test_each_level_replaces_the_default_once():
    text = f"* bench\n{compression.LEVEL_LINE}\nVrf a 0 sin(0 {{a_rf}} 1g)\n"
    deck = compression.level_deck(text, 0.065)
    assert ".param f_rf=2.44g f_lo=2.34g a_rf=0.065\n" in deck
    assert "a_rf=2.5m" not in deck


def test_a_deck_without_the_level_line_fails():
    with pytest.raises(model.ModelError, match="a_rf"):
        compression.level_deck("* bench\n.param a_rf=1m\n", 0.01)


def test_the_committed_deck_takes_the_levels():
    from pathlib import Path
    text = (Path(__file__).parents[1] / "benches" / "compression.sp").read_text()
    assert "a_rf=0.085" in compression.level_deck(text, 0.085)
    assert list(compression.LEVELS) == sorted(compression.LEVELS)
