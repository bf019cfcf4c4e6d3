import pytest

from lahmon import pinmap

LEF = """VERSION 5.7 ;
MACRO cell
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 100.000 BY 40.000 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 30.000 0.600 31.000 ;
    END
  END a
  PIN b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 70.000 39.500 71.000 40.000 ;
      LAYER met3 ;
        RECT 10.000 10.000 11.000 11.000 ;
    END
  END b
  PIN c
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met5 ;
        RECT 99.000 4.000 100.000 6.000 ;
    END
  END c
  PIN d
    DIRECTION INPUT ;
    PORT
      LAYER met4 ;
        RECT 20.000 0.100 20.400 0.500 ;
    END
  END d
END cell
"""


def test_known_pins_sides_and_positions():
    name, size, pins = pinmap.read_lef(LEF)
    assert name == "cell" and size == (100.0, 40.0)
    rows = {row[0]: row for row in pinmap.table(size, pins)}
    assert rows["a"][1:] == ("input", "left", 30.5, "met2")
    # the first rectangle names the place, not the later one inside
    assert rows["b"][1:] == ("output", "top", 70.5, "met4")
    assert rows["c"][1:] == ("inout", "right", 5.0, "met5")
    assert rows["d"][2:4] == ("bottom", 20.2)


def test_rows_ordered_by_side_then_position():
    name, size, pins = pinmap.read_lef(LEF)
    assert [row[0] for row in pinmap.table(size, pins)] == ["a", "d", "c", "b"]
    assert [row[0] for row in pinmap.table(size, list(reversed(pins)))] == ["a", "d", "c", "b"]


def test_width_and_height_not_swapped():
    # a pin at x = 70 on the top only fits if the width is 100, not 40
    name, size, pins = pinmap.read_lef(LEF.replace("SIZE 100.000 BY 40.000", "SIZE 40.000 BY 100.000"))
    with pytest.raises(pinmap.PinMapError):
        pinmap.table(size, pins)


def test_pin_inside_the_outline_is_refused():
    text = LEF.replace("RECT 0.000 30.000 0.600 31.000", "RECT 5.000 30.000 5.600 31.000")
    name, size, pins = pinmap.read_lef(text)
    with pytest.raises(pinmap.PinMapError, match="inside"):
        pinmap.table(size, pins)


@pytest.mark.parametrize("old,new", [
    ("SIZE 100.000 BY 40.000 ;", ""),
    ("RECT 0.000 30.000 0.600 31.000 ;", "RECT 0.000 30.000 0.600 ;"),
    ("RECT 0.000 30.000 0.600 31.000 ;", "RECT 0.000 3x.000 0.600 31.000 ;"),
    ("RECT 0.000 30.000 0.600 31.000 ;", ""),
    ("  END c\n", ""),
    (LEF, ""),
])
def test_garbled_lef_fails(old, new):
    with pytest.raises(pinmap.PinMapError):
        pinmap.read_lef(LEF.replace(old, new))


def test_missing_file_fails(tmp_path, capsys):
    assert pinmap.main([str(tmp_path / "none.lef"), "-"]) == 1
    assert "none.lef" in capsys.readouterr().err
