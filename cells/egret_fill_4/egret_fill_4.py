import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from egret import template  # noqa: E402

if __name__ == "__main__":
    template.main(template.filler, __file__, sys.argv)
