"""Layout of egret_fill_1: a filler of 1 site(s), no device.

Rails, NWell and the four horizontal ring segments carried across, each contacted and strapped to
its rail, so that abutted neighbours' rings, wells and implants run on without a gap (design review
L5) and a row of fillers keeps its ties contacted.
Run: python3 cells/egret_fill_1/egret_fill_1.py [out.gds]   (default build/gds/egret_fill_1.gds)
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from egret import template  # noqa: E402

if __name__ == "__main__":
    template.main(lambda: template.filler("egret_fill_1", 1), "egret_fill_1", sys.argv)
