# One SG13_dev PCell, or one cell of the kit's GDS, into a GDS file of its own
# under the cell name given.
# klayout -zz -r layout/pcell.py -rd cell=NAME -rd pcell=PCELL -rd params="w=2u l=1u rotate=90" -rd out=FILE
# A pcell of kit:NAME copies the kit's cell NAME, and rotate turns the device
# counterclockwise about its origin.
import os
import pya

KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

def finish(layout, top, kept_texts=()):
    top.flatten(True)
    # Texts would become stray labels in Magic. The DRC deck knows an
    # npn13G2 by its device texts on layer 63, so a kit cell keeps those.
    for index in layout.layer_indexes():
        if layout.get_info(index).layer not in kept_texts:
            top.shapes(index).clear(pya.Shapes.STexts)
    for other in [each for each in layout.each_cell() if each.cell_index() != top.cell_index()]:
        layout.delete_cell(other.cell_index())
    layout.write(out)
    print(f"{cell}: {pcell} {params} {top.dbbox()}")


if pcell.startswith("kit:"):
    kit = pya.Layout()
    kit.read(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_GDS))
    layout = pya.Layout()
    layout.dbu = kit.dbu
    top = layout.create_cell(cell)
    top.copy_tree(kit.cell(pcell[4:]))
    finish(layout, top, kept_texts=(63,))
    raise SystemExit(0)

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise SystemExit("SG13_dev is not loaded: set KLAYOUT_PATH to the kit's klayout folder")
declaration = library.layout().pcell_declaration(pcell)
if declaration is None:
    raise SystemExit(f"SG13_dev has no PCell {pcell}")

values = dict(pair.split("=", 1) for pair in params.split())
turn = int(values.pop("rotate", "0"))
known = {parameter.name for parameter in declaration.get_parameters()}
if set(values) - known:
    raise SystemExit(f"{pcell} has no parameter {sorted(set(values) - known)}")

variant = layout.add_pcell_variant(library, declaration.id(), values)
top = layout.create_cell(cell)
top.insert(pya.CellInstArray(variant, pya.Trans(turn // 90, False, 0, 0)))
finish(layout, top)
