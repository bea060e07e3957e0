import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osvena import npn  # noqa: E402
from osvena.layers import LAYERS  # noqa: E402

KIT_SCRIPT = Path(__file__).resolve().parent / "kit_npn.py"
EXTRACT_NX = [1, 2, 10]
PITCH = 1850

SIGNOFF_TOML = """\
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 2.5
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 2.375
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"

[library]
cells = [{cells}]
layout = "{{cell}}.gds"
schematic = "{{cell}}.cdl"
row = false
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def flat_region(cell, layer):
    shapes = cell.begin_shapes_rec(layer)
    shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
    return db.Region(shapes).merged()


def texts(cell, trans=db.Trans()):
    layout = cell.layout()
    found = set()
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        shapes = cell.begin_shapes_rec(layer)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().text.transformed(db.ICplxTrans(trans) * shapes.trans())
            found.add((f"{info.layer}/{info.datatype}", text.string, text.x, text.y, text.trans.rot, text.size))
            shapes.next()
    return found


def layer_name(layer, datatype):
    names = [name for name, number in LAYERS.items() if number == (layer, datatype)]
    return f"{names[0] if names else 'unnamed'} {layer}/{datatype}"


# KIT DEVICE

@pytest.fixture(scope="session")
def kit_layout(tmp_path_factory):
    klayout = tool("klayout")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    gds = tmp_path_factory.mktemp("kit") / "kit_npn13g2.gds"
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    run = subprocess.run([klayout, "-zz", "-r", str(KIT_SCRIPT), "-rd", f"out={gds}"],
                         env=environment, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0 and gds.is_file(), f"the kit's npn13G2 PCell could not be written:\n{run.stdout}{run.stderr}"
    layout = db.Layout()
    layout.read(str(gds))
    return layout


@pytest.mark.parametrize("nx", range(1, 11))
def test_drawn_device_equals_kit_device(kit_layout, nx):
    kit = kit_layout.cell(f"kit_npn13g2_nx{nx}")
    assert kit is not None, f"the kit's GDS has no cell for Nx = {nx}"
    layout = db.Layout()
    layout.dbu = kit_layout.dbu
    ours = npn.npn13g2(layout, nx).cell

    # origins aligned on the pSD's lower left
    corner = flat_region(kit, kit_layout.layer(*LAYERS["pSD"])).bbox()
    align = db.Trans(-corner.left, -corner.bottom)

    numbers = {(info.layer, info.datatype) for info in map(kit_layout.get_info, kit_layout.layer_indexes())}
    numbers |= {(info.layer, info.datatype) for info in map(layout.get_info, layout.layer_indexes())}
    differ = []
    for number in sorted(numbers):
        theirs = flat_region(kit, kit_layout.layer(*number)).transformed(align)
        mine = flat_region(ours, layout.layer(*number))
        xor = theirs ^ mine
        if not xor.is_empty():
            differ.append(f"{layer_name(*number)}: {xor.count()} pieces, first {next(iter(xor.each()))}")
    print(f"Nx = {nx}: {len(numbers)} layers compared, {len(differ)} differ")
    assert not differ, f"Nx = {nx} differs from the kit's npn13G2 on\n" + "\n".join(differ)

    theirs = texts(kit, align)
    mine = texts(ours)
    assert theirs == mine, f"Nx = {nx}: texts only in the kit's {sorted(theirs - mine)}, only in ours {sorted(mine - theirs)}"
    print(f"Nx = {nx}: {len(mine)} texts agree")


# OWN PROPERTIES

@pytest.mark.parametrize("nx", [1, 2, 10])
def test_extent_origin_and_ports(nx):
    layout = db.Layout()
    device = npn.npn13g2(layout, nx)
    assert device.cell.name == f"osv_npn13g2_nx{nx}"
    assert (device.width, device.height) == (6700 + PITCH * (nx - 1), 7110)
    outer = flat_region(device.cell, layout.layer(*LAYERS["pSD"])).bbox()
    assert outer == db.Box(0, 0, device.width, device.height)
    assert device.cell.bbox() == outer

    for port, layer in (("C", "Metal1"), ("B", "Metal1"), ("E", "Metal2")):
        assert len(device.ports[port]) == 1
        metal = flat_region(device.cell, layout.layer(*LAYERS[layer]))
        assert (db.Region(device.ports[port][0]) - metal).is_empty(), f"port {port} is not on {layer}"
    collector, base, emitter = (device.ports[port][0] for port in "CBE")
    assert base.top < emitter.bottom and emitter.top < collector.bottom


def test_no_net_labels_and_cell_reused():
    layout = db.Layout()
    device = npn.npn13g2(layout, 3)
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        assert info.datatype != 25 or device.cell.shapes(layer).is_empty(), f"a net label on {info}"
    assert npn.npn13g2(layout, 3).cell.cell_index() == device.cell.cell_index()
    with pytest.raises(ValueError):
        npn.npn13g2(layout, 11)


# EXTRACTION

def extraction_project(folder, nxs, broken=False):
    """Writes one top cell per Nx that places our device and labels its ports, with its schematic."""
    names = []
    for nx in nxs:
        layout = db.Layout()
        device = npn.npn13g2(layout, nx)
        if broken:
            windows = device.cell.shapes(layout.layer(*LAYERS["EmWind"]))
            windows.erase(max(windows.each(), key=lambda shape: shape.bbox().left))

        name = f"t_npn_nx{nx}"
        top = layout.create_cell(name)
        top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans()))
        for port, text_layer in (("C", "Metal1.text"), ("B", "Metal1.text"), ("E", "Metal2.text")):
            centre = device.ports[port][0].center()
            top.shapes(layout.layer(*LAYERS[text_layer])).insert(db.Text(port, centre.x, centre.y))
        layout.write(str(folder / f"{name}.gds"))

        # the substrate tie is the fourth terminal, left inside the cell
        (folder / f"{name}.cdl").write_text(f".subckt {name} C B E\nXQ1 C B E VEE npn13g2 nx={nx}\n.ends {name}\n")
        names.append(name)

    config = folder / "t_npn.toml"
    config.write_text(SIGNOFF_TOML.format(cells=", ".join(f'"{name}"' for name in names)))
    signoff = tool("signoff")
    check = subprocess.run([signoff, "validate", str(config)], cwd=folder, capture_output=True, text=True, timeout=60)
    assert check.returncode == 0, check.stdout + check.stderr
    run = subprocess.run([signoff, "extract", str(config), *names], cwd=folder, capture_output=True, text=True, timeout=300)
    return run.stdout + run.stderr


def assert_extracted_npn(folder, nx, log):
    netlist = folder / "build" / "extracted" / f"t_npn_nx{nx}.spice"
    assert netlist.is_file(), f"signoff extract wrote no netlist for Nx = {nx}:\n{log}"
    text = netlist.read_text()
    devices = re.findall(r"^X\S*\s+(?:\S+\s+){4}npn13g2\s+nx=(\d+)", text, re.MULTILINE | re.IGNORECASE)
    assert devices == [str(nx)], f"expected one npn13g2 nx={nx} in {netlist.name}, read {devices}:\n{text}"
    return text


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    return folder, extraction_project(folder, EXTRACT_NX)


@pytest.fixture(scope="module")
def extracted_broken(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract_broken")
    return folder, extraction_project(folder, EXTRACT_NX, broken=True)


@pytest.mark.parametrize("nx", EXTRACT_NX)
def test_signoff_reads_npn13g2(extracted, nx):
    folder, log = extracted
    text = assert_extracted_npn(folder, nx, log)
    print(next(line for line in text.splitlines() if "npn13g2" in line.lower()))


@pytest.mark.parametrize("nx", EXTRACT_NX)
def test_signoff_check_fails_without_an_emitter_window(extracted_broken, nx):
    folder, log = extracted_broken
    with pytest.raises(AssertionError):
        assert_extracted_npn(folder, nx, log)
    print(next(line for line in log.splitlines() if f"t_npn_nx{nx}:" in line))


# DEVICE TABLE

def table_lines():
    return npn.DEVICE_CSV.read_text().splitlines()


def write_table(folder, lines):
    path = folder / "npn13g2_device.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_loads():
    rows = npn.load()
    assert len(rows) == len(table_lines()) - 1
    assert {row.layer for row in rows} <= set(LAYERS)


def test_table_missing_file(tmp_path):
    with pytest.raises(npn.NpnTableError, match="is missing"):
        npn.load(tmp_path / "absent.csv")


def test_table_missing_column(tmp_path):
    lines = table_lines()
    header = lines[0].split(",")
    drop = header.index("growth")
    lines = [",".join(field for index, field in enumerate(line.split(",")) if index != drop) for line in lines]
    with pytest.raises(npn.NpnTableError, match="lacks the column growth"):
        npn.load(write_table(tmp_path, lines))


def test_table_garbled_number(tmp_path):
    lines = table_lines()
    row = next(index for index, line in enumerate(lines) if line.startswith("emitter_window,"))
    lines[row] = lines[row].replace("3.315 2.88", "3.315 2x88")
    with pytest.raises(npn.NpnTableError, match=r":%d: '2x88' in coordinates is not a number" % (row + 1)):
        npn.load(write_table(tmp_path, lines))


def test_table_duplicate_row(tmp_path):
    lines = table_lines()
    row = next(index for index, line in enumerate(lines) if line.startswith("emitter_window,"))
    with pytest.raises(npn.NpnTableError, match="emitter_window has a second row"):
        npn.load(write_table(tmp_path, lines + [lines[row]]))
    renamed = lines[row].replace("emitter_window,", "emitter_window_again,", 1)
    with pytest.raises(npn.NpnTableError, match="emitter_window_again repeats the row emitter_window"):
        npn.load(write_table(tmp_path, lines + [renamed]))
