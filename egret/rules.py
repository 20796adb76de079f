"""Reader of the rule table, rules/rule_table.csv: every template number and every own rule.

Each row: name, own value, the kit rule it extends, the kit value, unit, why. The reader fails with
a clear message on a missing file, a garbled row (wrong column count, a value that is no number,
an empty field, a repeated name), an own value off the 5 nm manufacturing grid, or an own value
below the kit value it extends. Equality with the kit value is allowed: pitches and the device
rules that the device helpers draw at the kit's own minimum.
"""
import csv
import os
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "rules", "rule_table.csv")
COLUMNS = ["name", "value", "kit_rule", "kit_value", "unit", "why"]
GRID_NM = 5


class RuleTableError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    kit_rule: str
    kit_value: float
    unit: str
    why: str


def _number(text, what, where):
    try:
        v = float(text)
    except ValueError:
        raise RuleTableError(f"{where}: {what} {text!r} is not a number") from None
    if v != v or v in (float("inf"), float("-inf")):
        raise RuleTableError(f"{where}: {what} {text!r} is not a finite number")
    return v


def on_grid(value_um):
    nm = round(value_um * 1000.0, 6)
    return abs(nm - round(nm)) < 1e-6 and round(nm) % GRID_NM == 0


def read(path=TABLE):
    """Return {name: Rule}; raise RuleTableError on any fault of the table."""
    if not os.path.isfile(path):
        raise RuleTableError(f"rule table {path} is missing")
    rules = {}
    with open(path, newline="", encoding="utf-8") as f:
        rows = list(csv.reader(f))
    if not rows or [c.strip() for c in rows[0]] != COLUMNS:
        raise RuleTableError(f"{path}:1: header must be {','.join(COLUMNS)}")
    for n, row in enumerate(rows[1:], start=2):
        where = f"{path}:{n}"
        if not row or all(not c.strip() for c in row):
            raise RuleTableError(f"{where}: empty row")
        if len(row) != len(COLUMNS):
            raise RuleTableError(f"{where}: {len(row)} fields, expected {len(COLUMNS)}: {row!r}")
        name, value, kit_rule, kit_value, unit, why = (c.strip() for c in row)
        for field, text in zip(COLUMNS, (name, value, kit_rule, kit_value, unit, why)):
            if not text:
                raise RuleTableError(f"{where}: field {field} is empty")
        if name in rules:
            raise RuleTableError(f"{where}: {name} appears twice")
        v = _number(value, "value", where)
        kv = _number(kit_value, "kit value", where)
        if unit != "um":
            raise RuleTableError(f"{where}: unit {unit!r}; the table holds lengths in um")
        if not on_grid(v):
            raise RuleTableError(f"{where}: {name} = {value} um is off the {GRID_NM} nm grid")
        if v < kv - 1e-9:
            raise RuleTableError(
                f"{where}: {name} = {value} um is below {kit_rule} = {kit_value} um, the kit rule it extends")
        rules[name] = Rule(name, v, kit_rule, kv, unit, why)
    return rules


class Table:
    """Attribute access to the values: Table().ring_width -> 0.30 (um)."""

    def __init__(self, path=TABLE):
        self.rules = read(path)

    def __getattr__(self, name):
        rules = self.__dict__.get("rules", {})
        if name in rules:
            return rules[name].value
        raise AttributeError(f"rule table has no row {name!r}")
