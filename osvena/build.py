import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import cells, lef, template

ROOT = Path(__file__).resolve().parent.parent
FILLS = (1, 2, 4)


def drawn(layout):
    latch = cells.latch(layout)
    return ([cells.buf(layout), cells.bias(layout), latch, cells.div2(layout, latch)]
            + [cells.fill(layout, sites) for sites in FILLS])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw every cell into build/gds and write its LEF into build/lef.")
    parser.add_argument("--out", default=str(ROOT / "build"), help="build folder")
    args = parser.parse_args(argv)
    out = Path(args.out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "lef").mkdir(parents=True, exist_ok=True)

    layout = db.Layout()
    layout.dbu = 0.001
    for cell in drawn(layout):
        if near := template.inner_metal_near_rails(cell.cell, layout, cell.stacks):
            raise SystemExit(f"{cell.name}: inner metal in the rails' keep-out, where a flipped row's rail stacks stand: "
                             + ", ".join(f"{metal} {box}" for metal, box in near[:4]))
        single = db.Layout()
        single.dbu = layout.dbu
        copy = single.create_cell(cell.name)
        copy.copy_tree(cell.cell)
        single.write(str(out / "gds" / f"{cell.name}.gds"))
        text = lef.library([lef.macro(layout, cell.cell, cell.pins, spacer=cell.spacer)], site=False)
        (out / "lef" / f"{cell.name}.lef").write_text(text)
        print(f"{cell.name}: {cell.width / 1000:g} by {template.ROW_HEIGHT / 1000:g} um")
    (out / "lef" / "osvena_site.lef").write_text(lef.site())
    return 0


if __name__ == "__main__":
    sys.exit(main())
