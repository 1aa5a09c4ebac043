"""Short tests of the psd.5a and lvtn.4b check, on small cells drawn here."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import marker_rules  # noqa: E402

LAYERS = marker_rules.LAYERS


def draw(path, boxes):
    """A cell "case" with the given (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def tap_row(margin):
    return [(LAYERS["tap"], 0.2, margin, 5.0, margin + 0.35), (LAYERS["psdm"], 0.0, 0.0, 5.2, 0.7)]


def lvt_gate(margin):
    return [
        (LAYERS["diff"], 1.0, 1.0, 2.0, 1.86),
        (LAYERS["poly"], 0.7, 1.35, 2.3, 1.5),
        (LAYERS["psdm"], 0.0, 0.0, 0.5, 0.5),
        (LAYERS["lvtn"], 1.0 - margin, 0.8, 2.0 + margin, 2.0),
    ]


def test_tap_at_the_rule_is_clean(tmp_path):
    assert marker_rules.check(draw(tmp_path / "a.gds", tap_row(0.125)), "case")["psd.5a"] == []


def test_tap_too_close_to_the_psdm_edge(tmp_path):
    places = marker_rules.check(draw(tmp_path / "a.gds", tap_row(0.10)), "case")["psd.5a"]
    assert len(places) == 1 and places[0][1] == pytest.approx(0.05)


def test_gate_at_the_rule_is_clean(tmp_path):
    assert marker_rules.check(draw(tmp_path / "a.gds", lvt_gate(0.18)), "case")["lvtn.4b"] == []


def test_gate_too_close_to_the_lvtn_edge(tmp_path):
    places = marker_rules.check(draw(tmp_path / "a.gds", lvt_gate(0.125)), "case")["lvtn.4b"]
    assert sorted(x for x, _ in places) == pytest.approx([0.9375, 2.0625], abs=0.001)


def test_cell_with_nothing_to_check_fails(tmp_path):
    with pytest.raises(SystemExit):
        marker_rules.check(draw(tmp_path / "a.gds", [(LAYERS["poly"], 0, 0, 1, 1)]), "case")
