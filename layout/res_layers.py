"""Add the layers that Magic leaves out of the IHP poly resistors.

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD
(7/0), so the kit's extraction and DRC would not see the devices.
"""
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
PSD = (14, 0)
NSD = (7, 0)
GROW_UM = 0.18


def add_layers(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    grow = int(round(GROW_UM / layout.dbu))
    resistors = 0
    for cell in layout.each_cell():
        if not cell.name.startswith(("rppd_", "rhigh_")):
            continue
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            raise SystemExit(f"{cell.name}: no PolyRes body")
        # one block over neighbouring bars, which sit closer than EXTB.b allows
        close = int(round(0.2 / layout.dbu))
        cell.shapes(extblock).insert(body.sized(grow + close).sized(-close))
        if cell.name.startswith("rhigh_"):
            cell.shapes(nsd).insert(db.Region(cell.shapes(psd)))
        resistors += 1
    if resistors == 0:
        raise SystemExit(f"{path}: no resistor cells")
    layout.write(path)
    print(f"{path}: EXTBlock on {resistors} resistor cells")


if __name__ == "__main__":
    add_layers(sys.argv[1])
