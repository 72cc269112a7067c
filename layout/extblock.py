import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    polyres = layout.find_layer(*POLYRES)
    if psd is None or polyres is None:
        return 0
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        # Magic leaves EXTBlock out of its GDS; the kit's PCell draws it over the resistor's own pSD
        blocks = db.Region(cell.shapes(psd)).interacting(bodies)
        cell.shapes(extblock).insert(blocks)
        count += blocks.count()
    layout.write(path)
    return count


if __name__ == "__main__":
    for name in sys.argv[1:]:
        add_extblock(name)
