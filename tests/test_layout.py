import collections

import gdstk
import pytest

from layout_modules import ROOT, load

core = load("core")
plot = load("plot")


@pytest.fixture(scope="module")
def pair():
    return core.draw_pair()


@pytest.fixture(scope="module")
def bank():
    return core.draw_bank()


def boxes(cell, layer):
    key = core.LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == key:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return found


def labels(cell):
    return {label.text: tuple(label.origin) for label in cell.labels}


def test_snap_rounds_to_the_grid():
    assert core.snap(0.1234) == pytest.approx(0.125)
    assert core.snap(-0.1226) == pytest.approx(-0.125)
    assert core.snap(1.0) == pytest.approx(1.0)


def test_cuts_fill_a_known_rectangle():
    # 1 um of via1: (1 - 0.17 + 0.17) / 0.32 columns, enclosure 0.085 kept on every side
    positions = core.Drawing.cut_positions("via1", 0.0, 0.0, 1.0, 1.0)
    assert len(positions) == 9
    size, space, margin = core.CUTS["via1"]
    xs = sorted({x for x, _ in positions})
    assert xs[0] >= margin - 1e-9 and xs[-1] + size <= 1.0 - margin + 1e-9
    assert xs[1] - xs[0] == pytest.approx(size + space)
    assert sum(x + size / 2 for x in xs) / len(xs) == pytest.approx(0.5)


def test_cuts_limited_rows_stay_apart():
    positions = core.Drawing.cut_positions("via2", 0.0, 0.0, 10.0, 3.0, rows=3)
    ys = sorted({y for _, y in positions})
    assert len(ys) == 3
    assert min(b - a for a, b in zip(ys, ys[1:])) >= core.CUTS["via2"][0] + core.CUTS["via2"][1] - 1e-9


def test_cuts_refuse_a_rectangle_too_small():
    with pytest.raises(ValueError):
        core.Drawing.cut_positions("via2", 0.0, 0.0, 0.3, 0.3)


def test_empty_rectangle_is_refused():
    with pytest.raises(ValueError):
        core.Drawing("scratch").rect("met1", 0.0, 0.0, 0.001, 1.0)


def test_odd_finger_count_is_refused():
    with pytest.raises(ValueError):
        core.SwitchRow(core.Drawing("scratch"), 0.0, 10.0, [(9, ("a", "b"), "g")])


def test_too_many_units_for_a_segment_are_refused():
    drawing = core.Drawing("scratch")
    row = core.SwitchRow(drawing, 0.0, 11.0, [(10, ("a", "b"), "g")])
    with pytest.raises(ValueError):
        core.draw_mims(drawing, row, row.segments[0], 1, 2)


@pytest.mark.parametrize("cell_name", ["pair", "bank"])
def test_cells_are_mirror_images_about_the_axis(cell_name, request):
    cell = request.getfixturevalue(cell_name)
    shapes = collections.Counter()
    mirrored = collections.Counter()
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        key = (polygon.layer, polygon.datatype)
        shapes[key + (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))] += 1
        mirrored[key + (round(-x1, 3), round(y0, 3), round(-x0, 3), round(y1, 3))] += 1
    assert shapes == mirrored


def test_pair_has_its_fingers_and_dummies(pair):
    diff = boxes(pair, "diff")
    assert len(diff) == 1
    x0, y0, x1, y1 = diff[0]
    assert y1 - y0 == pytest.approx(core.PAIR_FINGER)
    gates = [b for b in boxes(pair, "poly") if b[1] < y0 and b[3] > y1]
    assert len(gates) == 2 * (100 + 1)
    assert all(b[2] - b[0] == pytest.approx(core.GATE_LENGTH) for b in gates)


def test_pair_ports_sit_on_their_sides(pair):
    found = labels(pair)
    assert set(found) == {"dp", "dn", "gp", "gn", "vss"}
    assert found["dp"][0] < 0 < found["dn"][0]
    assert found["gp"][0] < 0 < found["gn"][0]
    assert found["dp"][0] == pytest.approx(-found["dn"][0])
    assert found["gp"][1] < found["vss"][1] < found["dp"][1]


def test_bank_units_are_binary(bank):
    capm = boxes(bank, "capm")
    assert len(capm) == 2 * sum(core.UNITS)
    assert all(b[2] - b[0] == pytest.approx(core.UNIT) and b[3] - b[1] == pytest.approx(core.UNIT) for b in capm)
    plates = boxes(bank, "met3")
    found = labels(bank)
    for bit, count in enumerate(core.UNITS):
        for name in (f"swp{bit}", f"swn{bit}"):
            x, y = found[name]
            plate = [p for p in plates if p[0] <= x <= p[2] and p[1] <= y <= p[3]]
            assert len(plate) == 1
            inside = [c for c in capm if plate[0][0] <= c[0] and c[2] <= plate[0][2]
                      and plate[0][1] <= c[1] and c[3] <= plate[0][3]]
            assert len(inside) == count, name


def test_bank_ports_sit_on_their_sides(bank):
    found = labels(bank)
    expected = {"dp", "dn", "vss"} | {f"trim{bit}" for bit in range(4)}
    expected |= {f"sw{side}{bit}" for side in "pn" for bit in range(4)}
    assert set(found) == expected
    for bit in range(4):
        assert found[f"swp{bit}"][0] < 0 < found[f"swn{bit}"][0]
    assert found["dp"][0] < 0 < found["dn"][0]


def test_units_match_the_schematic():
    text = (ROOT / "spice" / "skitra_bank.spice").read_text()
    sizes = set()
    counts = collections.Counter()
    for line in text.splitlines():
        if "cap_mim_m3_1" in line and not line.startswith("*"):
            fields = dict(field.split("=") for field in line.split() if "=" in field)
            sizes.add((float(fields["w"]), float(fields["l"])))
            counts[line.split()[2]] += 1
    assert sizes == {(core.UNIT, core.UNIT)}
    for bit, count in enumerate(core.UNITS):
        assert counts[f"swp{bit}"] == count
        assert counts[f"swn{bit}"] == count


def test_picture_of_a_small_cell(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("tiny")
    cell.add(gdstk.rectangle((0, 0), (4, 1), layer=68, datatype=20))
    cell.add(gdstk.Label("a", (2, 0.5), layer=68, texttype=5))
    gds = tmp_path / "tiny.gds"
    library.write_gds(gds)
    png = tmp_path / "tiny.png"
    plot.plot(gds, png)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_picture_needs_one_top_cell(tmp_path):
    library = gdstk.Library()
    library.new_cell("one")
    library.new_cell("two")
    gds = tmp_path / "two.gds"
    library.write_gds(gds)
    with pytest.raises(ValueError):
        plot.plot(gds, tmp_path / "two.png")


def test_picture_of_a_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        plot.plot(tmp_path / "missing.gds", tmp_path / "missing.png")
