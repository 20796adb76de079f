import os
import re
import subprocess
import sys

import pytest

from conftest import CELLS, ROOT, one_line_naming, run_read_only

CASES = os.path.join(ROOT, "tests", "cases", "depends")
DEPENDS = os.path.join(ROOT, "scripts", "depends")


def generators():
    """The SOURCE of every depends line of the Makefile, with $* put as each cell."""
    with open(os.path.join(ROOT, "Makefile")) as handle:
        sources = re.findall(r"^\t\$\(DEPEND\) \S+ (\S+)", handle.read(), re.M)
    return sorted({source.replace("$*", name) for source in sources for name in CELLS})


def depends(out, *words, cwd=CASES):
    return subprocess.run([sys.executable, DEPENDS, str(out), *words], cwd=cwd, capture_output=True, text=True)


def test_every_module_imported_at_any_depth_is_listed(tmp_path):
    out = tmp_path / "tool.d"
    assert depends(out, "tool.py", "first.out", "second.out").returncode == 0
    lines = out.read_text().splitlines()
    listed = ["tool.py", "package/__init__.py", "package/first.py", "package/second.py", "package/third.py"]
    assert lines[0] == "first.out second.out: " + " ".join(listed)
    assert lines[2:] == [f"{path}:" for path in listed]


def test_a_module_run_with_m_lists_its_package(tmp_path):
    assert depends(tmp_path / "third.d", "package/third.py", "third.out").returncode == 0
    assert (tmp_path / "third.d").read_text().splitlines()[0] == "third.out: package/third.py package/__init__.py"


@pytest.mark.parametrize("source, message", [
    ("broken.py", "broken.py is no Python module"),
    ("lost.py", "lost.py imports package.nothing, which has no file in the project"),
    ("absent.py", "absent.py is missing"),
])
def test_a_source_that_cannot_be_read_fails_in_one_line(tmp_path, source, message):
    done = depends(tmp_path / "x.d", source, "x.out")
    assert one_line_naming(done, source) and message in done.stderr, done.stderr
    assert not (tmp_path / "x.d").exists()


def test_a_read_only_build_folder_fails_in_one_line(tmp_path):
    target = tmp_path / "build" / "deps" / "lef.d"
    done = run_read_only(tmp_path / "build", [sys.executable, DEPENDS, str(target), "egret/lef.py", "build/lef/x.lef"], cwd=ROOT)
    assert one_line_naming(done, target), done.stderr


def test_too_few_words_fail():
    done = depends("x.d", "tool.py")
    assert done.returncode == 2 and done.stderr.startswith("usage: depends")


def test_the_makefile_lists_modules_for_every_view():
    assert generators() == sorted([f"cells/{name}/{name}.py" for name in CELLS] +
                                  ["egret/characterise.py", "egret/gds.py", "egret/lef.py", "egret/verilog.py"])


@pytest.mark.parametrize("source", generators())
def test_the_list_holds_every_module_a_generator_loads(tmp_path, source):
    out = tmp_path / "view.d"
    assert depends(out, source, "view", cwd=ROOT).returncode == 0
    listed = set(out.read_text().splitlines()[0].split()[1:])
    module = source[:-3].replace("/", ".")
    load = (f"import runpy; runpy.run_path({source!r}, run_name='probe')" if source.startswith("cells")
            else f"import {module}")
    probe = (f"import os, sys; sys.path.insert(0, '.'); {load}; "
             "print('\\n'.join(os.path.relpath(m.__file__) for m in list(sys.modules.values()) "
             "if getattr(m, '__file__', None) and os.path.abspath(m.__file__).startswith(os.getcwd() + os.sep)))")
    done = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    loaded = set(done.stdout.split())
    assert "egret/__init__.py" in loaded and loaded - {source} <= listed
