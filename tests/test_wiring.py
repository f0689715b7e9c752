# ==================================================================
# test_wiring.py  Hand estimate of a net's wiring capacitance
# ==================================================================
import klayout.db as db
import pytest

from pangem import tech, wiring


def route(path, label="if_p"):
    """A met1 stub joined by a via to 100 um of met2, 1 um wide, labelled on met1."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("block")
    top.shapes(layout.layer(*tech.LAYERS["met1"])).insert(db.Box(0, 0, 1000, 1000))
    top.shapes(layout.layer(*tech.LAYERS["via"])).insert(db.Box(400, 400, 550, 550))
    top.shapes(layout.layer(*tech.LAYERS["met2"])).insert(db.Box(0, 0, 100000, 1000))
    top.shapes(layout.layer(*tech.LAYERS["met2"])).insert(db.Box(0, 5000, 100000, 6000))
    top.shapes(layout.layer(*tech.LAYERS["met1_label"])).insert(db.Text(label, db.Trans(500, 500)))
    layout.write(str(path))
    return path


def test_a_met2_route_by_hand():
    # 100 um2 at 17.5 aF/um2 and 202 um of edge at 37.76 aF/um: 9.37752 fF
    region = db.Region(db.Box(0, 0, 100000, 1000))
    assert wiring.capacitance_ff({"met2": region}) == pytest.approx(9.37752, rel=1e-6)


def test_the_net_holds_its_own_metal_and_not_its_neighbour(tmp_path):
    shapes = wiring.net_shapes(route(tmp_path / "block.gds"), "if_p")
    assert shapes["met2"].area() * tech.DBU ** 2 == pytest.approx(100.0)
    # met1 1 um2 at 25.78 and 4 um at 40.57, over the met2 alone
    assert wiring.capacitance_ff(shapes) == pytest.approx(9.37752 + 0.18806, rel=1e-6)


@pytest.mark.parametrize("case, says", [("missing", "no layout"), ("unlabelled", "no net if_p")])
def test_a_missing_layout_or_net_fails(tmp_path, case, says):
    path = tmp_path / "block.gds"
    if case == "unlabelled":
        route(path, label="if_n")
    with pytest.raises(wiring.WiringError, match=says):
        wiring.net_shapes(path, "if_p")


def test_the_extracted_capacitance_of_a_net(tmp_path):
    spice = tmp_path / "block.spice"
    spice.write_text("* block\nC0 if_p if_n 1e-15\nC1 if_p__1 vss 2e-15\nC2 if_p if_p__1 5e-15\n"
                     "C3 x1_if_p vss 7e-15\nR0 if_p if_p__1 1\n")
    # the pieces of if_p count, a capacitor inside the net and another instance's if_p do not
    assert wiring.extracted_ff(spice, "if_p") == pytest.approx(3.0)


@pytest.mark.parametrize("text, says", [("* none\nC0 a b 1e-15\n", "no capacitor touches if_p"),
                                        ("* bad\nC0 if_p vss\n", "garbled"),
                                        ("* bad\nC0 if_p vss one\n", "no number")])
def test_a_netlist_without_the_net_or_garbled_fails(tmp_path, text, says):
    spice = tmp_path / "block.spice"
    spice.write_text(text)
    with pytest.raises(wiring.WiringError, match=says):
        wiring.extracted_ff(spice, "if_p")
