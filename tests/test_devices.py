import pytest

import layout_modules
from layout_modules import load

draw = load("draw")
devices = load("devices")


def boxes(cell, layer):
    return sorted(layout_modules.boxes(cell, layer))


def drawn(kind="nfet_01v8", bar="bottom", nf=3, w=2.0, l=0.15):
    d = draw.Drawing("probe")
    mos = devices.Mos(d, kind, 0, 0, w, l, nf, bar=bar).draw()
    return d.cell, mos


def test_row_length_and_strips():
    cell, mos = drawn()
    assert boxes(cell, "diff") == [(0, 0, 1.61, 2.0)]
    assert mos.sources == [0.145, 1.025]
    assert mos.drains == [0.585, 1.465]


def test_one_gate_finger_a_finger():
    cell, mos = drawn(nf=4)
    fingers = [b for b in boxes(cell, "poly") if round(b[2] - b[0], 3) == 0.15]
    assert len(fingers) == 4
    assert all(b[3] == 2.15 for b in fingers)


@pytest.mark.parametrize("bar, above", [("bottom", False), ("top", True)])
def test_gate_bar_side(bar, above):
    _, mos = drawn(bar=bar)
    x0, y0, x1, y1 = mos.bar_metal()
    assert (y0 > mos.y1) == above
    assert (y1 < mos.y0) == (not above)


def test_implants_by_kind():
    cell, _ = drawn("pfet_01v8", l=0.18)
    assert boxes(cell, "psdm") and not boxes(cell, "nsdm")
    cell, _ = drawn("nfet_g5v0d10v5", l=0.5)
    assert boxes(cell, "hvntm") and boxes(cell, "nsdm")
    cell, _ = drawn()
    assert not boxes(cell, "hvntm")


@pytest.mark.parametrize("kind, nf", [("nokit_fet", 2), ("nfet_01v8", 0)])
def test_bad_device_refused(kind, nf):
    with pytest.raises(ValueError):
        devices.Mos(draw.Drawing("probe"), kind, 0, 0, 1, 0.15, nf)


def test_resistor_marker_sets_length():
    d = draw.Drawing("probe")
    low, high = devices.res_high_po(d, 1.0, 2.0, 5.0)
    assert boxes(d.cell, "rmark") == [(0.825, 2.0, 1.175, 7.0)]
    assert low[3] < 2.0 + 0.1 and high[1] > 7.0 - 0.1
    assert round(low[3] - low[1], 3) == 2.16 == round(high[3] - high[1], 3)
    assert boxes(d.cell, "rpm")[0][2] - boxes(d.cell, "rpm")[0][0] == pytest.approx(1.27)


def test_mim_plates():
    d = draw.Drawing("probe")
    plate, top = devices.mim(d, 0, 0, 5, 4)
    assert boxes(d.cell, "capm") == [(0, 0, 5, 4)]
    assert plate == (-0.2, -0.2, 5.2, 4.2)
    assert top == (0.2, 0.2, 4.8, 3.8)
    assert len(boxes(d.cell, "via3")) > 20
