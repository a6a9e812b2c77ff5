import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "netlist_spice.py"
CASES = ROOT / "tests" / "cases"


def small_netlist():
    return json.loads((CASES / "netlist_small.json").read_text())


def run(json_path, out_path):
    return subprocess.run([sys.executable, str(SCRIPT), str(json_path), "-o", str(out_path)],
                          capture_output=True, text=True)


def run_modified(tmp_path, netlist):
    source = tmp_path / "netlist.json"
    source.write_text(json.dumps(netlist))
    return run(source, tmp_path / "out.spice")


def test_small_netlist_lines(tmp_path):
    out = tmp_path / "small.spice"
    result = run(CASES / "netlist_small.json", out)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* ")
    assert lines[1] == ".subckt small clk a q VCCD VSS"
    assert "Xinverter a VSS VSS VCCD VCCD data_n sky130_fd_sc_hd__inv_1" in lines
    # tied-high reset goes to the supply, flop pins in the kit's order
    assert "Xc0 clk data_n VCCD VSS VSS VCCD VCCD q sky130_fd_sc_hd__dfrtp_1" in lines
    assert lines[-1] == ".ends"
    assert not any(line.lower().startswith((".include", ".lib")) for line in lines)


def test_unknown_cell_fails(tmp_path):
    netlist = small_netlist()
    netlist["modules"]["small"]["cells"]["inverter"]["type"] = "sky130_fd_sc_hd__inv_7"
    result = run_modified(tmp_path, netlist)
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__inv_7" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_generic_cell_fails(tmp_path):
    netlist = small_netlist()
    netlist["modules"]["small"]["cells"]["inverter"]["type"] = "$_NOT_"
    result = run_modified(tmp_path, netlist)
    assert result.returncode != 0
    assert "$_NOT_" in result.stderr


def test_missing_input_pin_fails(tmp_path):
    netlist = small_netlist()
    del netlist["modules"]["small"]["cells"]["$abc$12$auto$1"]["connections"]["D"]
    result = run_modified(tmp_path, netlist)
    assert result.returncode != 0
    assert "pin D" in result.stderr


def test_extra_pin_fails(tmp_path):
    netlist = small_netlist()
    netlist["modules"]["small"]["cells"]["inverter"]["connections"]["B"] = [3]
    result = run_modified(tmp_path, netlist)
    assert result.returncode != 0
    assert "B" in result.stderr


@pytest.mark.parametrize("constant", ["x", "z"])
def test_undefined_constant_fails(tmp_path, constant):
    netlist = small_netlist()
    netlist["modules"]["small"]["cells"]["inverter"]["connections"]["A"] = [constant]
    result = run_modified(tmp_path, netlist)
    assert result.returncode != 0


def test_missing_json_fails(tmp_path):
    result = run(tmp_path / "absent.json", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("pdk_root", [None, "/nokit"])
def test_missing_kit_fails(tmp_path, pdk_root):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root:
        env["PDK_ROOT"] = pdk_root
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "netlist_small.json"),
                             "-o", str(tmp_path / "out.spice")], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not (tmp_path / "out.spice").exists()
