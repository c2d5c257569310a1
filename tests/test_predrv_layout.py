import re

import pytest

from layout_modules import ROOT, load

draw = load("draw")
predrv = load("predrv")


@pytest.fixture(scope="module")
def cell():
    return predrv.draw_predrv()


def shapes(cell, keep):
    found = set()
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        box = (polygon.layer, polygon.datatype, round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))
        if keep(box):
            found.add(box)
    return found


def mirrored(box):
    layer, datatype, x0, y0, x1, y1 = box
    return (layer, datatype, round(-x1, 3), y0, round(-x0, 3), y1)


def test_every_port_is_labelled_once_on_its_edge(cell):
    deck = (ROOT / "spice" / "skitra_predrv.spice").read_text()
    ports = re.search(r"^\.subckt skitra_predrv (.*)$", deck, re.M).group(1).split()
    texts = [label.text for label in cell.labels]
    assert sorted(texts) == sorted(ports)
    (_, bottom), (_, top) = cell.bounding_box()
    origin = {label.text: label.origin for label in cell.labels}
    for name in ("rfin_p", "rfin_n", "en", "tmode", "drive_on"):
        assert origin[name][1] == pytest.approx(bottom, abs=0.5)
    for name in ("gp", "gn", "ip", "in", "trim"):
        assert origin[name][1] == pytest.approx(top, abs=0.5)
    assert origin["rfin_p"][0] == pytest.approx(-origin["rfin_n"][0])
    assert origin["ip"][0] == pytest.approx(-origin["in"][0])


def test_chains_are_mirror_images(cell):
    # the mode decode and its pull-downs on the axis are the only shapes drawn once
    outside = shapes(cell, lambda box: min(abs(box[2]), abs(box[4])) > 13.0 and box[2] * box[4] > 0)
    assert len(outside) > 1000
    assert {mirrored(box) for box in outside} == outside


def test_gates_leave_the_top_edge_wide_on_met3(cell):
    (_, _), (_, top) = cell.bounding_box()
    met3 = shapes(cell, lambda box: box[:2] == draw.LAYERS["met3"] and box[5] == pytest.approx(top))
    widths = sorted(box[4] - box[2] for box in met3)
    assert widths[-2] >= 40.0
