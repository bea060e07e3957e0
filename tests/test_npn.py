import csv
import os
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
PITCH = 1850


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
    klayout = shutil.which("klayout")
    if klayout is None or "PDK_ROOT" not in os.environ:
        pytest.fail("the kit's device needs klayout on PATH and PDK_ROOT set")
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

@pytest.mark.parametrize("nx", npn.NX_RANGE)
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


@pytest.mark.parametrize("nx", [1, 10])
def test_emitter_count_accepted(nx):
    assert npn.npn13g2(db.Layout(), nx).cell.name == f"osv_npn13g2_nx{nx}"


@pytest.mark.parametrize("nx", [0, 11, 2.0])
def test_emitter_count_refused(nx):
    with pytest.raises(ValueError, match="1 to 10 emitters"):
        npn.npn13g2(db.Layout(), nx)


# DEVICE TABLE

def table_lines():
    return npn.DEVICE_CSV.read_text().splitlines()


def write_table(folder, lines):
    path = folder / "npn13g2_device.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def edited_table(folder, edits):
    """The real table with rows changed, dropped (None) or added as a copy of another row ("copy")."""
    with npn.DEVICE_CSV.open(newline="") as handle:
        rows = {row["shape"]: row for row in csv.DictReader(handle)}
    for shape, change in edits.items():
        if change is None:
            del rows[shape]
        elif "copy" in change:
            rows[shape] = dict(rows[change["copy"]], shape=shape)
            rows[shape].update((column, value) for column, value in change.items() if column != "copy")
        else:
            rows[shape].update(change)

    path = folder / "npn13g2_device.csv"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, npn.COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows.values())
    return path


ROW = r"npn13g2_device\.csv:\d+: "
TABLE = r"npn13g2_device\.csv: "
RING = "0.2 0.2 6.5 6.91"
LIMITS = [
    # emitter counts
    pytest.param({"device_label": {"nx": "0-10"}}, ROW + "nx '0-10' is not within 1-10", id="nx_0"),
    pytest.param({"device_label": {"nx": "1-11"}}, ROW + "nx '1-11' is not within 1-10", id="nx_11"),
    pytest.param({"device_label": {"nx": "10-1"}}, ROW + "nx '10-1' is not within 1-10", id="nx_reversed"),
    pytest.param({"device_label": {"nx": "1-x"}}, ROW + "nx '1-x' is not a range", id="nx_garbled"),
    pytest.param({"device_label": {"nx": "1-"}}, ROW + "nx '1-' is not a range", id="nx_open"),
    pytest.param({"device_label": {"nx": "1"},
                  "device_label_middle": {"copy": "device_label", "nx": "2-9"},
                  "device_label_last": {"copy": "device_label", "nx": "10"}}, None, id="nx_1_and_10_alone"),

    # grid
    pytest.param({"emitter_window": {"coordinates": "3.316 2.88 3.385 3.78"}},
                 ROW + "3.316 um is off the 5 nm grid in the coordinates of emitter_window", id="off_grid"),
    pytest.param({"emitter_window": {"coordinates": "3.32 2.88 3.385 3.78"}}, None, id="on_grid"),
    pytest.param({"transistor": {"step": "1.851"}}, ROW + "1.851 um is off the 5 nm grid in the step of transistor",
                 id="step_off_grid"),
    pytest.param({"heat_label": {"coordinates": "3.3505 3.33"}},
                 ROW + "3.3505 um is no whole number of nm in the coordinates of heat_label", id="text_part_nm"),
    pytest.param({"heat_label": {"coordinates": "3.351 3.33"}}, None, id="text_off_grid_whole_nm"),
    pytest.param({"device_label": {"size": "nan"}}, ROW + "'nan' is not a number in the size of device_label",
                 id="text_size_nan"),

    # steps
    pytest.param({"device_label": {"step": "0.005"}}, ROW + "a fixed shape needs a step of 0", id="fixed_step"),
    pytest.param({"transistor": {"step": "0"}}, ROW + "a stretch shape needs a step above 0", id="stretch_step_0"),
    pytest.param({"transistor": {"step": "0.005"}}, None, id="stretch_step_5nm"),
    pytest.param({"transistor": {"step": "-1.85"}}, ROW + "'-1.85' is not a length in the step of transistor",
                 id="step_negative"),
    pytest.param({"base_label": {"step": "-0.925"}}, ROW + "a shift shape needs a step above 0", id="text_step_negative"),

    # rings
    pytest.param({"tie_active": {"coordinates": RING + " 0.1 0.7 6.0 6.41"}},
                 ROW + "the inner box of tie_active is not inside its outer box", id="ring_inner_outside"),
    pytest.param({"tie_active": {"coordinates": RING + " 0.2 0.7 6.0 6.41"}},
                 ROW + "the inner box of tie_active is not inside", id="ring_touches_left"),
    pytest.param({"tie_active": {"coordinates": RING + " 0.7 0.2 6.0 6.41"}},
                 ROW + "the inner box of tie_active is not inside", id="ring_touches_bottom"),
    pytest.param({"tie_active": {"coordinates": RING + " 0.7 0.7 6.5 6.41"}},
                 ROW + "the inner box of tie_active is not inside", id="ring_touches_right"),
    pytest.param({"tie_active": {"coordinates": RING + " 0.7 0.7 6.0 6.91"}},
                 ROW + "the inner box of tie_active is not inside", id="ring_touches_top"),
    pytest.param({"tie_active": {"coordinates": RING + " 0.205 0.205 6.495 6.905"}}, None, id="ring_5nm_inside"),
    pytest.param({"tie_active": None}, TABLE + "tie_active must be a ring on Activ for every Nx", id="tie_ring_missing"),
    pytest.param({"tie_active": {"nx": "1-9"}}, TABLE + "tie_active must be a ring on Activ for every Nx",
                 id="tie_ring_short"),

    # ports
    pytest.param({"collector_metal": {"nx": "3-10"}}, TABLE + "the port C has 0 rows for Nx = 2, not one",
                 id="port_none"),
    pytest.param({"collector_metal": {"nx": "1-10"}}, TABLE + "the port C has 2 rows for Nx = 1, not one",
                 id="port_twice"),
    pytest.param({"base_metal": {"port": ""}}, TABLE + "the port B has 0 rows for Nx = 1", id="port_dropped"),
    pytest.param({"base_metal": {"port": "E"}}, ROW + "a port is C or B on a Metal1 box or E on a Metal2 box, "
                 "not E on Metal1 box", id="port_wrong_layer"),
    pytest.param({"base_metal": {"port": "S"}}, ROW + "a port is C or B", id="port_unknown"),

    # pSD origin and extent
    pytest.param({"tie_implant": {"coordinates": "0.005 0 6.7 7.11 0.9 0.9 5.8 6.21"}},
                 TABLE + r"for Nx = 1 the pSD must start at the device origin \(0, 0\)", id="psd_off_origin"),
    pytest.param({"transistor": {"coordinates": "0.9 0.9 6.705 6.21"}},
                 TABLE + "for Nx = 1 shapes reach past the pSD extent", id="past_right"),
    pytest.param({"transistor": {"coordinates": "0.9 0.9 6.7 6.21"}}, None, id="at_right"),
    pytest.param({"transistor": {"coordinates": "0.9 0.9 5.8 7.115"}},
                 TABLE + "for Nx = 1 shapes reach past the pSD extent", id="past_top"),
    pytest.param({"transistor": {"coordinates": "0.9 0.9 5.8 7.11"}}, None, id="at_top"),
    pytest.param({"transistor": {"step": "1.955"}}, TABLE + "for Nx = 10 shapes reach past the pSD extent",
                 id="past_right_at_nx10"),
    pytest.param({"transistor": {"step": "1.95"}}, None, id="at_right_at_nx10"),
    pytest.param({"collector_metal": {"coordinates": "2.425 4.35 4.275 7.115"}},
                 TABLE + "for Nx = 2 shapes reach past the pSD extent", id="past_top_from_nx2"),

    # row fields
    pytest.param({"emitter_window": {"shape": ""}}, ROW + "the row has no shape name", id="no_name"),
    pytest.param({"emitter_window": {"layer": "Metal9"}}, ROW + "no kit layer is called Metal9", id="unknown_layer"),
    pytest.param({"emitter_window": {"growth": "bend"}}, ROW + "the growth 'bend' is none of", id="unknown_growth"),
    pytest.param({"emitter_window": {"form": "circle"}}, ROW + "the form 'circle' is none of", id="unknown_form"),
    pytest.param({"emitter_window": {"coordinates": "3.315 2.88 3.385"}}, ROW + "a box needs 4 coordinates, not 3",
                 id="box_short"),
    pytest.param({"emitter_window": {"coordinates": "3.385 2.88 3.315 3.78"}}, ROW + "emitter_window has an empty box",
                 id="box_reversed"),
    pytest.param({"emitter_window": {"coordinates": "3.315 2.88 3.315 3.78"}}, ROW + "emitter_window has an empty box",
                 id="box_zero_width"),
    pytest.param({"emitter_window": {"coordinates": "3.315 2.88 3.32 3.78"}}, None, id="box_5nm_wide"),
    pytest.param({"emitter_window": {"text": "E"}}, ROW + "the box emitter_window takes no text or size",
                 id="box_with_text"),
    pytest.param({"active_mask": {"coordinates": "2.425 2.71 4.275 2.71"}},
                 ROW + "a polygon needs at least three x y pairs", id="polygon_two_points"),
    pytest.param({"active_mask": {"coordinates": "2.425 2.71 4.275 2.71 3.35"}},
                 ROW + "a polygon needs at least three x y pairs", id="polygon_odd"),
    pytest.param({"active_mask": {"coordinates": "2.425 2.71 4.275 2.71 3.35 4.31"}}, None, id="polygon_three_points"),
    pytest.param({"device_label": {"text": ""}}, ROW + "the text row device_label has no text", id="text_empty"),
    pytest.param({"device_label": {"size": "0"}}, ROW + "the text device_label needs a size above 0", id="text_size_0"),
    pytest.param({"device_label": {"size": "0.001"}}, None, id="text_size_1nm"),
    pytest.param({"collector_label": {"growth": "stretch"}}, ROW + "a text cannot stretch", id="text_stretch"),
]


@pytest.mark.parametrize("edits, complaint", LIMITS)
def test_table_limits(tmp_path, edits, complaint):
    path = edited_table(tmp_path, edits)
    if complaint is None:
        npn.load(path)
    else:
        with pytest.raises(npn.NpnTableError, match=complaint):
            npn.load(path)


def test_table_missing_file(tmp_path):
    with pytest.raises(npn.NpnTableError, match="absent.csv is missing"):
        npn.load(tmp_path / "absent.csv")


def test_table_missing_column(tmp_path):
    lines = table_lines()
    header = lines[0].split(",")
    drop = header.index("growth")
    lines = [",".join(field for index, field in enumerate(line.split(",")) if index != drop) for line in lines]
    with pytest.raises(npn.NpnTableError, match=TABLE + "the header must be shape,layer,nx,growth,step"):
        npn.load(write_table(tmp_path, lines))


def test_table_extra_field(tmp_path):
    lines = table_lines()
    row = next(index for index, line in enumerate(lines) if line.startswith("emitter_window,"))
    lines[row] += ","
    with pytest.raises(npn.NpnTableError, match=r"\.csv:%d: 11 fields where 10 are expected" % (row + 1)):
        npn.load(write_table(tmp_path, lines))


def test_table_without_rows(tmp_path):
    with pytest.raises(npn.NpnTableError, match="holds no rows"):
        npn.load(write_table(tmp_path, table_lines()[:1]))


def test_table_garbled_number(tmp_path):
    lines = table_lines()
    row = next(index for index, line in enumerate(lines) if line.startswith("emitter_window,"))
    lines[row] = lines[row].replace("3.315 2.88", "3.315 2x88")
    with pytest.raises(npn.NpnTableError,
                       match=r"\.csv:%d: '2x88' is not a number in the coordinates of emitter_window" % (row + 1)):
        npn.load(write_table(tmp_path, lines))


def test_table_duplicate_row(tmp_path):
    lines = table_lines()
    row = next(index for index, line in enumerate(lines) if line.startswith("emitter_window,"))
    with pytest.raises(npn.NpnTableError, match="emitter_window has a second row"):
        npn.load(write_table(tmp_path, lines + [lines[row]]))
    renamed = lines[row].replace("emitter_window,", "emitter_window_again,", 1)
    with pytest.raises(npn.NpnTableError, match="emitter_window_again repeats the row emitter_window"):
        npn.load(write_table(tmp_path, lines + [renamed]))
