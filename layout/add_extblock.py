"""Add EXTBlock over the rppd heads of a GDS written by Magic"""

import sys

import klayout.db as db

PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    # Copy the pSD that touches a salicide block, which only the resistors carry
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD)))
    block = db.Region(top.begin_shapes_rec(layout.layer(*SALBLOCK)))
    heads = psd.interacting(block)
    top.shapes(layout.layer(*EXTBLOCK)).insert(heads)
    layout.write(path)
    print(f"add_extblock: {heads.count()} EXTBlock shapes in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
