# ==================================================================
# test_gate_extracted.py  Extracted gate and source paths against hand
# ==================================================================
import subprocess
from pathlib import Path

import pytest

from pangem import cells, network, tech
from pangem.primitives import array
from pangem.primitives.rows import strip_plan

from conftest import CASES

# The hand figures take Magic's model of a finger, whose gate terminal sits at the middle of the
# finger, so each contacted end reaches it through half the finger's poly and one contact.
CONFIG = """kind = "analog"
kit = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[library]
cells      = ["{cell}"]
layout     = "build/gds/{{cell}}.gds"
schematic  = "build/netlist/{{cell}}.spice"
parasitics = "rc"
"""


def extracted(case, folder):
    """The case drawn, matched against a one-device schematic and extracted by signoff."""
    built, _ = cells.primitive(case, CASES)
    (drain, gate, source), = built.devices.values()
    fingers = built.fingers("A")
    (folder / "build" / "netlist").mkdir(parents=True)
    cells.write_gds(case, folder / "build" / "gds" / f"{case}.gds", CASES)
    (folder / "build" / "netlist" / f"{case}.spice").write_text(
        f".subckt {case} {drain} {gate} {source} vss\n"
        f"XM1 {drain} {gate} {source} vss sky130_fd_pr__nfet_01v8 L={built.length} "
        f"W={round(fingers * built.width, 6)} nf={fingers}\n.ends\n")
    (folder / "extract.toml").write_text(CONFIG.format(cell=case))
    run = subprocess.run(["signoff", "extract", "extract.toml", case], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return network.read(folder / "build" / "extracted" / f"{case}.spice", case), built


def lumped(width, length, ends):
    """Ohms of one finger's gate by Magic's model, contacted at one or both ends."""
    return (tech.POLY_CONTACT + tech.POLY_SHEET * width / (2 * length)) / ends


def distributed(width, length, ends):
    """Ohms of one finger's gate as a distributed line, W/3L from one end or W/12L from both."""
    return tech.POLY_SHEET * width / length / (3 if ends == 1 else 12) + tech.POLY_CONTACT / ends


@pytest.fixture(scope="module")
def both_and_one(tmp_path_factory):
    found = {}
    for case, ends in (("gate_both_ends", 2), ("gate_one_end", 1)):
        netlist, built = extracted(case, tmp_path_factory.mktemp(case))
        found[ends] = (network.terminal_resistance(netlist, "g", "gate"), built)
    return found


@pytest.mark.parametrize("ends", [2, 1])
def test_a_case_reads_the_lumped_hand_figure_within_one_and_a_half(both_and_one, ends):
    ohms, built = both_and_one[ends]
    hand = lumped(built.width, built.length, ends) / built.fingers("A")
    assert hand / 1.5 <= ohms <= hand * 1.5, (ohms, hand)


def test_one_end_reads_about_twice_both_ends_in_the_extraction(both_and_one):
    assert 1.6 <= both_and_one[1][0] / both_and_one[2][0] <= 2.4


@pytest.mark.xfail(strict=True, reason="listed miss: Magic lumps each finger's gate at its middle, so one end "
                                       "reads about twice both ends, not the four times of a distributed line")
def test_one_end_reads_about_four_times_both_ends(both_and_one):
    assert 3.0 <= both_and_one[1][0] / both_and_one[2][0] <= 5.0


@pytest.mark.xfail(strict=True, reason="listed miss: the distributed hand figure (W/12L) lies about three times "
                                       "below Magic's lumped model of the finger")
def test_both_ends_read_the_distributed_hand_figure_within_one_and_a_half(both_and_one):
    ohms, built = both_and_one[2]
    hand = distributed(built.width, built.length, 2) / built.fingers("A")
    assert hand / 1.5 <= ohms <= hand * 1.5, (ohms, hand)


# ------------------------------------------------------------------
# The nfet unit, one end against both
# ------------------------------------------------------------------

def unit_extracted(case, folder):
    """The nfet case drawn, matched against its one-device schematic and extracted by signoff."""
    unit = cells.nfet_unit(case, CASES)
    (folder / "build" / "netlist").mkdir(parents=True)
    cells.write_gds(case, folder / "build" / "gds" / f"{case}.gds", CASES)
    (folder / "build" / "netlist" / f"{case}.spice").write_text(
        f".subckt {case} d g s b\n"
        f"XM1 d g s b sky130_fd_pr__nfet_01v8 L={unit.length} W={round(unit.total_width * unit.multiplier, 6)} "
        f"nf={unit.fingers * unit.multiplier}\n.ends\n")
    (folder / "extract.toml").write_text(CONFIG.format(cell=case))
    run = subprocess.run(["signoff", "extract", "extract.toml", case], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return network.read(folder / "build" / "extracted" / f"{case}.spice", case)


@pytest.fixture(scope="module")
def unit_ends(tmp_path_factory):
    return {ends: network.terminal_resistance(unit_extracted(case, tmp_path_factory.mktemp(case)), "g", "gate")
            for case, ends in (("nfet_gate_both", 2), ("nfet_gate_one", 1))}


def test_a_unit_contacted_at_both_ends_reads_below_six_tenths_of_one_end(unit_ends):
    assert unit_ends[2] / unit_ends[1] < 0.6, unit_ends


# ------------------------------------------------------------------
# The transconductor as built by make pex
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def transconductor():
    path = Path("build/extracted/gm_pair.spice")
    if not path.is_file():
        pytest.fail(f"{path} is missing: make test extracts the cells first")
    return network.read(path, "gm_pair"), cells.primitive("gm_pair")[0]


@pytest.mark.parametrize("letter", ["A", "B"])
def test_a_side_reads_the_lumped_hand_figure_within_one_and_a_half(transconductor, letter):
    netlist, built = transconductor
    ohms = network.terminal_resistance(netlist, built.devices[letter][1], "gate")
    hand = lumped(built.finger(letter), built.length, 2) / built.fingers(letter)
    assert hand / 1.5 <= ohms <= hand * 1.5, (ohms, hand)


@pytest.mark.xfail(strict=True, reason="listed miss: the distributed hand figure of a side (W/12L a finger) lies "
                                       "about three times below the extracted network")
def test_a_side_reads_the_distributed_hand_figure_within_one_and_a_half(transconductor):
    netlist, built = transconductor
    ohms = network.terminal_resistance(netlist, "ga", "gate")
    hand = distributed(built.finger("A"), built.length, 2) / built.fingers("A")
    assert hand / 1.5 <= ohms <= hand * 1.5, (ohms, hand)


def source_path_by_hand(built, letter):
    """A side's source path from its contacts, stripes, vias, bands and spine, lumped at each island."""
    width = built.finger(letter)
    (first, last), _, (mcon_low, mcon_high) = strip_plan(width)
    licons = round((last - first + tech.LICON_SPACE) / (tech.LICON_SIZE + tech.LICON_SPACE))
    mcons = round((mcon_high - mcon_low + tech.MCON_SPACE) / (tech.MCON_SIZE + tech.MCON_SPACE))
    source = built.devices[letter][2]
    row = next(row for row in built.rows if letter in row)
    low, high = array._tracks(built, row, 0.0)[source][0]
    vias = int((high - low - 2 * tech.MET2_VIA_ENCL_DIR + tech.VIA_SPACE) // (tech.VIA_SIZE + tech.VIA_SPACE))

    # every unit of an even finger count starts and ends on its source
    strips = built.units(letter) * (built.unit(letter) // 2 + 1)
    cuts = tech.DIFF_CONTACT / licons + tech.MCON_CUT / mcons + tech.VIA_CUT / vias
    contacts = cuts / strips

    # each island through its band to the spine, half the spine's length from the pin
    islands = []
    spine = max(built.spine_width, built.track_width)
    pitch = width + array.row_height(built)[1] + tech.MET2_SPACE + array.row_height(built)[0]
    widths = array.row_widths(built)
    for index, pattern in enumerate(built.rows):
        shift = (max(widths) - widths[index]) / 2
        for island in array._islands(built, pattern, shift):
            if letter not in {name for _, name in island["gates"]}:
                continue
            middle = (island["left"] + island["right"]) / 2
            reach = middle if source not in built.right_spines else max(widths) - middle
            band = tech.METAL_SHEET * reach / (high - low)
            islands.append(band + tech.METAL_SHEET * pitch / spine)
    network_ohms = 1 / sum(1 / ohms for ohms in islands)
    return contacts + network_ohms


@pytest.mark.parametrize("letter", ["A", "B"])
def test_a_side_source_path_reads_the_hand_figure_within_one_and_a_half(transconductor, letter):
    netlist, built = transconductor
    ohms = network.terminal_resistance(netlist, built.devices[letter][2], "source")
    hand = source_path_by_hand(built, letter)
    assert hand / 1.5 <= ohms <= hand * 1.5, (ohms, hand)


def test_the_reference_path_reads_its_contacts_and_ballast_within_one_and_a_half(transconductor):
    netlist, built = transconductor
    ohms = network.terminal_resistance(netlist, "sr", "source")
    width = built.finger("C")
    (first, last), _, _ = strip_plan(width)
    licons = round((last - first + tech.LICON_SPACE) / (tech.LICON_SIZE + tech.LICON_SPACE))
    hand = tech.DIFF_CONTACT / licons + tech.METAL_SHEET * built.ballast["sr"]
    assert hand / 1.5 <= ohms <= hand * 1.5, (ohms, hand)


def test_the_reference_path_is_thirty_times_a_side_within_three_percent(transconductor):
    netlist, _ = transconductor
    sides = [network.terminal_resistance(netlist, net, "source") for net in ("sa", "sb")]
    reference = network.terminal_resistance(netlist, "sr", "source")
    assert reference / (sum(sides) / 2) == pytest.approx(30.0, rel=0.03)
