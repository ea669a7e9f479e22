import pytest

from flow.spice import convert, kit_pins

KIT = """
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def design(reset_bits=(4,)):
    cells = {
        "\\run$_DFF_PN0_": {"type": "sky130_fd_sc_hd__dfrtp_1",
                            "connections": {"CLK": [2], "D": ["1"], "Q": [3], "RESET_B": list(reset_bits)}},
        "_35_": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [5]}},
    }
    ports = {name: {"direction": "input", "bits": [bit]} for name, bit in (("clk", 2), ("rst_n", 4))}
    ports["run"] = {"direction": "output", "bits": [3]}
    library = {"sky130_fd_sc_hd__conb_1": {"ports": {"HI": {"direction": "output"}, "LO": {"direction": "output"}}}}
    netnames = {"clk": {"bits": [2]}, "rst_n": {"bits": [4]}, "run": {"bits": [3]}, "_17_": {"bits": [5]}}
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": netnames}, **library}}


@pytest.fixture
def pins(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT)
    return kit_pins([path])


def test_instances_follow_the_kit_pin_order_with_supplies(pins):
    lines = convert(design(), "top", ["clk", "rst_n", "run"], pins)
    assert lines[0] == ".subckt top clk rst_n run vdd vss"
    assert "xrun__DFF_PN0 clk vdd rst_n vss vss vdd vdd run sky130_fd_sc_hd__dfrtp_1" in lines
    assert lines[-1] == ".ends top"


def test_open_output_gets_a_node_of_its_own(pins):
    lines = convert(design(), "top", ["clk", "rst_n", "run"], pins)
    assert "x35 vss vss vdd vdd n17 x35_lo_open sky130_fd_sc_hd__conb_1" in lines


def test_open_input_is_refused(pins):
    with pytest.raises(SystemExit, match="RESET_B"):
        convert(design(reset_bits=()), "top", ["clk", "rst_n", "run"], pins)


def test_every_port_must_be_listed(pins):
    with pytest.raises(SystemExit, match="leaves out"):
        convert(design(), "top", ["clk", "run"], pins)
