# ==============================================================================
# test_implants.py  enclosure of diffusion and taps by their implant
# ==============================================================================
import klayout.db as db
import pytest

from mazurka import implants

DIFF, TAP, PSDM, NSDM = (65, 20), (65, 44), (94, 20), (93, 44)


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for number, box in shapes:
        cell.shapes(layout.layer(*number)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def around(box, left, bottom=0.125, right=0.125, top=0.125):
    x0, y0, x1, y1 = box
    return (x0 - left, y0 - bottom, x1 + right, y1 + top)


BOX = (1.0, 1.0, 2.0, 3.0)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_full_enclosure_passes(tmp_path):
    gds = write_gds(tmp_path / "a.gds", [(DIFF, BOX), (PSDM, around(BOX, 0.125))])
    assert all(places == [] for places in implants.violations(gds).values())
    assert implants.main([str(gds)]) == 0


def test_short_left_enclosure_is_found_with_its_gap_and_place(tmp_path):
    gds = write_gds(tmp_path / "a.gds", [(DIFF, BOX), (PSDM, around(BOX, 0.025))])
    found = implants.violations(gds)
    assert [rule for rule, places in found.items() if places] == ["psd.5a"]
    (x, y, gap), = found["psd.5a"]
    assert gap == pytest.approx(0.025, abs=1e-6)
    assert x == pytest.approx(0.9875, abs=1e-6)     # between the two left edges, not the right ones
    assert y == pytest.approx(2.0, abs=1e-6)        # centre of the diffusion's edge
    assert implants.main([str(gds)]) == 1


def test_half_the_enclosure_is_found(tmp_path):
    gds = write_gds(tmp_path / "a.gds", [(DIFF, BOX), (NSDM, around(BOX, 0.125, top=0.06))])
    found = implants.violations(gds)
    (x, y, gap), = found["nsd.5a"]
    assert gap == pytest.approx(0.06, abs=1e-6)
    assert y > 3.0
    assert found["psd.5a"] == []


def test_implant_edge_on_the_diffusion_edge_is_found(tmp_path):
    gds = write_gds(tmp_path / "a.gds", [(DIFF, BOX), (PSDM, around(BOX, 0.0))])
    (x, y, gap), = implants.violations(gds)["psd.5a"]
    assert gap == 0.0
    assert x == pytest.approx(1.0, abs=1e-6)


def test_tap_goes_under_its_own_rule(tmp_path):
    gds = write_gds(tmp_path / "a.gds", [(TAP, BOX), (PSDM, around(BOX, 0.125, right=0.1))])
    found = implants.violations(gds)
    assert [rule for rule, places in found.items() if places] == ["psd.5b"]
    assert found["psd.5b"][0][0] > 2.0


def test_worst_first_in_both_orders(tmp_path):
    other = (5.0, 1.0, 6.0, 3.0)
    shapes = [(DIFF, BOX), (PSDM, around(BOX, 0.05)), (DIFF, other), (PSDM, around(other, 0.1))]
    for order, name in ((shapes, "a.gds"), (shapes[2:] + shapes[:2], "b.gds")):
        gaps = [gap for _, _, gap in implants.violations(write_gds(tmp_path / name, order))["psd.5a"]]
        assert gaps == pytest.approx([0.05, 0.1], abs=1e-6)


def test_diffusion_without_implant_is_found(tmp_path):
    gds = write_gds(tmp_path / "a.gds", [(DIFF, BOX)])
    assert len(implants.violations(gds)["diffusion without implant"]) == 1
    assert implants.main([str(gds)]) == 1


# ------------------------------------------------------------------------------
# Missing or unusable input
# ------------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    with pytest.raises(SystemExit):
        implants.violations(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "bad.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbage that is no stream")
    with pytest.raises(SystemExit):
        implants.violations(gds)


def test_layout_without_diffusion_fails(tmp_path):
    gds = write_gds(tmp_path / "a.gds", [(PSDM, BOX)])
    with pytest.raises(SystemExit):
        implants.violations(gds)


def test_no_argument_fails():
    with pytest.raises(SystemExit):
        implants.main([])
