import ctypes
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


PR_CAPBSET_DROP, CAP_DAC_OVERRIDE = 24, 1


def _drop_override():
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_CAPBSET_DROP, CAP_DAC_OVERRIDE, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_CAPBSET_DROP, CAP_DAC_OVERRIDE) failed")


def run_read_only(folder, command, **options):
    """Run command while folder is read-only, and give the folder its mode back afterwards. Root writes
    through a read-only mode, so as root the child first drops CAP_DAC_OVERRIDE from its bounding set."""
    os.makedirs(folder, exist_ok=True)
    os.chmod(folder, 0o555)
    try:
        return subprocess.run(command, capture_output=True, text=True,
                              preexec_fn=_drop_override if os.geteuid() == 0 else None, **options)
    finally:
        os.chmod(folder, 0o755)


def one_line_naming(done, path):
    """A failed run that printed exactly one line, naming path, and no traceback."""
    lines = done.stderr.strip().splitlines()
    return done.returncode != 0 and len(lines) == 1 and str(path) in lines[0] and "Traceback" not in done.stderr
