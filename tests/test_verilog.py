import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VERILOG = ROOT / "verilog"
CDL = ROOT / "cdl"
BENCH = ROOT / "tests" / "cases" / "buf_tb.v"

CELLS = ["osv_buf_1", "osv_bias_1", "osv_fill_1", "osv_fill_2", "osv_fill_4"]
COMPILERS = ["iverilog", "yosys"]
RAILS = {"VCC", "VEE", "VBIAS"}
SIGNALS = {"osv_buf_1": {"A": "input", "A_N": "input", "Y": "output", "Y_N": "output", "VBIAS": "input"},
           "osv_bias_1": {"VBIAS": "output"}}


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
    """Compile one file; for yosys, return its ports in module order as (name, direction)."""
    if not Path(path).is_file():
        raise ModelError(f"the model {path} is missing")
    if compiler == "iverilog":
        run(["iverilog", "-g2012", "-o", os.devnull, str(path)], path)
        return None
    # yosys splits its script at whitespace
    netlist = Path(scratch) / f"{Path(path).stem}.json"
    if re.search(r"\s", f"{path}{netlist}"):
        raise ModelError(f"yosys cannot take the path {path} or {netlist}, which holds whitespace")
    run(["yosys", "-q", "-p", f"read_verilog {path}; write_json {netlist}"], path)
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


def simulate(directory, scratch):
    """Compile the buffer bench with the models in directory and return what vvp prints."""
    executable = Path(scratch) / "buf_tb.vvp"
    sources = [str(model(cell, directory)) for cell in CELLS]
    run(["iverilog", "-g2012", "-o", str(executable), str(BENCH), *sources], BENCH)
    return run(["vvp", "-n", str(executable)], BENCH)


def buffer_problems(output):
    """What is wrong in the bench's printout: each line must show Y = A and Y_N = A_N, for both data values."""
    samples = [dict(re.findall(r"(\w+)=(\S+)", line)) for line in output.splitlines() if line.startswith("A=")]
    problems = []
    if "done" not in output.splitlines():
        problems.append("the bench did not run to its end")
    values = {sample.get("A") for sample in samples}
    if values != {"0", "1"}:
        problems.append(f"the bench drove A to {', '.join(sorted(map(str, values))) or 'nothing'}, not to both 0 and 1")
    for sample in samples:
        line = " ".join(f"{key}={value}" for key, value in sample.items())
        if sample.get("A_N") != {"0": "1", "1": "0"}.get(sample.get("A")):
            problems.append(f"the inputs are no complementary pair: {line}")
        if sample.get("Y") != sample.get("A") or sample.get("Y_N") != sample.get("A_N"):
            problems.append(f"the outputs do not follow the inputs: {line}")
        if sample.get("VBIAS") != "1":
            problems.append(f"the bias rail is not driven: {line}")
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

@pytest.mark.parametrize("compiler", COMPILERS)
@pytest.mark.parametrize("cell", CELLS)
def test_model_compiles(cell, compiler, tmp_path):
    compile_model(compiler, model(cell), tmp_path)


@pytest.mark.parametrize("cell", CELLS)
def test_ports_follow_schematic(cell, tmp_path):
    problems = port_problems(cell, compile_model("yosys", model(cell), tmp_path))
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("cell", CELLS)
def test_model_begins_with_one_sentence(cell):
    lines = model(cell).read_text().splitlines()
    # a period inside a file name does not end the sentence
    assert lines and re.fullmatch(r"// [A-Z](?:[^.]|\.(?=\S))*\.", lines[0]), f"{cell}.v begins with {lines[:1]}"
    assert not lines[1].startswith("//"), f"{cell}.v begins with more than one comment line"


def test_buffer_follows_inputs(tmp_path):
    output = simulate(VERILOG, tmp_path)
    print(output)
    problems = buffer_problems(output)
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


def test_missing_model_fails_bench(tmp_path):
    copy_models(tmp_path)
    (tmp_path / "osv_bias_1.v").unlink()
    with pytest.raises(ModelError, match="missing"):
        simulate(tmp_path, tmp_path)


def test_swapped_ports_fail(tmp_path):
    path = copy_models(tmp_path, "osv_buf_1", ("input  wire A,\n    input  wire A_N,", "input  wire A_N,\n    input  wire A,"))
    problems = port_problems("osv_buf_1", compile_model("yosys", path / "osv_buf_1.v", tmp_path))
    assert problems == ["osv_buf_1: ports A_N A Y Y_N VCC VEE VBIAS, where the schematic has A A_N Y Y_N VCC VEE VBIAS"]


def test_rail_as_input_fails(tmp_path):
    path = copy_models(tmp_path, "osv_bias_1", ("inout wire VEE", "input wire VEE"))
    problems = port_problems("osv_bias_1", compile_model("yosys", path / "osv_bias_1.v", tmp_path))
    assert problems == ["osv_bias_1: VEE is input, not inout"]


@pytest.mark.parametrize("edit", [("assign Y = A;", "assign Y = A_N;"), ("assign Y_N = A_N;", "assign Y_N = A;")])
def test_crossed_output_fails(edit, tmp_path):
    problems = buffer_problems(simulate(copy_models(tmp_path, "osv_buf_1", edit), tmp_path))
    assert len(problems) == 2 and all("do not follow" in problem for problem in problems), problems


def test_undriven_bias_fails(tmp_path):
    problems = buffer_problems(simulate(copy_models(tmp_path, "osv_bias_1", ("1'b1", "1'bz")), tmp_path))
    assert len(problems) == 2 and all("bias rail" in problem for problem in problems), problems


@pytest.mark.parametrize("output, complaint", [
    ("A=0 A_N=1 Y=0 Y_N=1 VBIAS=1\ndone\n", "not to both 0 and 1"),
    ("A=1 A_N=0 Y=1 Y_N=0 VBIAS=1\ndone\n", "not to both 0 and 1"),
    ("A=0 A_N=1 Y=0 Y_N=1 VBIAS=1\nA=1 A_N=0 Y=1 Y_N=0 VBIAS=1\n", "did not run to its end"),
    ("A=0 A_N=0 Y=0 Y_N=0 VBIAS=1\nA=1 A_N=0 Y=1 Y_N=0 VBIAS=1\ndone\n", "no complementary pair"),
    ("A=0 A_N=1 Y=x Y_N=1 VBIAS=1\nA=1 A_N=0 Y=1 Y_N=0 VBIAS=1\ndone\n", "do not follow"),
    ("", "nothing"),
])
def test_bad_printout_fails(output, complaint):
    problems = buffer_problems(output)
    assert any(complaint in problem for problem in problems), problems
