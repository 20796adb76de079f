import math
import os
import re
import shutil
import subprocess

KIT = "ihp-sg13g2"
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such (command|vector)|could not find|unknown (subckt|model|device)|unable to open|"
                    r"is not a valid .* line|^too (few|many) (parameters|nodes)|failed!|singular matrix", re.I | re.M)
_FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError(f"PDK_ROOT is not set, so the kit {KIT} cannot be read")
    if not os.path.isdir(os.path.join(root, KIT)):
        raise SpiceError(f"the kit {KIT} is missing under PDK_ROOT: {os.path.join(root, KIT)} is no folder")
    return root


def model_file():
    path = os.path.join(pdk_root(), KIT, "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    if not os.path.isfile(path):
        raise SpiceError(f"{path} is missing")
    return path


def model_lines(process):
    """The lines that load the kit's low-voltage MOS models at a process corner (tt, ss, ...)."""
    if process not in SECTIONS:
        raise SpiceError(f"process {process!r} is none of {', '.join(SECTIONS)}")
    return [f'.lib "{model_file()}" {SECTIONS[process]}']


def spiceinit():
    path = os.path.join(pdk_root(), KIT, "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(path):
        raise SpiceError(f"{path} is missing")
    return path


def errors(text):
    """The lines of a log that void its results."""
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


def run(deck_text, folder, name="deck"):
    """Write the deck into folder and run `ngspice -b` on it there, beside a copy of the kit's
    .spiceinit, with one thread. Return the log's text. A non-zero exit or an error line in the log
    raises SpiceError. There is no time-out, because a deck bounds its work by its number of points."""
    return run_measured(deck_text, folder, name)[0]


def run_measured(deck_text, folder, name="deck"):
    """As run, and also the CPU seconds that ngspice took (user and system)."""
    deck, log = os.path.join(folder, f"{name}.sp"), os.path.join(folder, f"{name}.log")
    settings = spiceinit()
    try:
        os.makedirs(folder, exist_ok=True)
        with open(deck, "w") as handle:
            handle.write(deck_text)
        shutil.copyfile(settings, os.path.join(folder, ".spiceinit"))
    except OSError as error:
        raise SpiceError(f"cannot write {error.filename}: {error.strerror}") from None
    program = shutil.which("ngspice")
    if not program:
        raise SpiceError("ngspice is not on PATH")
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=pdk_root(), OMP_NUM_THREADS="1")
    # wait4 rather than communicate, so the rusage is this child's alone while other workers run.
    child = subprocess.Popen([program, "-b", f"{name}.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    text = child.stdout.read()
    child.stdout.close()
    _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    try:
        with open(log, "w") as handle:
            handle.write(text)
    except OSError as error:
        raise SpiceError(f"cannot write {log}: {error.strerror}") from None
    found = errors(text)
    if child.returncode != 0 or found:
        shown = "; ".join(found[:3]) or f"exit code {child.returncode}"
        raise SpiceError(f"ngspice failed on {deck}: {shown} (see {log})")
    return text, usage.ru_utime + usage.ru_stime


def joined_lines(path):
    """The lines of a SPICE file with every '+' continuation joined to the line it continues."""
    lines, current = [], ""
    with open(path, errors="replace") as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+"):
                current += " " + line[1:]
            else:
                lines.append(current)
                current = line
    lines.append(current)
    return lines


def check_netlist(path):
    """Raise SpiceError naming the file where a .subckt lacks its own .ends, as in a netlist cut short, so
    that the fault is not left to ngspice, which names only the deck that includes it."""
    unclosed = []
    for line in joined_lines(path):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            unclosed.append(words[1])
        elif head == ".ends":
            if not unclosed:
                raise SpiceError(f"netlist {path}: .ends with no .subckt open")
            name = unclosed.pop()
            if len(words) > 1 and words[1].lower() != name.lower():
                raise SpiceError(f"netlist {path}: .ends {words[1]} closes .subckt {name}; is the file cut short?")
    if unclosed:
        raise SpiceError(f"netlist {path} is cut short: .subckt {unclosed[-1]} has no .ends")


def blocks(text, tag="EGRET"):
    """{point number: {figure: value}} from the lines between 'TAG begin N' and 'TAG end N' (print's 'name = value')."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == tag and words[1] in ("begin", "end"):
            if words[1] == "begin":
                current = found.setdefault(int(words[2]), {})
            else:
                current = None
            continue
        if current is not None:
            match = _FIGURE.match(line)
            if match:
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise SpiceError(f"figure {match.group(1)} reads {match.group(2)!r}, which is no number") from None
                if not math.isfinite(value):
                    raise SpiceError(f"figure {match.group(1)} is {value}")
                current[match.group(1).lower()] = value
    return found
