#!/usr/bin/env python3
"""Write one cell of a GDS, with everything under it, to a GDS of its own."""
import sys

import klayout.db as db


def main():
    source, cell, target = sys.argv[1:4]
    layout = db.Layout()
    layout.read(source)
    options = db.SaveLayoutOptions()
    options.select_cell(layout.cell(cell).cell_index())
    layout.write(target, options)


if __name__ == "__main__":
    main()
