import os
import tomllib

from egret import liberty

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KINDS = ("logic", "filler", "tapcap")
DIRECTIONS = ("input", "output", "inout")
USES = ("power", "ground")


class CellError(ValueError):
    pass


def names(root=ROOT):
    """Every cell with a cell.toml under root/cells, sorted."""
    folder = os.path.join(root, "cells")
    if not os.path.isdir(folder):
        raise CellError(f"{folder} is missing")
    return sorted(name for name in os.listdir(folder) if os.path.isfile(os.path.join(folder, name, "cell.toml")))


def path(root, name):
    return os.path.join(root, "cells", name, "cell.toml")


def signal_pins(cell):
    """(inputs, outputs) in port order; supply pins are neither."""
    pins = cell["pins"]
    inputs = [port for port in cell["ports"] if pins[port]["direction"] == "input" and not pins[port].get("use")]
    outputs = [port for port in cell["ports"] if pins[port]["direction"] == "output"]
    return inputs, outputs


def supply_pins(cell):
    """{pin: "power" | "ground"} in port order."""
    return {port: cell["pins"][port]["use"] for port in cell["ports"] if cell["pins"][port].get("use") in USES}


def functions(cell):
    """{output: Liberty function tree}."""
    _, outputs = signal_pins(cell)
    return {pin: liberty.parse_function(cell["pins"][pin]["function"]) for pin in outputs}


def read(root, name):
    """cells/NAME/cell.toml as a dict, checked; raises CellError naming the file, the pin and the fault."""
    where = path(root, name)
    if not os.path.isfile(where):
        known = ", ".join(names(root)) if os.path.isdir(os.path.join(root, "cells")) else "none"
        raise CellError(f"{where} is missing (cells: {known})")
    with open(where, "rb") as handle:
        try:
            cell = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise CellError(f"{where}: {error}") from None

    def fail(text):
        raise CellError(f"{where}: {text}")

    for key in ("name", "kind", "footprint", "sites", "ports", "pins"):
        if key not in cell:
            fail(f"{key} is missing")
    if cell["name"] != name:
        fail(f"name is {cell['name']!r}, the folder is {name}")
    if cell["kind"] not in KINDS:
        fail(f"kind {cell['kind']!r} is not one of {', '.join(KINDS)}")
    if not isinstance(cell["sites"], int) or isinstance(cell["sites"], bool) or cell["sites"] < 1:
        fail(f"sites {cell['sites']!r} is no whole number of sites")
    ports, pins = cell["ports"], cell["pins"]
    if not isinstance(ports, list) or not isinstance(pins, dict):
        fail("ports must be a list and pins a table")
    if len(set(ports)) != len(ports):
        fail(f"ports {ports} name a pin twice")
    for pin in ports:
        if pin not in pins:
            fail(f"port {pin} has no [pins.{pin}]")
    for pin in pins:
        if pin not in ports:
            fail(f"pin {pin} is not in ports")
    for pin in ports:
        entry = pins[pin]
        if entry.get("direction") not in DIRECTIONS:
            fail(f"pin {pin} has direction {entry.get('direction')!r}")
        if "use" in entry and entry["use"] not in USES:
            fail(f"pin {pin} has use {entry['use']!r}")
        if entry["direction"] == "output" and "function" not in entry:
            fail(f"output {pin} has no function")
        if entry["direction"] != "output" and "function" in entry:
            fail(f"pin {pin} is no output but has a function")
    if sorted(supply_pins(cell).values()) != ["ground", "power"]:
        fail("needs one pin of use power and one of use ground")

    # Port order as the kit's: outputs, inputs, then the supplies.
    rank = [0 if pins[p]["direction"] == "output" else 2 if pins[p].get("use") else 1 for p in ports]
    if rank != sorted(rank):
        fail(f"ports {ports} must list the outputs first, then the inputs, then the supplies")

    inputs, outputs = signal_pins(cell)
    for pin in outputs:
        try:
            tree = liberty.parse_function(pins[pin]["function"])
        except liberty.LibertyError as error:
            fail(f"output {pin}: {error}")
        unknown = [other for other in liberty.variables(tree) if other not in inputs]
        if unknown:
            fail(f"output {pin}: the function {pins[pin]['function']!r} reads {', '.join(unknown)}, "
                 f"which {'is' if len(unknown) == 1 else 'are'} no input pin of the cell")
    if cell["kind"] == "logic":
        if not outputs:
            fail("a logic cell needs an output")
        drive = cell.get("drive")
        if not isinstance(drive, (int, float)) or isinstance(drive, bool) or not drive > 0:
            fail("a logic cell needs a positive drive")
    elif inputs or outputs:
        fail(f"a {cell['kind']} cell has supply pins only")
    return cell
