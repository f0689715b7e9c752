# ==================================================================
# test_hybrid.py  Mixer netlist with extracted transconductor and quad
# ==================================================================
import shutil
import subprocess
import sys

import pytest

from pangem import hybrid
from pangem.hybrid import HybridError

CASES = "tests/cases/hybrid"


def build(tmp_path, mixer=f"{CASES}/mixer.spice", folder=CASES, table=hybrid.DEVICES):
    return hybrid.write(mixer, folder, tmp_path / "mixer_hybrid.spice", table).read_text().splitlines()


def test_the_instances_meet_the_mixer_nets(tmp_path):
    lines = build(tmp_path)
    assert "Xgm_pair x1 x2 xr g1 g2 ibias s1 s2 sr vss gm_pair_rc" in lines
    assert "Xlo_quad if_p if_n lo_p lo_n x1 x2 vss lo_quad_rc" in lines


def test_the_replaced_devices_leave_and_the_rest_stays(tmp_path):
    lines = build(tmp_path)
    names = [line.split()[0] for line in lines if line and not line.startswith(("*", "+", "."))]
    for device in ("XM1", "XM2", "XM3", "XM4", "XM5", "XM6", "XMREF"):
        assert device not in names
    assert {"XRL1", "XRL2", "XCC1", "XCC2", "XMREP", "XRSR"} <= set(names)

    # continuation lines of a kept device stay under it
    start = lines.index("XMREP ibias locm xr vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.0 nf=1")
    assert lines[start + 1:start + 3] == ["+ mult=1", "+ m=1"]


def test_the_file_says_who_wrote_it_and_renames_the_extractions(tmp_path):
    lines = build(tmp_path)
    assert "written by pangem.hybrid" in lines[0]
    assert lines.index(".ends") < lines.index(".subckt gm_pair_rc da db dr ga gb gr sa sb sr vss")
    assert ".subckt lo_quad_rc if_p if_n lo_p lo_n x1 x2 vss" in lines
    assert lines.count(".ends gm_pair_rc") == 1 and lines.count(".ends lo_quad_rc") == 1
    assert lines[lines.index("R0 lo_p lo_p__1") + 1] == "+ 3.1"
    assert not any(line.split()[:2] in ([".subckt", "gm_pair"], [".subckt", "lo_quad"]) for line in lines)


def test_the_instances_sit_inside_the_mixer(tmp_path):
    lines = build(tmp_path)
    closing = lines.index(".ends")
    assert lines[closing - 2].startswith("Xgm_pair") and lines[closing - 1].startswith("Xlo_quad")


def test_a_map_that_joins_two_mixer_nets_fails(tmp_path):
    # M3 and M4 both as device A, so A's drain would meet if_p and if_n
    table = {"gm_pair": hybrid.DEVICES["gm_pair"], "lo_quad": {"M3": "A", "M4": "A", "M5": "C", "M6": "D"}}
    with pytest.raises(HybridError, match="if_p and if_n"):
        build(tmp_path, table=table)


def test_a_swapped_pair_joins_two_nets_and_fails(tmp_path):
    # M1 and M2 both as device A
    table = {"gm_pair": {"M1": "A", "M2": "A", "MREF": "C"}, "lo_quad": hybrid.DEVICES["lo_quad"]}
    with pytest.raises(HybridError, match="x1 and x2"):
        build(tmp_path, table=table)


def test_a_missing_instance_fails(tmp_path):
    source = tmp_path / "source.spice"
    lines = open(f"{CASES}/mixer.spice").read().splitlines()
    source.write_text("\n".join(line for line in lines if not line.startswith("XM5")) + "\n")
    with pytest.raises(HybridError, match="no instance XM5"):
        build(tmp_path, mixer=source)


def test_a_device_letter_the_cell_lacks_fails(tmp_path):
    table = {"gm_pair": {"M1": "A", "M2": "B", "MREF": "E"}}
    with pytest.raises(HybridError, match="no device E"):
        build(tmp_path, table=table)


def test_a_port_outside_the_map_fails(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    shutil.copy(f"{CASES}/gm_pair_tap.spice", folder / "gm_pair.spice")
    shutil.copy(f"{CASES}/lo_quad.spice", folder / "lo_quad.spice")
    with pytest.raises(HybridError, match="port tap of gm_pair"):
        build(tmp_path, folder=folder)


def test_an_extraction_without_its_end_fails(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    shutil.copy(f"{CASES}/gm_pair_open.spice", folder / "gm_pair.spice")
    shutil.copy(f"{CASES}/lo_quad.spice", folder / "lo_quad.spice")
    with pytest.raises(HybridError, match="no .ends"):
        build(tmp_path, folder=folder)


def test_missing_files_fail(tmp_path):
    with pytest.raises(HybridError, match="mixer netlist is missing"):
        build(tmp_path, mixer=tmp_path / "absent.spice")
    folder = tmp_path / "extracted"
    folder.mkdir()
    shutil.copy(f"{CASES}/gm_pair.spice", folder / "gm_pair.spice")
    with pytest.raises(HybridError, match="extracted netlist of lo_quad is missing"):
        build(tmp_path, folder=folder)


def test_an_extraction_of_another_cell_fails(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    shutil.copy(f"{CASES}/lo_quad.spice", folder / "gm_pair.spice")
    shutil.copy(f"{CASES}/lo_quad.spice", folder / "lo_quad.spice")
    with pytest.raises(HybridError, match="no subcircuit gm_pair"):
        build(tmp_path, folder=folder)


def test_the_command_takes_no_arguments():
    run = subprocess.run([sys.executable, "-m", "pangem.hybrid", "extra"], capture_output=True, text=True)
    assert run.returncode == 2 and "usage" in run.stderr
