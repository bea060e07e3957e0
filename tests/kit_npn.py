import pya

if "out" not in globals():
    raise RuntimeError("give the GDS to write with -rd out=FILE.gds")

nxs = [int(part) for part in (globals().get("nx") or "1,2,3,4,5,6,7,8,9,10").split(",")]

layout = pya.Layout()
layout.technology_name = "sg13g2"
for count in nxs:
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count})
    if device is None:
        raise RuntimeError("the SG13_dev library has no npn13G2 PCell: is KLAYOUT_PATH set to the kit's klayout folder?")
    flat = layout.create_cell(f"kit_npn13g2_nx{count}")
    flat.copy_tree(device)
    flat.flatten(True)

keep = [layout.cell(f"kit_npn13g2_nx{count}").cell_index() for count in nxs]
for index in [cell.cell_index() for cell in layout.each_cell()]:
    if index not in keep:
        layout.delete_cell(index)
layout.write(out)
