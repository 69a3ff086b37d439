# Bounding box of a cell in its GDS (every layer, the generated implants and wells included), the
# figure the area row is held on: klayout -zz -r bbox.py -rd gds=X.gds -rd cell=C -rd out=X.bbox
import pya

gds, cell, out = gds, cell, out          # noqa: F821  (set by -rd on the command line)
ly = pya.Layout()
ly.read(gds)
c = ly.cell(cell)
if c is None:
    raise SystemExit("ERROR: cell %s not in %s" % (cell, gds))
b = c.dbbox()
with open(out, "w") as f:
    f.write("x0 %.3f\ny0 %.3f\nx1 %.3f\ny1 %.3f\n" % (b.left, b.bottom, b.right, b.top))
