import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from egret import exclusive  # noqa: E402
from egret.template import main  # noqa: E402


def build(cell):
    # XP3 (B) restores Y, in series with XP4, after a strike that pulls Y low, so it takes two fingers to keep
    # the critical charge above sg13g2_xnor2_1's. The second finger is what makes the cell 11 sites wide.
    return exclusive.build(cell, pair="p", stack_fingers=2)


if __name__ == "__main__":
    main(build, __file__, sys.argv)
