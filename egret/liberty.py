import math
import re

import numpy as np

TIME, CAP, ENERGY, LEAKAGE = 1e-9, 1e-12, 1e-12, 1e-12  # ns, pF, pJ (pF * V^2), pW
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
SENSES = ("positive_unate", "negative_unate", "non_unate")
PG_TYPES = {"power": "primary_power", "ground": "primary_ground"}
OPERATORS = {"and": "&", "or": "|", "xor": "^"}


class LibertyError(ValueError):
    pass


# BOOLEAN FUNCTIONS

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])(?![A-Za-z0-9_])|(\S))")


def parse_function(text):
    """Liberty function text -> tree of ("var", name), ("const", 0|1), ("not", a), ("and"|"or"|"xor", a, b).
    Precedence as Liberty's: inversion (! and postfix '), then ^, then & (also * and a space), then | (also +)."""
    if not isinstance(text, str) or not text.strip():
        raise LibertyError(f"function {text!r} is empty")
    tokens, at = [], 0
    while at < len(text):
        if text[at:].strip() == "":
            break
        match = _TOKEN.match(text, at)
        if not match:
            raise LibertyError(f"function {text!r}: cannot read it at {text[at:]!r}")
        name, const, mark = match.groups()
        if mark is not None and mark not in "!'^&*|+()":
            raise LibertyError(f"function {text!r}: unknown character {mark!r}")
        tokens.append(("name", name) if name else ("const", int(const)) if const else ("mark", mark))
        at = match.end()
    position = [0]

    def peek():
        return tokens[position[0]] if position[0] < len(tokens) else ("end", None)

    def take():
        token = peek()
        position[0] += 1
        return token

    def starts_operand(token):
        return token[0] in ("name", "const") or token == ("mark", "(") or token == ("mark", "!")

    def unary():
        token = take()
        if token == ("mark", "!"):
            node = ("not", unary())
        elif token == ("mark", "("):
            node = either()
            if take() != ("mark", ")"):
                raise LibertyError(f"function {text!r}: a parenthesis is not closed")
        elif token[0] == "name":
            node = ("var", token[1])
        elif token[0] == "const":
            node = ("const", token[1])
        else:
            raise LibertyError(f"function {text!r}: an operand is missing")
        while peek() == ("mark", "'"):
            take()
            node = ("not", node)
        return node

    def xor():
        node = unary()
        while peek() == ("mark", "^"):
            take()
            node = ("xor", node, unary())
        return node

    def conjunction():
        node = xor()
        while peek() in (("mark", "&"), ("mark", "*")) or starts_operand(peek()):
            if peek()[0] == "mark" and peek()[1] in "&*":
                take()
            node = ("and", node, xor())
        return node

    def either():
        node = conjunction()
        while peek() in (("mark", "|"), ("mark", "+")):
            take()
            node = ("or", node, conjunction())
        return node

    tree = either()
    if peek()[0] != "end":
        raise LibertyError(f"function {text!r}: unexpected {peek()[1]!r}")
    return tree


def variables(tree):
    """The names that a function tree reads, in order of first use."""
    if tree[0] == "var":
        return [tree[1]]
    if tree[0] == "const":
        return []
    return list(dict.fromkeys(name for child in tree[1:] for name in variables(child)))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "var":
        if tree[1] not in levels:
            raise LibertyError(f"no level given for {tree[1]}")
        return int(bool(levels[tree[1]]))
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    a, b = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


def to_verilog(tree):
    kind = tree[0]
    if kind == "var":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{to_verilog(tree[1])}" if tree[1][0] in ("var", "const") else f"~({to_verilog(tree[1])})"
    return f"({to_verilog(tree[1])} {OPERATORS[kind]} {to_verilog(tree[2])})"


# READER

class Group:
    """A Liberty group: kind (cell, pin, ...), its arguments, simple attributes (last wins), complex ones, child groups."""

    def __init__(self, kind, args):
        self.kind, self.args, self.attributes, self.complex, self.groups = kind, args, {}, [], []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind, name):
        found = [group for group in self.groups if group.kind == kind and group.name == name]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name}: {len(found)} {kind} groups named {name}")
        return found[0]

    def numbers(self, key):
        """A complex attribute such as index_1 or values, as floats."""
        for name, args in self.complex:
            if name == key:
                try:
                    return np.array([float(word) for arg in args for word in arg.replace(",", " ").split()], float)
                except ValueError as error:
                    raise LibertyError(f"{self.kind} {self.name}: {key} holds {error}") from None
        raise LibertyError(f"{self.kind} {self.name}: no {key}")

    def table(self):
        """(index_1, index_2, values as a 2-D array) of a 2-D table group."""
        first, second, values = self.numbers("index_1"), self.numbers("index_2"), self.numbers("values")
        if values.size != first.size * second.size:
            raise LibertyError(f"{self.kind}: {values.size} values for a {first.size} x {second.size} table")
        return first, second, values.reshape(first.size, second.size)


_LEX = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"((?:[^"\\]|\\.)*)"|([{}();:,])|([^\s{}();:,"]+)', re.S)


def read(text):
    """Liberty text -> its library Group. Raises LibertyError on text that is not Liberty."""
    tokens = []
    for match in _LEX.finditer(text):
        if match.group(1) is not None:
            tokens.append(("str", match.group(1).replace("\\\n", "")))
        elif match.group(2):
            tokens.append(("mark", match.group(2)))
        elif match.group(3):
            tokens.append(("word", match.group(3)))
    covered = sum(match.end() - match.start() for match in _LEX.finditer(text))
    if covered != len(text):
        raise LibertyError("Liberty text holds an unreadable part (an unclosed string or comment?)")
    at = 0

    def expect(mark):
        nonlocal at
        if at >= len(tokens) or tokens[at] != ("mark", mark):
            if at >= len(tokens):
                raise LibertyError(f"Liberty: the text ends where {mark!r} is expected (cut short?)")
            raise LibertyError(f"Liberty: expected {mark!r}, found {tokens[at][1]!r}")
        at += 1

    def statement(parent):
        nonlocal at
        kind, name = tokens[at]
        if kind not in ("word", "str"):
            raise LibertyError(f"Liberty: unexpected {name!r}")
        at += 1
        if at < len(tokens) and tokens[at] == ("mark", ":"):
            at += 1
            words = []
            while at < len(tokens) and tokens[at] not in (("mark", ";"), ("mark", "}")):
                words.append(tokens[at][1])
                at += 1
            if at < len(tokens) and tokens[at] == ("mark", ";"):
                at += 1
            parent.attributes[name] = " ".join(words)
            return
        expect("(")
        args, current = [], []
        while at < len(tokens) and tokens[at] != ("mark", ")"):
            if tokens[at] == ("mark", ","):
                args.append(" ".join(current))
                current = []
            else:
                current.append(tokens[at][1])
            at += 1
        if current or args:
            args.append(" ".join(current))
        expect(")")
        if at < len(tokens) and tokens[at] == ("mark", "{"):
            at += 1
            group = Group(name, args)
            while at < len(tokens) and tokens[at] != ("mark", "}"):
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            if at < len(tokens) and tokens[at] == ("mark", ";"):
                at += 1
            parent.complex.append((name, args))

    top = Group("", [])
    while at < len(tokens):
        statement(top)
    libraries = top.all("library")
    if len(libraries) != 1:
        raise LibertyError(f"Liberty text holds {len(libraries)} library groups, not one")
    return libraries[0]


def read_file(path):
    """read() of a file; every fault names the file."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    try:
        return read(text)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


# WRITER

def _finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{what}: {value!r} is no number") from None
    if not math.isfinite(number):
        raise LibertyError(f"{what}: {number} is not finite")
    return number


def _index(values, what):
    try:
        index = np.array(values, float)
    except (TypeError, ValueError):
        raise LibertyError(f"{what}: not a list of numbers") from None
    if index.ndim != 1 or index.size == 0:
        raise LibertyError(f"{what}: not a list of numbers")
    if not np.isfinite(index).all() or (index <= 0).any() or (np.diff(index) <= 0).any():
        raise LibertyError(f"{what}: each entry must be finite and positive, and each above the last")
    return index


def _table(values, shape, what, positive):
    try:
        table = np.array(values, float)
    except (TypeError, ValueError):
        raise LibertyError(f"{what}: not a table of numbers") from None
    if table.shape != shape:
        raise LibertyError(f"{what}: its shape is {table.shape}, and its indices make {shape}")
    if not np.isfinite(table).all():
        raise LibertyError(f"{what}: holds a value that is not finite")
    if positive and (table <= 0).any():
        raise LibertyError(f"{what}: holds a value of zero or less")
    return table


def _need(mapping, key, what):
    if not isinstance(mapping, dict) or key not in mapping or mapping[key] is None:
        raise LibertyError(f"{what}: {key} is missing")
    return mapping[key]


def _number(value):
    return f"{value:.6g}"


def _row(values, scale):
    return ", ".join(_number(value / scale) for value in values)


def _quote_list(values, scale):
    return f'"{_row(values, scale)}"'


def _group_table(kind, template, first, second, table, scale, indent):
    pad = " " * indent
    rows = ", \\\n".join(f"{pad}    {_quote_list(row, scale)}" for row in table)
    return (f"{pad}{kind} ({template}) {{\n"
            f"{pad}  index_1 ({_quote_list(first, TIME)});\n"
            f"{pad}  index_2 ({_quote_list(second, CAP)});\n"
            f"{pad}  values ( \\\n{rows} \\\n{pad}  );\n"
            f"{pad}}}\n")


def _check_name(name, what):
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise LibertyError(f"{what}: {name!r} is no name")
    return name


def _pg_pins(cell, what):
    pg = _need(cell, "pg_pins", what)
    if not isinstance(pg, dict) or not pg:
        raise LibertyError(f"{what}: pg_pins is empty")
    for pin, use in pg.items():
        _check_name(pin, what)
        if use not in PG_TYPES:
            raise LibertyError(f"{what}: pg pin {pin} has use {use!r}, not power or ground")
    if sorted(pg.values()) != ["ground", "power"]:
        raise LibertyError(f"{what}: needs one power and one ground pg pin, has {pg}")
    return pg


def _pg_text(pg, indent=4):
    pad = " " * indent
    return "".join(f"{pad}pg_pin ({pin}) {{\n{pad}  voltage_name : {pin};\n{pad}  pg_type : {PG_TYPES[use]};\n{pad}}}\n"
                   for pin, use in pg.items())


def _cell_head(cell, what):
    area = _finite(_need(cell, "area", what), f"{what} area")
    if area <= 0:
        raise LibertyError(f"{what}: area {area} is not positive")
    footprint = _need(cell, "footprint", what)
    if not isinstance(footprint, str) or not footprint:
        raise LibertyError(f"{what}: footprint is empty")
    return area, footprint


def _filler(cell, what):
    area, footprint = _cell_head(cell, what)
    pg = _pg_pins(cell, what)
    text = (f"  cell ({cell['name']}) {{\n    area : {_number(area)};\n    cell_footprint : \"{footprint}\";\n"
            "    cell_leakage_power : 0;\n    dont_touch : true;\n    dont_use : true;\n")
    if cell["kind"] == "filler":
        text += "    is_filler_cell : true;\n"
    return text + _pg_text(pg) + "  }\n"


def _side(given, inputs, related, what):
    """A group's side state as ((input, level), ...) in port order; () for the default group."""
    if given is None:
        return ()
    if not isinstance(given, dict) or not given:
        raise LibertyError(f"{what}: when must be a table of input levels, has {given!r}")
    for pin, level in given.items():
        if pin not in inputs or pin == related:
            raise LibertyError(f"{what}: when names {pin}, which is no other input of the cell")
        if level not in (0, 1) or isinstance(level, bool):
            raise LibertyError(f"{what}: when gives {pin} the level {level!r}, not 0 or 1")
    return tuple((pin, given[pin]) for pin in inputs if pin in given)


def _when(side):
    return "&".join(pin if level else f"!{pin}" for pin, level in side)


def _conditions(side, indent):
    """The when and sdf_cond lines of a group, in the kit's forms ("!B", "(B == 1'b0)")."""
    if not side:
        return ""
    pad = " " * indent
    condition = " && ".join(f"{pin} == 1'b{level}" for pin, level in side)
    return f"{pad}when : \"{_when(side)}\";\n{pad}sdf_cond : \"({condition})\";\n"


def index_key(first, second):
    """A hashable form of a table's two indices, equal for indices that print alike."""
    return tuple(_number(value / TIME) for value in first), tuple(_number(value / CAP) for value in second)


def _logic(cell, what, templates):
    area, footprint = _cell_head(cell, what)
    pg = _pg_pins(cell, what)
    power = next(pin for pin, use in pg.items() if use == "power")
    ground = next(pin for pin, use in pg.items() if use == "ground")
    pins = _need(cell, "pins", what)
    if not isinstance(pins, list) or not pins:
        raise LibertyError(f"{what}: pins is empty")
    directions, functions = {}, {}
    for pin in pins:
        name = _check_name(_need(pin, "name", what), what)
        if name in directions or name in pg:
            raise LibertyError(f"{what}: pin {name} is listed twice")
        direction = _need(pin, "direction", f"{what} pin {name}")
        if direction not in ("input", "output"):
            raise LibertyError(f"{what}: pin {name} has direction {direction!r}")
        directions[name] = direction
        if direction == "output":
            functions[name] = parse_function(_need(pin, "function", f"{what} pin {name}"))
    inputs = [pin for pin, direction in directions.items() if direction == "input"]
    outputs = [pin for pin, direction in directions.items() if direction == "output"]
    if not outputs:
        raise LibertyError(f"{what}: no output pin")
    for pin, tree in functions.items():
        unknown = [name for name in variables(tree) if name not in inputs]
        if unknown:
            raise LibertyError(f"{what}: the function of {pin} reads {unknown}, which are no input pins")
    timed = any(variables(tree) for tree in functions.values())
    if timed:
        first = _index(_need(cell, "slew_index", what), f"{what} slew_index")
        second = _index(_need(cell, "load_index", what), f"{what} load_index")
        shape = (first.size, second.size)
    caps = _need(cell, "capacitance", what) if inputs else {}
    arcs = _need(cell, "arcs", what) if timed else []
    if not isinstance(arcs, list):
        raise LibertyError(f"{what}: arcs is not a list")
    found = {}           # (output, input, side) -> (arc, tables); side () is the default group
    for arc in arcs:
        pin, related = _need(arc, "pin", f"{what} arc"), _need(arc, "related", f"{what} arc")
        side = _side(arc.get("when"), inputs, related, f"{what} arc {related} to {pin}")
        label = f"{what} arc {related} to {pin}" + (f" when {_when(side)}" if side else "")
        if (pin, related, side) in found:
            raise LibertyError(f"{label}: given twice")
        if pin not in outputs or related not in inputs:
            raise LibertyError(f"{label}: not from an input to an output of the cell")
        if related not in variables(functions[pin]):
            raise LibertyError(f"{label}: the function of {pin} does not read {related}")
        if _need(arc, "sense", label) not in SENSES:
            raise LibertyError(f"{label}: sense {arc['sense']!r} is not one of {SENSES}")
        found[pin, related, side] = (arc, {name: _table(_need(arc, name, label), shape, f"{label} {name}",
                                                        positive=not name.endswith("power")) for name in TABLES})
    missing = [f"{related} to {pin}" for pin in outputs for related in variables(functions[pin]) if (pin, related, ()) not in found]
    if missing:
        raise LibertyError(f"{what}: arcs are missing their group without when: {', '.join(missing)}")
    leakage = _need(cell, "leakage", what)
    if not isinstance(leakage, list) or not leakage:
        raise LibertyError(f"{what}: no leakage state")
    if not inputs and len(leakage) != 1:
        raise LibertyError(f"{what}: a cell with no input has one leakage figure, not {len(leakage)}")
    states = []
    for entry in leakage:
        when = _need(entry, "when", f"{what} leakage") if inputs else ""
        if inputs and [name for name in variables(parse_function(when)) if name not in inputs]:
            raise LibertyError(f"{what}: leakage when {when!r} reads a name that is no input")
        value = _finite(_need(entry, "value", f"{what} leakage {when}"), f"{what} leakage {when}")
        if value < 0:
            raise LibertyError(f"{what}: leakage {when} is negative ({value} W)")
        states.append((when, value))
    if len({when for when, _ in states}) != len(states):
        raise LibertyError(f"{what}: a leakage state is given twice")
    mean = sum(value for _, value in states) / len(states)

    text = [f"  cell ({cell['name']}) {{\n", f"    area : {_number(area)};\n", f"    cell_footprint : \"{footprint}\";\n",
            f"    cell_leakage_power : {_number(mean / LEAKAGE)};\n"]
    text += [f"    leakage_power () {{\n      value : {_number(value / LEAKAGE)};\n      when : \"{when}\";\n    }}\n" for when, value in states if inputs]
    text.append(_pg_text(pg))
    for pin in inputs:
        entry = _need(caps, pin, f"{what} capacitance") if isinstance(caps, dict) else None
        rise = _finite(_need(entry, "rise", f"{what} capacitance of {pin}"), f"{what} rise_capacitance of {pin}")
        fall = _finite(_need(entry, "fall", f"{what} capacitance of {pin}"), f"{what} fall_capacitance of {pin}")
        if rise <= 0 or fall <= 0:
            raise LibertyError(f"{what}: the capacitance of {pin} is not positive")
        text.append(f"    pin ({pin}) {{\n      direction : input;\n      related_power_pin : {power};\n      related_ground_pin : {ground};\n"
                    f"      capacitance : {_number((rise + fall) / 2 / CAP)};\n      rise_capacitance : {_number(rise / CAP)};\n"
                    f"      fall_capacitance : {_number(fall / CAP)};\n"
                    + (f"      max_transition : {_number(first[-1] / TIME)};\n" if timed else "") + "    }\n")
    for pin in outputs:
        text.append(f"    pin ({pin}) {{\n      direction : output;\n      related_power_pin : {power};\n      related_ground_pin : {ground};\n"
                    f"      function : \"{_need(next(p for p in pins if p['name'] == pin), 'function', what)}\";\n")
        related = variables(functions[pin])
        if related:
            text.append(f"      max_capacitance : {_number(second[-1] / CAP)};\n")
        # The default group first, then one per side state in the order given
        groups = sorted(((name, side) for output, name, side in found if output == pin),
                        key=lambda group: (related.index(group[0]), group[1] != ()))
        for name, side in groups:
            arc, tables = found[pin, name, side]
            text.append(f"      timing () {{\n        related_pin : \"{name}\";\n" + _conditions(side, 8)
                        + f"        timing_sense : {arc['sense']};\n        timing_type : combinational;\n")
            for kind, scale in (("cell_rise", TIME), ("rise_transition", TIME), ("cell_fall", TIME), ("fall_transition", TIME)):
                text.append(_group_table(kind, templates["delay", index_key(first, second)], first, second, tables[kind],
                                         scale, 8))
            text.append("      }\n")
        for name, side in groups:
            tables = found[pin, name, side][1]
            text.append(f"      internal_power () {{\n        related_pin : \"{name}\";\n"
                        + (f"        when : \"{_when(side)}\";\n" if side else ""))
            for kind in ("rise_power", "fall_power"):
                text.append(_group_table(kind, templates["power", index_key(first, second)], first, second, tables[kind],
                                         ENERGY, 8))
            text.append("      }\n")
        text.append("    }\n")
    text.append("  }\n")
    return "".join(text), (first, second) if timed else None


def write(library):
    """The Liberty text of a library, from figures in SI units (s, F, J, W, um2), written in the kit's
    units (ns, pF, pJ, uW, pW). Raises LibertyError on a missing figure, a value that is no finite
    number, a delay or slew of zero or less, a negative capacitance or leakage, an index that does not
    rise, or a table that does not match its indices.

        {"name": "egret_typ_1p20V_25C", "vdd": 1.2, "temperature": 25, "comment": [lines],
         "cells": [cell, ...]}

    A filler or tap cell holds name, kind, area, footprint and pg_pins ({"VDD": "power", ...}). A
    logic cell adds pins ([{"name", "direction", "function"}]), slew_index and load_index, capacitance
    ({pin: {"rise", "fall"}}), arcs ([{"pin", "related", "when", "sense", "cell_rise", "cell_fall",
    "rise_transition", "fall_transition", "rise_power", "fall_power"}], each table slews x loads) and
    leakage ([{"when", "value"}], whose mean is cell_leakage_power). An arc's when is None for the
    group every arc must have, or {input: 0 or 1} for a group of one side state, which is written with
    its when and sdf_cond."""
    name = _check_name(_need(library, "name", "library"), "library name")
    vdd = _finite(_need(library, "vdd", "library"), "library vdd")
    temperature = _finite(_need(library, "temperature", "library"), "library temperature")
    if vdd <= 0:
        raise LibertyError(f"library vdd {vdd} is not positive")
    cells = _need(library, "cells", "library")
    if not isinstance(cells, list) or not cells:
        raise LibertyError("library: no cell")
    names = [_check_name(_need(cell, "name", "cell"), "cell name") for cell in cells]
    if len(set(names)) != len(names):
        raise LibertyError("library: a cell is given twice")
    # Templates: one per distinct index, named after the first cell that uses it, so every table's
    # template describes the table's own index.
    templates, indices, bodies = {}, {}, []
    for cell in cells:
        what = f"cell {cell['name']}"
        kind = _need(cell, "kind", what)
        if kind in ("filler", "tapcap"):
            bodies.append(_filler(cell, what))
        elif kind == "logic":
            slews, loads = cell.get("slew_index"), cell.get("load_index")
            if slews is not None and loads is not None:
                key = index_key(_index(slews, f"{what} slew_index"), _index(loads, f"{what} load_index"))
                for form in ("delay", "power"):
                    templates.setdefault((form, key), f"{form}_{cell['name']}")
            body, index = _logic(cell, what, templates)
            if index is not None:
                indices.setdefault(index_key(*index), index)
            bodies.append(body)
        else:
            raise LibertyError(f"{what}: kind {kind!r} is not logic, filler or tapcap")
    pg = {}
    for cell in cells:
        pg.update(_pg_pins(cell, f"cell {cell['name']}"))
    comment = library.get("comment", [])
    if isinstance(comment, str):
        comment = [comment]
    for line in comment:
        if "*/" in line:
            raise LibertyError("a comment line holds */")
    head = ["/*", *(f" * {line}".rstrip() for line in comment), " */", "", f"library ({name}) {{"]
    head += ["  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);", '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";', '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";',
             '  voltage_unit : "1V";', "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
             "  default_leakage_power_density : 0;", "  in_place_swap_mode : match_footprint;"]
    for edge in ("rise", "fall"):
        head += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                 f"  slew_lower_threshold_pct_{edge} : 20;", f"  slew_upper_threshold_pct_{edge} : 80;"]
    head += ["  slew_derate_from_library : 1;", "  nom_process : 1;", f"  nom_temperature : {_number(temperature)};",
             f"  nom_voltage : {_number(vdd)};"]
    head += [f"  voltage_map ({pin}, {_number(vdd if use == 'power' else 0.0)});" for pin, use in pg.items()]
    head += [f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {_number(temperature)};",
             f"    voltage : {_number(vdd)};", "  }", f"  default_operating_conditions : {name};"]
    if indices:
        head.append(f"  default_max_transition : {_number(max(index[0][-1] for index in indices.values()) / TIME)};")
    for (form, key), template in sorted(templates.items(), key=lambda item: item[1]):
        first, second = indices[key]
        kind, variable = ("lu_table_template", "input_net_transition") if form == "delay" else ("power_lut_template", "input_transition_time")
        head += [f"  {kind} ({template}) {{", f"    variable_1 : {variable};", "    variable_2 : total_output_net_capacitance;",
                 f"    index_1 ({_quote_list(first, TIME)});", f"    index_2 ({_quote_list(second, CAP)});", "  }"]
    return "\n".join(head) + "\n" + "".join(bodies) + "}\n"
