# One SG13_dev PCell into a GDS file of its own, under the cell name given.
# klayout -zz -r layout/pcell.py -rd cell=NAME -rd pcell=PCELL -rd params="w=2u l=1u rotate=90" -rd out=FILE
# rotate turns the device counterclockwise about its origin
import pya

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
top.flatten(True)

# The PCell's own name texts would become stray labels in Magic.
for index in layout.layer_indexes():
    top.shapes(index).clear(pya.Shapes.STexts)
layout.write(out)
print(f"{cell}: {pcell} {params} {top.dbbox()}")
