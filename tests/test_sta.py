import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib"
ROUTED = ROOT / "build" / "block" / "osv_block.v"
SCRIPT = """read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design osv_block
foreach pin [get_pins -of_objects [get_nets vbias]] {
  puts "PIN [get_full_name $pin] [get_property $pin direction]"
}
puts DONE
"""
DRIVING = {"output", "bidirect", "tristate"}


def vbias_pins(folder, library, netlist=ROUTED):
    """(pin, direction) of every pin on the routed block's VBIAS net as OpenSTA reads it, and the lines that it
    printed besides, with its banner left out."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on this machine")
    assert Path(netlist).is_file(), f"the routed block's netlist {netlist} is missing; run make block first"
    (folder / "vbias.tcl").write_text(SCRIPT)
    done = subprocess.run(["sta", "-no_init", "-exit", "vbias.tcl"], cwd=folder, capture_output=True, text=True,
                          timeout=120, env={**os.environ, "LIB": str(library), "NETLIST": str(netlist)})
    lines = (done.stdout + done.stderr).splitlines()
    assert done.returncode == 0 and "DONE" in lines, f"sta exits with {done.returncode}: {lines[-5:]}"
    pins = [tuple(line.split()[1:]) for line in lines if line.startswith("PIN ")]
    banner = lines.index(next(line for line in lines if line.startswith("This program comes"))) + 1
    others = [line for line in lines[banner:] if line.strip() and not line.startswith("PIN ") and line != "DONE"]
    return pins, others


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_routed_block_has_one_vbias_driver(tmp_path, corner):
    pins, others = vbias_pins(tmp_path, LIB / f"osvena_{corner}.lib")
    assert not others, others[:3]
    drivers = [pin for pin, direction in pins if direction in DRIVING]
    assert drivers == ["bias/VBIAS"]
    fillers = [pin for pin, _ in pins if re.match(r"FILLER_", pin)]
    assert fillers and len(pins) > len(fillers) + 1


def test_fillers_as_inout_would_drive_vbias(tmp_path):
    text = (LIB / "osvena_typ.lib").read_text()
    tampered, count = re.subn(r"(cell \(osv_fill_\d\) \{.*?pin \(VBIAS\) \{\s*direction : )input;", r"\1inout;", text,
                              flags=re.S)
    assert count == 3
    (tmp_path / "tampered.lib").write_text(tampered)
    pins, _ = vbias_pins(tmp_path, tmp_path / "tampered.lib")
    assert len([pin for pin, direction in pins if direction in DRIVING]) > 1
