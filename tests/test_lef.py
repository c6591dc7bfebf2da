import pytest
from conftest import CASES

import layouts
from apexcml import Error, lef

PORTS = ["A", "Y", "VCS", "VCC", "VEE"]


def lef_of(tmp_path, cell="demo", ports=PORTS, **options):
    gds = layouts.write(tmp_path / f"{cell}.gds", cell=cell, **options)
    return lef.from_gds(gds, cell, ports)


def refused(call):
    with pytest.raises(Error) as caught:
        call()
    message = str(caught.value)
    assert message and "\n" not in message
    return message


def test_pins_and_obstructions_match_the_expected_lef(tmp_path):
    assert lef_of(tmp_path) == (CASES / "demo.lef").read_text()


def test_rebuild_gives_identical_bytes(tmp_path):
    first = lef_of(tmp_path).encode()
    again = tmp_path / "again"
    again.mkdir()
    assert lef_of(again).encode() == first
    assert lef.from_gds(tmp_path / "demo.gds", "demo", PORTS).encode() == first


def test_bias_cell_drives_its_own_rail(tmp_path):
    text = lef_of(tmp_path, cell="bias_vcs")
    pin = text[text.index("PIN VCS"):text.index("END VCS")]
    assert "DIRECTION OUTPUT ;" in pin
    assert "USE ANALOG ;" in pin


def test_label_on_no_metal_fails(tmp_path):
    message = refused(lambda: lef_of(tmp_path, stray_label=True))
    assert "VEE" in message and "touches no Metal2" in message


def test_cdl_port_without_label_fails(tmp_path):
    message = refused(lambda: lef_of(tmp_path, ports=PORTS + ["A_N"]))
    assert "A_N" in message


def test_label_that_is_not_a_port_fails(tmp_path):
    message = refused(lambda: lef_of(tmp_path, ports=["A", "VCS", "VCC", "VEE"]))
    assert "label Y" in message


def test_missing_boundary_fails(tmp_path):
    message = refused(lambda: lef_of(tmp_path, boundary=False))
    assert "prBoundary" in message


def test_non_manhattan_metal_fails(tmp_path):
    message = refused(lambda: lef_of(tmp_path, bent_metal=True))
    assert "non-Manhattan Metal5" in message


def test_top_cell_must_be_the_cell(tmp_path):
    gds = layouts.write(tmp_path / "demo.gds")
    message = refused(lambda: lef.from_gds(gds, "cml_buf", PORTS))
    assert "top cell demo" in message


def test_missing_gds_fails(tmp_path):
    message = refused(lambda: lef.from_gds(tmp_path / "demo.gds", "demo", PORTS))
    assert "no GDS" in message


def test_garbled_gds_fails(tmp_path):
    gds = layouts.garbage(tmp_path / "demo.gds")
    message = refused(lambda: lef.from_gds(gds, "demo", PORTS))
    assert "cannot read" in message


def test_truncated_gds_fails(tmp_path):
    gds = layouts.write(tmp_path / "demo.gds")
    gds.write_bytes(gds.read_bytes()[:300])
    refused(lambda: lef.from_gds(gds, "demo", PORTS))


def test_row_copies_of_rails_and_tracks_keep_their_use():
    assert lef.direction("VCC_B", set()) == ("INOUT", "POWER")
    assert lef.direction("VEE", set()) == ("INOUT", "GROUND")
    assert lef.direction("VCS_M", {"VCS"}) == ("OUTPUT", "ANALOG")
    assert lef.direction("VBB_T", {"VCS"}) == ("INPUT", "ANALOG")
    assert lef.direction("Y_N", set()) == ("OUTPUT", "SIGNAL")
    assert lef.direction("A_N", set()) == ("INPUT", "SIGNAL")
