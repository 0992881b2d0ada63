"""The gate-level netlist writer keeps the cells and wire loads it is given and refuses what it cannot read."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gatelevel"
KIT = ROOT / "tests" / "fixtures" / "gatelevel" / "kit.spice"
SPEC = importlib.util.spec_from_file_location("gatelevel", ROOT / "tools" / "gatelevel.py")
gatelevel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gatelevel)

PORTS = "vdd vss a0 a1 b y"


def run(tmp_path, verilog, ports=PORTS):
    output = tmp_path / "pair.spice"
    status = gatelevel.main([str(CASES / verilog), str(CASES / "two_cells.spef"), str(output),
                             "--kit", str(KIT), "--ports", ports])
    return status, output


def test_two_cells(tmp_path):
    status, output = run(tmp_path, "two_cells.v")
    assert status == 0
    lines = output.read_text().splitlines()
    assert ".subckt pair vdd vss a0 a1 b y" in lines
    assert "x_1_ a1 b vss vss vdd vdd mid_0_ sky130_fd_sc_hd__nand2_1" in lines
    assert "xout__inv_ mid_0_ vss vss vdd vdd y sky130_fd_sc_hd__inv_1" in lines
    # a net with no capacitance gets no capacitor
    assert [line for line in lines if line.startswith("cw")] == ["cw0 a1 vss 5e-16", "cw1 mid_0_ vss 1.25e-15"]
    subcircuits = [line.split()[1] for line in lines if line.startswith(".subckt")]
    assert subcircuits == ["pair", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_1"]


def test_missing_cell(tmp_path, capsys):
    status, output = run(tmp_path, "missing_cell.v")
    assert status == 1
    assert not output.exists()
    assert "sky130_fd_sc_hd__inv_2 is not in the kit" in capsys.readouterr().err


def test_garbled_line(tmp_path, capsys):
    status, output = run(tmp_path, "garbled.v")
    assert status == 1
    assert not output.exists()
    assert "garbled connection" in capsys.readouterr().err


def test_port_list_must_match(tmp_path, capsys):
    status, _ = run(tmp_path, "two_cells.v", ports="vdd vss a1 b y")
    assert status == 1
    assert "are not those of pair" in capsys.readouterr().err


def test_spef_net_not_in_netlist():
    with pytest.raises(gatelevel.NetlistError, match="not in the netlist"):
        gatelevel.write((CASES / "two_cells.v").read_text(),
                        "*C_UNIT 1 PF\n*NAME_MAP\n*1 other\n*D_NET *1 0.001\n",
                        KIT.read_text(), PORTS.split())
