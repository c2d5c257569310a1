import pytest

from layout_modules import ROOT, boxes, load

inj = load("inj")
decap = load("decap")
tank = load("tank")


def mirrored(found):
    return {(-x1, y0, -x0, y1) for x0, y0, x1, y1 in found}


def ports(cell):
    return {(label.text, label.layer): tuple(round(v, 3) for v in label.origin) for label in cell.labels}


def schematic_mim(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            values = dict(word.split("=") for word in words if "=" in word)
            return float(values["w"]), float(values["l"]), int(values.get("m", 1))
    raise AssertionError(f"{name} not in {path}")


@pytest.fixture(scope="module")
def injector():
    return inj.draw_inj()


def test_injector_steering_pair_is_mirrored(injector):
    upper = lambda box: box[1] > inj.STEER_Y - 1.2  # noqa: E731
    for layer in ("diff", "poly", "met1", "met2", "met4", "hvntm", "hvi"):
        found = boxes(injector, layer, upper)
        assert found and mirrored(found) == found, layer


def test_injector_mirror_row_is_symmetric(injector):
    row = lambda box: 0 <= box[1] and box[3] <= inj.MIRROR_FINGER  # noqa: E731
    found = boxes(injector, "diff", row)
    assert len(found) == 1 and mirrored(found) == found
    gates = [box for box in boxes(injector, "poly") if round(box[2] - box[0], 3) == inj.MIRROR_LENGTH
             and box[3] == inj.MIRROR_FINGER + 0.15]
    assert len(gates) == inj.TAIL_FINGERS + inj.DIODE_FINGERS


def test_injector_ports_at_their_edges(injector):
    found = ports(injector)
    (x0, y0), (x1, y1) = injector.bounding_box()
    dp, dn = found[("dp", 71)], found[("dn", 71)]
    assert dp[0] < 0 and dn == (-dp[0], dp[1]) and y1 - dp[1] < 1.0
    ip, n = found[("ip", 70)], found[("in", 70)]
    assert ip[0] < 0 and n == (-ip[0], ip[1]) and ip[1] - y0 < 1.0
    assert found[("trim", 69)][0] == 0 and found[("trim", 69)][1] - y0 < 1.0
    assert ("vdd", 68) in found and ("vss", 68) in found


def test_injector_draws_another_ratio(monkeypatch):
    monkeypatch.setattr(inj, "TAIL_FINGERS", 6)
    cell = inj.draw_inj()
    gates = [box for box in boxes(cell, "poly") if round(box[2] - box[0], 3) == inj.MIRROR_LENGTH
             and box[3] == inj.MIRROR_FINGER + 0.15]
    assert len(gates) == 12


def test_tank_mims_are_mirrored_and_match_the_schematic():
    cell = tank.draw_tank()
    capm = boxes(cell, "capm")
    assert len(capm) == 2 and mirrored(capm) == capm
    side = schematic_mim(ROOT / "spice/skitra_tank.spice", "xcsep")
    assert all((round(b[2] - b[0], 3), round(b[3] - b[1], 3), 1) == side for b in capm)
    found = ports(cell)
    assert found[("dn", 71)] == (-found[("dp", 71)][0], found[("dp", 71)][1])
    assert ("vss", 68) in found


def test_decap_mim_matches_the_schematic():
    cell = decap.draw_decap()
    units = boxes(cell, "capm")
    sizes = {(round(capm[2] - capm[0], 3), round(capm[3] - capm[1], 3)) for capm in units}
    assert len(sizes) == 1
    size = (*sizes.pop(), len(units))
    assert max(size[:2]) < 30
    assert size == schematic_mim(ROOT / "spice/skitra_decap.spice", "xmim")
    assert size == schematic_mim(ROOT / "benches/skitra_decap_esr.spice", "xmim")
    found = ports(cell)
    assert {("supply", 68), ("supply", 71), ("vss", 68)} <= set(found)


def test_decap_has_every_finger():
    cell = decap.draw_decap()
    gates = [box for box in boxes(cell, "poly") if round(box[2] - box[0], 3) == decap.LENGTH
             and round(box[3] - box[1], 3) > decap.FINGER]
    assert len(gates) == decap.FINGERS * (decap.DIRECT_ROWS + decap.DAMPED_ROWS)
