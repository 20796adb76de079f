import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from egret import exclusive  # noqa: E402
from egret.template import main  # noqa: E402


def build(cell):
    return exclusive.build(cell, pair="n")


if __name__ == "__main__":
    main(build, __file__, sys.argv)
