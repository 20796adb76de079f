import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from egret import exclusive  # noqa: E402
from egret.template import main  # noqa: E402


def build(cell):
    # XP4 restores X after a strike that pulls it low, so it takes two fingers to keep the critical charge
    # above sg13g2_xor2_1's. The PMOS row then holds one strip and the cell stays 10 sites wide.
    return exclusive.build(cell, pair="n", first_fingers=2)


if __name__ == "__main__":
    main(build, __file__, sys.argv)
