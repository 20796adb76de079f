import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
CELLS = sorted(n for n in os.listdir(os.path.join(ROOT, "cells"))
               if os.path.isfile(os.path.join(ROOT, "cells", n, "cell.toml")))


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell's GDS, built by its own layout script into a temporary folder."""
    d = tmp_path_factory.mktemp("gds")
    out = {}
    for name in CELLS:
        path = str(d / f"{name}.gds")
        subprocess.run([sys.executable, os.path.join(ROOT, "cells", name, f"{name}.py"), path], check=True)
        out[name] = path
    return out
