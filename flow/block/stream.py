import argparse
import sys
import tempfile
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from osvena.layers import LAYERS  # noqa: E402

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def layer_map():
    """A LEF/DEF layer map for the kit's layers: wires and vias as drawn, pins also on the pin datatype and their
    names on the text datatype, and the die area on the boundary layer."""
    lines = []
    for metal in METALS:
        layer, datatype = LAYERS[metal]
        lines.append(f"{metal} NET,SPNET,VIA,PIN,LEFPIN,FILL {layer} {datatype}")
        if f"{metal}.pin" in LAYERS:
            lines.append(f"{metal} PIN {LAYERS[metal + '.pin'][0]} {LAYERS[metal + '.pin'][1]}")
            lines.append(f"NAME {metal}/PIN {LAYERS[metal + '.text'][0]} {LAYERS[metal + '.text'][1]}")
            lines.append(f"{metal} LABEL {LAYERS[metal + '.text'][0]} {LAYERS[metal + '.text'][1]}")
    for cut in CUTS:
        layer, datatype = LAYERS[cut]
        lines.append(f"{cut} NET,SPNET,VIA {layer} {datatype}")
    layer, datatype = LAYERS["prBoundary"]
    lines.append(f"DIEAREA ALL {layer} {datatype}")
    return "\n".join(lines) + "\n"


def stream(definition, lefs, cells, output, top):
    macros = []
    for path in cells:
        layout = db.Layout()
        layout.read(str(path))
        macros.append(layout)
    with tempfile.NamedTemporaryFile("w", suffix=".map", delete=False) as handle:
        handle.write(layer_map())
        map_file = handle.name
    config = db.LEFDEFReaderConfiguration()
    config.map_file = map_file
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.read_lef_with_def = False
    config.macro_layouts = macros
    config.macro_resolution_mode = 0
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(definition), options)
    Path(map_file).unlink()
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"stream: {definition} gives {len(tops)} top cells")
    tops[0].name = top
    missing = [cell.name for cell in layout.each_cell() if cell.name.startswith("osv_") and cell.is_empty()
               and cell.name != top]
    if missing:
        raise SystemExit(f"stream: no layout for {', '.join(sorted(missing))}")
    layout.write(str(output))
    print(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stream a routed block's DEF into GDS with the cells' own layouts.")
    parser.add_argument("definition", type=Path)
    parser.add_argument("--lef", type=Path, action="append", required=True)
    parser.add_argument("--gds", type=Path, action="append", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)
    stream(options.definition, options.lef, options.gds, options.out, options.top)


if __name__ == "__main__":
    main()
