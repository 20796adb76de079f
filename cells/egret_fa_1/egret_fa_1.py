import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from egret import adder  # noqa: E402
from egret.template import main  # noqa: E402

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "egret_fa_1.spice")


def build(cell):
    # Widths and finger counts are read from the schematic. A resize that changes the cell's width stops
    # the script with the site count that cell.toml must then give.
    return adder.build(cell, SCHEMATIC)


if __name__ == "__main__":
    main(build, __file__, sys.argv)
