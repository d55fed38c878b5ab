import gdstk
import pytest

from coqara.pins import PinError, pins


def _macro(path, labels):
    library = gdstk.Library()
    top = library.new_cell("macro")
    top.add(gdstk.rectangle((-10, 0), (10, 40), layer=70, datatype=20))
    top.add(gdstk.rectangle((-12, 0), (-11, 5), layer=70, datatype=20))
    for text, (x, y), layer in labels:
        top.add(gdstk.Label(text, (x, y), layer=layer, texttype=5))
    library.write_gds(str(path))
    return path


def test_positions_from_the_lower_left_corner(tmp_path):
    gds = _macro(tmp_path / "macro.gds", [("a", (0, 20), 70), ("b", (-11.5, 1), 70)])
    size, rows = pins(gds, "macro", ["a", "b"])
    assert size == pytest.approx((22, 40))
    assert rows[0] == ["a", "met3", pytest.approx(2), pytest.approx(0), pytest.approx(22), pytest.approx(40)]
    assert rows[1][2:] == [pytest.approx(0), pytest.approx(0), pytest.approx(1), pytest.approx(5)]


def test_missing_label_fails(tmp_path):
    gds = _macro(tmp_path / "macro.gds", [("a", (0, 20), 70)])
    with pytest.raises(PinError, match="no label for b"):
        pins(gds, "macro", ["a", "b"])


def test_label_off_its_metal_fails(tmp_path):
    gds = _macro(tmp_path / "macro.gds", [("a", (0, 20), 69)])
    with pytest.raises(PinError, match="lies on no met2"):
        pins(gds, "macro", ["a"])
