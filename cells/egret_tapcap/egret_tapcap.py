"""Layout of egret_tapcap: the row end, two sites, no device.

Closed p+ and n+ rings contacted to the rails under them, NWell and pSD as in every cell; the p+
ring's hole is covered by pSD (no NMOS there, and no pSD notch under pSD.b).
Run: python3 cells/egret_tapcap/egret_tapcap.py [out.gds]   (default build/gds/egret_tapcap.gds)
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from egret.template import CellLayout, main  # noqa: E402

NAME = "egret_tapcap"
SITES = 2


def build():
    c = CellLayout(NAME, SITES)
    c.frame(closed=True)
    c.psd_fill_pring()
    return c


if __name__ == "__main__":
    main(build, NAME, sys.argv)
