import pytest

from blotra import datasheet

LIBERTY = """
library (probe) {
  cell (probe_inv) {
    cell_leakage_power : 12.5;
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("1.0, 2.0", "3.0, 5.0");
        }
        cell_fall (t) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.5, 0.5", "0.5, 0.5");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (p) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("1, 1", "1, 1");
        }
        fall_power (p) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("2, 2", "2, 2");
        }
      }
    }
  }
}
"""


def test_interpolation_by_hand():
    # Halfway on both axes: the mean of the four corners, (1 + 2 + 3 + 5) / 4.
    figures = datasheet.kit_figures(LIBERTY, "probe_inv", "Y", "A", 0.2, 0.02)
    assert figures["cell_rise"] == pytest.approx(2.75)
    # A quarter along index_1 at the first load: 1 + 0.25 * (3 - 1).
    assert datasheet.kit_figures(LIBERTY, "probe_inv", "Y", "A", 0.15, 0.01)["cell_rise"] == pytest.approx(1.5)
    assert figures["fall_power"] == pytest.approx(2.0)


def test_point_just_past_the_table_fails():
    with pytest.raises(datasheet.DatasheetError, match="0.301 lies outside index_1"):
        datasheet.kit_figures(LIBERTY, "probe_inv", "Y", "A", 0.301, 0.02)


def test_missing_cell_fails():
    with pytest.raises(datasheet.DatasheetError, match="no cell \\(probe_buf\\)"):
        datasheet.kit_figures(LIBERTY, "probe_buf", "X", "A", 0.2, 0.02)


def test_missing_arc_fails():
    with pytest.raises(datasheet.DatasheetError, match="no arc from B to Y"):
        datasheet.kit_figures(LIBERTY, "probe_inv", "Y", "B", 0.2, 0.02)


def test_garbled_table_fails():
    garbled = LIBERTY.replace('"3.0, 5.0"', '"3.0, five"')
    with pytest.raises(datasheet.DatasheetError, match="garbled values"):
        datasheet.kit_figures(garbled, "probe_inv", "Y", "A", 0.2, 0.02)


def test_unclosed_cell_fails():
    with pytest.raises(datasheet.DatasheetError, match="not closed"):
        datasheet.kit_figures(LIBERTY[:LIBERTY.index("internal_power")], "probe_inv", "Y", "A", 0.2, 0.02)


def test_leakage_and_area():
    assert datasheet.kit_leakage(LIBERTY, "probe_inv") == 12.5
    lef = "MACRO probe_inv\n  CLASS CORE ;\n  SIZE 1.92 BY 3.78 ;\nEND probe_inv\n"
    assert datasheet.lef_area(lef, "probe_inv") == pytest.approx(7.2576)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.lef_area(lef, "probe_buf")
