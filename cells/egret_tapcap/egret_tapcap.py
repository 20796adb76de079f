import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from egret.template import CellLayout, main  # noqa: E402


def build(cell):
    layout = CellLayout(cell)
    layout.frame(closed=True)
    # No NMOS in the p+ ring: pSD fills its hole, so there is no pSD notch (pSD.b).
    layout.psd_fill_pring()
    return layout


if __name__ == "__main__":
    main(build, __file__, sys.argv)
