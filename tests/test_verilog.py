import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VERILOG = ROOT / "verilog"
CDL = ROOT / "cdl"

CELLS = ["osv_buf_1", "osv_bias_1", "osv_latch_1", "osv_div2_1", "osv_fill_1", "osv_fill_2", "osv_fill_4"]
COMPILERS = ["yosys"]    # sign-off's logic check compiles and runs the models; yosys only reads their ports here
RAILS = {"VCC", "VEE", "VBIAS"}
SIGNALS = {"osv_buf_1": {"A": "input", "A_N": "input", "Y": "output", "Y_N": "output", "VBIAS": "input"},
           "osv_latch_1": {"D": "input", "D_N": "input", "CK": "input", "CK_N": "input", "Q": "output",
                           "Q_N": "output", "VBIAS": "input"},
           "osv_div2_1": {"CK": "input", "CK_N": "input", "Q": "output", "Q_N": "output", "VBIAS": "input"},
           "osv_bias_1": {"VBIAS": "output"},
           # a filler only carries the VBIAS rail, so the bias cell stays its one driver
           **{f"osv_fill_{sites}": {"VBIAS": "input"} for sites in (1, 2, 4)}}


class ModelError(Exception):
    pass


# TOOLS

def run(command, subject):
    if shutil.which(command[0]) is None:
        raise ModelError(f"{command[0]} is not installed, so {subject} cannot be checked")
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    if result.returncode:
        raise ModelError(f"{command[0]} rejects {subject} (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    return result.stdout


def model(cell, directory=VERILOG):
    path = Path(directory) / f"{cell}.v"
    if not path.is_file():
        raise ModelError(f"the model {path} is missing")
    return path


def compile_model(compiler, path, scratch):
    """The ports of one model in module order as (name, direction), as yosys reads them."""
    if not Path(path).is_file():
        raise ModelError(f"the model {path} is missing")
    # yosys splits its script at whitespace
    netlist = Path(scratch) / f"{Path(path).stem}.json"
    if re.search(r"\s", f"{path}{netlist}"):
        raise ModelError(f"yosys cannot take the path {path} or {netlist}, which holds whitespace")
    run(["yosys", "-q", "-p", f"read_verilog {path}; proc; write_json {netlist}"], path)
    modules = json.loads(netlist.read_text())["modules"]
    if Path(path).stem not in modules:
        raise ModelError(f"{path} defines {', '.join(sorted(modules)) or 'no module'}, not {Path(path).stem}")
    return [(name, port["direction"]) for name, port in modules[Path(path).stem]["ports"].items()]


def subckt_ports(cell, directory=CDL):
    path = Path(directory) / f"{cell}.cdl"
    if not path.is_file():
        raise ModelError(f"the schematic {path} is missing")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise ModelError(f"{path} has no .subckt line for {cell}")


def port_problems(cell, ports):
    names = [name for name, _ in ports]
    expected = subckt_ports(cell)
    problems = []
    if names != expected:
        problems.append(f"{cell}: ports {' '.join(names)}, where the schematic has {' '.join(expected)}")
    directions = {name: "inout" for name in RAILS} | SIGNALS.get(cell, {})
    for name, direction in ports:
        if name in directions and direction != directions[name]:
            problems.append(f"{cell}: {name} is {direction}, not {directions[name]}")
    return problems


def copy_models(directory, cell=None, edit=None):
    """The models in directory, with one cell's text changed by edit (old, new)."""
    for name in CELLS:
        text = model(name).read_text()
        if name == cell:
            assert edit[0] in text, f"{name}.v has no '{edit[0]}' to change"
            text = text.replace(edit[0], edit[1])
        (directory / f"{name}.v").write_text(text)
    return directory


# MODELS

@pytest.mark.parametrize("cell", CELLS)
def test_ports_follow_schematic(cell, tmp_path):
    problems = port_problems(cell, compile_model("yosys", model(cell), tmp_path))
    assert not problems, "\n".join(problems)


# FAULTS

@pytest.mark.parametrize("compiler", COMPILERS)
def test_missing_model_fails(compiler, tmp_path):
    with pytest.raises(ModelError, match="missing"):
        compile_model(compiler, tmp_path / "osv_buf_1.v", tmp_path)
    with pytest.raises(ModelError, match="missing"):
        model("osv_buf_1", tmp_path)


@pytest.mark.parametrize("compiler", COMPILERS)
def test_broken_model_fails(compiler, tmp_path):
    path = copy_models(tmp_path, "osv_buf_1", ("endmodule", "")) / "osv_buf_1.v"
    with pytest.raises(ModelError, match=f"{compiler} rejects"):
        compile_model(compiler, path, tmp_path)


def test_swapped_ports_fail(tmp_path):
    path = copy_models(tmp_path, "osv_buf_1", ("input  wire A,\n    input  wire A_N,", "input  wire A_N,\n    input  wire A,"))
    problems = port_problems("osv_buf_1", compile_model("yosys", path / "osv_buf_1.v", tmp_path))
    assert problems == ["osv_buf_1: ports A_N A Y Y_N VCC VEE VBIAS, where the schematic has A A_N Y Y_N VCC VEE VBIAS"]


def test_rail_as_input_fails(tmp_path):
    path = copy_models(tmp_path, "osv_bias_1", ("inout wire VEE", "input wire VEE"))
    problems = port_problems("osv_bias_1", compile_model("yosys", path / "osv_bias_1.v", tmp_path))
    assert problems == ["osv_bias_1: VEE is input, not inout"]
