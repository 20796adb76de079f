import csv
import json
import os
import re
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "rules", "rule_table.csv")
COLUMNS = ["name", "value", "source", "kit_value", "unit", "why"]
GRID_NM = 5

# KIT FILES, RELATIVE TO PDK_ROOT
KIT = "ihp-sg13g2"
DRC_VALUES = os.path.join(KIT, "libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
TECH_LEF = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
CELL_LEF = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")

SOURCE = re.compile(r"drc:(?P<key>\w+)|lef:SITE (?P<site>\S+) (?P<side>width|height)|lef:(?P<layer>\S+) PITCH")
SOURCE_FORMS = "drc:KEY, lef:LAYER PITCH or lef:SITE NAME width|height"


class RuleTableError(Exception):
    pass


class KitError(Exception):
    pass


class KitMissing(KitError):
    """No kit under PDK_ROOT at all, as against a kit file that lacks a value."""


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    source: str
    kit_value: float
    unit: str
    why: str

    @property
    def kit_rule(self):
        kind, _, key = self.source.partition(":")
        return key.replace("_", ".", 1) if kind == "drc" else key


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


# KIT SOURCES
def _unique_keys(pairs):
    out = {}
    for key, value in pairs:
        if key in out:
            raise ValueError(f"key {key!r} appears twice")
        out[key] = value
    return out


def _lef_blocks(text, word):
    """{name: body} of every `WORD name ... END name` block; a name given twice maps to None."""
    text = re.sub(r"#.*", "", text)
    out = {}
    for match in re.finditer(rf"^\s*{word}\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        out[match.group(1)] = None if match.group(1) in out else match.group(2)
    return out


def _statement(body, word, path, what):
    found = re.findall(rf"^\s*{word}\s+([^;]*);", body, re.M)
    if len(found) != 1:
        raise KitError(f"{what} in {path} has {len(found)} {word} statements, expected one")
    return found[0].split()


def kit_file(relative, pdk_root=None):
    """The path of a file of the kit under PDK_ROOT (or pdk_root). A missing PDK_ROOT or kit raises
    KitMissing, a missing file of a kit that is there raises KitError."""
    root = os.environ.get("PDK_ROOT") if pdk_root is None else pdk_root
    if not root:
        raise KitMissing(f"PDK_ROOT is not set, so the kit {KIT} cannot be read")
    folder = os.path.join(root, KIT)
    if not os.path.isdir(folder):
        raise KitMissing(f"the kit {KIT} is missing under PDK_ROOT: {folder} is no folder")
    path = os.path.join(root, relative)
    if not os.path.isfile(path):
        raise KitError(f"kit file {path} is missing")
    return path


def _lef_number(text, path, what):
    try:
        return float(text)
    except ValueError:
        raise KitError(f"{what} in {path} is {text!r}, not a number") from None


class Kit:
    """The kit's values behind the table's sources, each file read once on first use."""

    def __init__(self, pdk_root=None):
        self.root = os.environ.get("PDK_ROOT") if pdk_root is None else pdk_root
        self.files = {}

    def path(self, relative):
        return kit_file(relative, self.root or "")

    def drc_values(self):
        if DRC_VALUES not in self.files:
            path = self.path(DRC_VALUES)
            try:
                with open(path, encoding="utf-8") as f:
                    values = json.load(f, object_pairs_hook=_unique_keys).get("drc_rules")
            except (ValueError, AttributeError) as error:
                raise KitError(f"{path} is no JSON object of drc_rules: {error}") from None
            if not isinstance(values, dict):
                raise KitError(f"{path} holds no drc_rules object")
            self.files[DRC_VALUES] = (path, values)
        return self.files[DRC_VALUES]

    def lef_blocks(self, relative, word):
        if (relative, word) not in self.files:
            path = self.path(relative)
            try:
                with open(path, encoding="utf-8") as f:
                    text = f.read()
            except UnicodeDecodeError as error:
                raise KitError(f"{path} is no text file: {error}") from None
            self.files[(relative, word)] = (path, _lef_blocks(text, word))
        return self.files[(relative, word)]

    def lef_block(self, relative, word, name):
        """(path, body) of the one WORD NAME block of a kit LEF."""
        path, blocks = self.lef_blocks(relative, word)
        if name not in blocks:
            raise KitError(f"{path} has no {word} {name}")
        if blocks[name] is None:
            raise KitError(f"{path} defines {word} {name} twice")
        return path, blocks[name]

    def lookup(self, source):
        """(value in um, kit file) for a source such as drc:Cnt_a, lef:Metal2 PITCH or lef:SITE CoreSite height."""
        match = SOURCE.fullmatch(source)
        if not match:
            raise KitError(f"source {source!r} is none of {SOURCE_FORMS}")

        if match["key"]:
            path, values = self.drc_values()
            value = values.get(match["key"])
            if value is None:
                raise KitError(f"{path} has no drc_rules key {match['key']}")
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise KitError(f"drc_rules key {match['key']} in {path} is {value!r}, not a number")
            return float(value), path

        if match["layer"]:
            what = f"LAYER {match['layer']}"
            path, body = self.lef_block(TECH_LEF, "LAYER", match["layer"])
            pitch = _statement(body, "PITCH", path, what)
            if len(pitch) != 1:
                raise KitError(f"{what} in {path} has PITCH {' '.join(pitch)!r}, not one number")
            return _lef_number(pitch[0], path, f"{what} PITCH"), path

        what = f"SITE {match['site']}"
        path, body = self.lef_block(CELL_LEF, "SITE", match["site"])
        size = _statement(body, "SIZE", path, what)
        if len(size) != 3 or size[1] != "BY":
            raise KitError(f"{what} in {path} has SIZE {' '.join(size)!r}, not W BY H")
        return _lef_number(size[0] if match["side"] == "width" else size[2], path, f"{what} SIZE"), path


# TABLE
def read(path=TABLE, kit=None):
    """Return {name: Rule}; raise RuleTableError on any fault of the table or of a kit value it cites."""
    if not os.path.isfile(path):
        raise RuleTableError(f"rule table {path} is missing")
    kit = kit or Kit()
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
        name, value, source, kit_value, unit, why = (c.strip() for c in row)
        for field, text in zip(COLUMNS, (name, value, source, kit_value, unit, why)):
            if not text:
                raise RuleTableError(f"{where}: {name or 'row'}: field {field} is empty")
        where = f"{where}: {name}"
        if name in rules:
            raise RuleTableError(f"{where} appears twice")
        v = _number(value, "value", where)
        kv = _number(kit_value, "kit value", where)
        if unit != "um":
            raise RuleTableError(f"{where}: unit {unit!r}; the table holds lengths in um")
        if not on_grid(v):
            raise RuleTableError(f"{where} = {value} um is off the {GRID_NM} nm grid")

        try:
            held, held_in = kit.lookup(source)
        except KitMissing as error:
            raise RuleTableError(str(error)) from None
        except KitError as error:
            raise RuleTableError(f"{where}: {error}") from None
        if abs(held - kv) > 1e-9:
            raise RuleTableError(f"{where}: kit value {kit_value} um differs from {source} = {held:g} um in {held_in}")

        rule = Rule(name, v, source, kv, unit, why)
        if v < kv - 1e-9:
            raise RuleTableError(
                f"{where} = {value} um is below {rule.kit_rule} = {kit_value} um, the kit rule it extends")
        rules[name] = rule

    try:
        grid, held_in = kit.lookup("drc:grid")
    except KitError as error:
        raise RuleTableError(f"manufacturing grid: {error}") from None
    if abs(grid * 1000.0 - GRID_NM) > 1e-9:
        raise RuleTableError(f"the table's grid of {GRID_NM} nm differs from drc:grid = {grid:g} um in {held_in}")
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
