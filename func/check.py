import argparse
import hashlib
import itertools
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field

from func.notation import (OR_INSIDE_XOR, PRECEDENCE, Parser, ReadError, ends_in_operator, evaluate,
                           normal, tokens, weights)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INDEX = os.path.join(ROOT, "func", "equation_sets.toml")
PENDING = os.path.join(ROOT, "signoff", "pending")
REPORT = os.path.join(ROOT, "func", "disagreements.md")

LABEL = re.compile(r"(?:\\quad\s*\((\w+)\)|\\tag\{(\w+)\})\s*$")
SPELLINGS = {"SUM": {"sum", "s"}, "CARRY": {"carry", "c"}, "COUT": {"cout", "c0", "co"}}
ROLE_OF = {spelling: role for role, names in SPELLINGS.items() for spelling in names}
KINDS = {
    "compressor": {
        "inputs": ["x1", "x2", "x3", "x4", "cin"],
        "aliases": {"x1": "x1", "x2": "x2", "x3": "x3", "x4": "x4", "i1": "x1", "i2": "x2",
                    "i3": "x3", "i4": "x4", "cin": "cin", "ci": "cin"},
        "outputs": {"SUM": 1, "CARRY": 2, "COUT": 2},
    },
    # the 1-bit full adder: a + b + c_in = sum + 2 carry
    "full_adder": {
        "inputs": ["a", "b", "cin"],
        "aliases": {"a": "a", "b": "b", "cin": "cin", "ci": "cin"},
        "outputs": {"SUM": 1, "CARRY": 2},
    },
}
INDEX_KEYS = {
    "paper": {"title", "file", "identity", "table", "ignore"},
    "set": {"id", "paper", "section", "kind", "majority", "equations"},
    "equation": {"label", "anchor", "form", "defines"},
    "ignore": {"label", "anchor", "why"},
    "table": {"anchor", "id", "section"},
}


class PendingError(Exception):
    pass


# PAPERS

@dataclass
class Group:
    lhs: str
    forms: list                                  # [(text, first line, last line)]
    labels: dict = field(default_factory=dict)   # label -> line
    lines: list = field(default_factory=list)


@dataclass
class Paper:
    key: str
    title: str
    path: str
    text: str
    groups: list

    def fail(self, line, why):
        where = f" line {line}" if line else ""
        raise ReadError(f"{self.title} ({os.path.basename(self.path)}{where}): {why}")


def read_paper(key, meta, root):
    check_keys(meta, "paper", f"paper {key}")
    for need in ("title", "file"):
        if need not in meta:
            raise ReadError(f"index: paper {key} has no {need}")
    path = os.path.join(root, meta["file"])
    if not os.path.isfile(path):
        raise ReadError(f"{meta['title']}: the text copy {meta['file']} is missing")
    with open(path, encoding="utf-8") as f:
        text = f.read()
    paper = Paper(key, meta["title"], path, text, [])
    current = None
    after_or = False
    for n, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if not line.startswith("$$"):
            if after_or:
                paper.fail(n, "OR is followed by prose, not by a further form")
            current = None
            continue
        if len(line) < 4 or not line.endswith("$$"):
            paper.fail(n, f"a display equation that does not close on its line: {line}")
        body = line[2:-2].strip()
        label = None
        m = LABEL.search(body)
        if m:
            label = m.group(1) or m.group(2)
            body = body[:m.start()].rstrip()
        if body == "OR":
            if current is None or after_or:
                paper.fail(n, "OR follows no equation")
            after_or = True
            continue
        if body.startswith("="):
            if current is None:
                paper.fail(n, f"'=' begins a line that follows no equation: {body}")
            current.forms += [(part.strip(), n, n) for part in body[1:].split("=")]
        elif current is not None and ends_in_operator(current.forms[-1][0]):
            text_so_far, first, _ = current.forms[-1]
            current.forms[-1] = (f"{text_so_far} {body}", first, n)
        else:
            if after_or:
                paper.fail(n, "OR is followed by a new equation, not by a further form")
            parts = body.split("=")
            lhs = parts[0].strip() if len(parts) > 1 else ""
            forms = [(p.strip(), n, n) for p in parts[1:]] if len(parts) > 1 else [(body, n, n)]
            current = Group(lhs, forms)
            paper.groups.append(current)
        after_or = False
        current.lines.append(n)
        if label is not None:
            current.labels[label] = n
    return paper


def anchor_line(paper, anchor, what):
    count = paper.text.count(anchor)
    if count != 1:
        paper.fail(None, f"{what}: the anchor {anchor!r} occurs {count} times, not once")
    return paper.text[:paper.text.index(anchor)].count("\n") + 1


def locate(paper, entry, what):
    """Return (group, line) for an index entry: by its printed label, or by an anchor found once."""
    if ("label" in entry) == ("anchor" in entry):
        raise ReadError(f"index: {what} needs exactly one of label and anchor")
    if "label" in entry:
        label = str(entry["label"])
        hits = [(g, g.labels[label]) for g in paper.groups if label in g.labels]
        if not hits:
            paper.fail(None, f"{what}: no display equation carries the label ({label})")
        if len(hits) > 1:
            lines = ", ".join(str(line) for _, line in hits)
            paper.fail(None, f"{what}: the label ({label}) stands on lines {lines}; give an anchor")
        return hits[0]
    line = anchor_line(paper, entry["anchor"], what)
    for g in paper.groups:
        if line in g.lines:
            return g, line
    # inline math in prose, as "where, $M = ...$"
    raw = paper.text.splitlines()[line - 1]
    pieces = [p for p in re.findall(r"\$([^$]+)\$", raw) if "=" in p]
    if len(pieces) != 1:
        paper.fail(line, f"{what}: the anchor's line holds {len(pieces)} inline equations, not one")
    parts = pieces[0].split("=")
    return Group(parts[0].strip(), [(p.strip(), line, line) for p in parts[1:]], lines=[line]), line


def check_keys(table, kind, what):
    if not isinstance(table, dict):
        raise ReadError(f"index: {what} is not a table")
    unknown = set(table) - INDEX_KEYS[kind]
    if unknown:
        raise ReadError(f"index: {what} has unknown keys {sorted(unknown)}")


# SETS

@dataclass
class Equation:
    defines: str
    text: str
    lines: str                                   # "111" or "111-113"
    node: tuple
    other_node: tuple                            # read with + binding tighter than the XOR signs


@dataclass
class EquationSet:
    id: str
    paper: Paper
    section: str
    kind: str
    equations: list
    outs: dict                         # output -> node over inputs only
    other_outs: dict                   # the same, read with + binding tighter than the XOR signs

    def outputs(self, env, other=False):
        return {role: evaluate(node, env) for role, node in (self.other_outs if other else self.outs).items()}


def expand(node, defs, sid, stack=frozenset()):
    """The node with every intermediate replaced by its definition."""
    if node[0] == "ref":
        if node[1] in stack:
            raise ReadError(f"set {sid}: {node[1]} is defined through itself")
        return expand(defs[node[1]], defs, sid, stack | {node[1]})
    if node[0] == "var":
        return node
    return (node[0],) + tuple(expand(n, defs, sid, stack) for n in node[1:])


def read_lhs(text, paper, line):
    """Name on the left of '=' and whether it is printed under a bar (an inverted output)."""
    try:
        toks = tokens(text, {"\\overline", "\\bar"})
    except ReadError as e:
        paper.fail(line, f"left-hand side {text!r}: {e}")
    inverted = len(toks) >= 3 and toks[0][1] in ("\\overline", "\\bar")
    inner = toks[2:-1] if inverted else toks
    if inverted and (toks[1][1] != "{" or toks[-1][1] != "}"):
        paper.fail(line, f"cannot read the left-hand side {text!r}")
    if not inner or inner[0][0] != "word" or len(inner) > 2 or (len(inner) == 2 and inner[1][0] != "sub"):
        paper.fail(line, f"cannot read the left-hand side {text!r}")
    name = inner[0][1] + ("_" + inner[1][1] if len(inner) == 2 else "")
    return name, inverted


def resolver(kind, intermediates, majority):
    aliases = KINDS[kind]["aliases"]

    def resolve(name):
        if isinstance(name, tuple):
            if majority is None or normal(name[0]) != normal(majority):
                return None

            def call(args):
                if len(args) != 3:
                    raise ReadError(f"{name[0]}(...) takes three arguments as a majority, not {len(args)}")
                return ("maj",) + tuple(args)
            return call
        key = normal(name)
        if key in aliases:
            return ("var", aliases[key])
        if key in intermediates:
            return ("ref", key)
        return None
    return resolve


def build_set(spec, papers, claimed):
    check_keys(spec, "set", f"set {spec.get('id', '?')}")
    for need in ("id", "paper", "section", "equations"):
        if need not in spec:
            raise ReadError(f"index: set {spec.get('id', '?')} has no {need}")
    sid = spec["id"]
    if spec["paper"] not in papers:
        raise ReadError(f"index: set {sid} names the unknown paper {spec['paper']}")
    paper = papers[spec["paper"]]
    kind = spec.get("kind", "compressor")
    if kind not in KINDS:
        raise ReadError(f"index: set {sid} has the unknown kind {kind}")
    outputs = KINDS[kind]["outputs"]

    # locate every equation and read its left-hand side
    located = []
    for eq in spec["equations"]:
        check_keys(eq, "equation", f"an equation of set {sid}")
        where = f"set {sid}, equation " + (f"({eq['label']})" if "label" in eq else repr(eq.get("anchor")))
        if "defines" not in eq:
            raise ReadError(f"index: {where} has no defines")
        group, line = locate(paper, eq, where)
        if "form" in eq:
            if type(eq["form"]) is not int:
                raise ReadError(f"index: {where}: form {eq['form']!r} is not a whole number")
            if not 1 <= eq["form"] <= len(group.forms):
                paper.fail(line, f"{where}: form {eq['form']} asked, {len(group.forms)} printed")
            index = eq["form"] - 1
        elif len(group.forms) != 1:
            paper.fail(line, f"{where}: {len(group.forms)} printed forms; the index must name one")
        else:
            index = 0
        claimed.add((id(group), index))
        name, inverted = read_lhs(group.lhs, paper, line)
        defines = eq["defines"]
        if defines in SPELLINGS:
            if defines not in outputs:
                paper.fail(line, f"{where}: a {kind} has no output {defines}")
            if normal(name) not in SPELLINGS[defines]:
                paper.fail(line, f"{where}: the left-hand side {name!r} does not name {defines}")
        elif normal(name) != normal(defines):
            paper.fail(line, f"{where}: the left-hand side {name!r} is not {defines}")
        text, first, last = group.forms[index]
        located.append((where, defines, inverted, text, f"{first}" if first == last else f"{first}-{last}"))

    defined = [d for _, d, _, _, _ in located]
    for out in outputs:
        if defined.count(out) != 1:
            what = "lacks" if out not in defined else "defines twice"
            raise ReadError(f"{paper.title}: set {sid} ({spec['section']}) {what} {out}")
    intermediates = {normal(d) for d in defined if d not in SPELLINGS}
    resolve = resolver(kind, intermediates, spec.get("majority"))

    equations = []
    for where, defines, inverted, text, lines in located:
        nodes = []
        for precedence in (PRECEDENCE, OR_INSIDE_XOR):
            try:
                node = Parser(text, resolve, precedence).parse()
            except ReadError as e:
                paper.fail(lines, f"{where}: {e} in: {text}")
            nodes.append(("not", node) if inverted else node)
        equations.append(Equation(defines, text, lines, nodes[0], nodes[1]))
    outs = []
    for other in (False, True):
        defs = {normal(e.defines): e.other_node if other else e.node
                for e in equations if e.defines not in SPELLINGS}
        outs.append({e.defines: expand(e.other_node if other else e.node, defs, sid)
                     for e in equations if e.defines in SPELLINGS})
    return EquationSet(sid, paper, spec["section"], kind, equations, outs[0], outs[1])


def read_identity(paper, entry, claimed):
    group, line = locate(paper, entry, "identity")
    for i in range(len(group.forms)):
        claimed.add((id(group), i))
    if len(group.forms) != 1:
        paper.fail(line, "the identity is printed in more than one form")
    try:
        left = weights(group.lhs)
        right = weights(group.forms[0][0])
    except ReadError as e:
        paper.fail(line, f"identity: {e}")
    spec = KINDS["compressor"]
    read_left = {spec["aliases"].get(k, k): v for k, v in left.items()}
    read_right = {ROLE_OF.get(k, k): v for k, v in right.items()}
    if read_left != {k: 1 for k in spec["inputs"]} or read_right != spec["outputs"]:
        paper.fail(line, f"the identity reads as {left} = {right}, not as the 4:2 identity")


# EVALUATION

def vectors(kind):
    names = KINDS[kind]["inputs"]
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def identity_holds(kind, env, out):
    weight = KINDS[kind]["outputs"]
    return sum(env.values()) == sum(weight[k] * out[k] for k in weight)


@dataclass
class Result:
    set: EquationSet
    failing: list                      # [(env, outputs)]
    total: int
    cout_free: object                  # True, False, or None where there is no COUT
    precedence: str


def judge(eqset):
    failing = []
    other_failing = []
    for env in vectors(eqset.kind):
        out = eqset.outputs(env)
        if not identity_holds(eqset.kind, env, out):
            failing.append((env, out))
        if not identity_holds(eqset.kind, env, eqset.outputs(env, other=True)):
            other_failing.append(env)
    total = 2 ** len(KINDS[eqset.kind]["inputs"])
    if all(e.node == e.other_node for e in eqset.equations):
        precedence = "one reading"
    elif [env for env, _ in failing] == other_failing:
        precedence = "same verdict"
    else:
        precedence = f"fails on {len(other_failing)} of {total} vectors"
    cout_free = None
    if "COUT" in KINDS[eqset.kind]["outputs"]:
        cout_free = all(eqset.outputs({**env, "cin": 0})["COUT"] == eqset.outputs({**env, "cin": 1})["COUT"]
                        for env in vectors(eqset.kind))
    return Result(eqset, failing, total, cout_free, precedence)


# TRUTH TABLE

@dataclass
class Table:
    id: str
    paper: Paper
    section: str
    headers: list                      # input keys of the printed columns
    missing: str                       # the input with no printed column
    rows: list                         # [(bits, {output: node})]


@dataclass
class Hypothesis:
    left_out: str
    columns: tuple                     # input key of each printed column
    failing: int


def read_table(paper, spec):
    check_keys(spec, "table", f"table of {paper.key}")
    for need in ("anchor", "id", "section"):
        if need not in spec:
            raise ReadError(f"index: the table of {paper.key} has no {need}")
    line = anchor_line(paper, spec["anchor"], "table")
    lines = paper.text.splitlines()
    n = line
    while n < len(lines) and not lines[n].strip():
        n += 1
    if n >= len(lines):
        paper.fail(line, "the table has no header")
    header = [c.strip() for c in lines[n].split("\t")]
    inputs, outputs, classes = [], [], []
    aliases = KINDS["compressor"]["aliases"]
    for cell in header:
        try:
            name = normal("".join(t[1] for t in tokens(cell, set())))
        except ReadError as e:
            paper.fail(n + 1, f"table header {cell!r}: {e}")
        if name in aliases:
            inputs.append(aliases[name])
            classes.append("in")
        elif name in ROLE_OF:
            outputs.append(ROLE_OF[name])
            classes.append("out")
        else:
            paper.fail(n + 1, f"cannot read the table header {cell!r}")
    all_inputs = KINDS["compressor"]["inputs"]
    if len(set(inputs)) != 4 or sorted(outputs) != sorted(SPELLINGS) or classes != ["in"] * 4 + ["out"] * 3:
        paper.fail(n + 1, f"the header {header} is not four inputs and SUM, CARRY, COUT")
    missing = next(k for k in all_inputs if k not in inputs)
    resolve = resolver("compressor", set(), None)

    rows = []
    n += 1
    while n < len(lines) and len(lines[n].split("\t")) == len(header):
        cells = [c.strip() for c in lines[n].split("\t")]
        if any(c not in ("0", "1") for c in cells[:4]):
            paper.fail(n + 1, f"the input cells {cells[:4]} are not 0 and 1")
        nodes = {}
        for role, cell in zip(outputs, cells[4:]):
            try:
                nodes[role] = Parser(cell, resolve).parse()
            except ReadError as e:
                paper.fail(n + 1, f"table cell {cell!r}: {e}")
        rows.append((tuple(int(c) for c in cells[:4]), nodes))
        n += 1
    if sorted(bits for bits, _ in rows) != list(itertools.product((0, 1), repeat=4)):
        paper.fail(line, f"the table has {len(rows)} rows, not the 16 input combinations once each")
    return Table(spec["id"], paper, spec["section"], inputs, missing, rows)


def hypotheses(table):
    """Every choice of the input left out and of the inputs under the four printed columns.

    The symbols in the output cells keep their printed meaning (X_1 is input X1).
    """
    keys = KINDS["compressor"]["inputs"]
    out = []
    for left_out in keys:
        others = [k for k in keys if k != left_out]
        for columns in itertools.permutations(others):
            failing = 0
            for bits, nodes in table.rows:
                for v in (0, 1):
                    env = dict(zip(columns, bits))
                    env[left_out] = v
                    result = {role: evaluate(node, env) for role, node in nodes.items()}
                    failing += not identity_holds("compressor", env, result)
            out.append(Hypothesis(left_out, columns, failing))
    return out


def nearest(found):
    """The hypotheses with the fewest failing vectors."""
    least = min(h.failing for h in found)
    return [h for h in found if h.failing == least]


# PENDING LIST

def pending_rows(path):
    if not os.path.isfile(path):
        raise PendingError(f"the pending list {path} is missing")
    rows = set()
    with open(path, encoding="utf-8") as f:
        for line in f:
            if line.strip() and not line.lstrip().startswith("#"):
                key = line.split()[0]
                if key == "plan:func" or key.startswith("plan:func:"):
                    rows.add(key)
    return rows


def compare_pending(expected, path):
    rows = pending_rows(path)
    missing = sorted(expected - rows)
    extra = sorted(rows - expected)
    problems = [f"{k}: a disagreement with no row in {os.path.basename(path)}" for k in missing]
    problems += [f"{k}: a row that names no disagreement" for k in extra]
    if problems:
        raise PendingError("; ".join(problems))


# REPORT

INPUT_TITLES = {"x1": "X1", "x2": "X2", "x3": "X3", "x4": "X4", "cin": "Cin", "a": "a", "b": "b"}


def digest(path):
    with open(path, "rb") as f:
        return hashlib.sha256(f.read()).hexdigest()[:16]


def report(results, table, found, index, root):
    rel = lambda p: os.path.relpath(p, root)
    lines = ["# Printed compressor equations against the 4:2 identity", "",
             "Generated by `make func` (`python3 -m func.check`), do not edit. The run read these files "
             "(sha256, first 16 digits):", "",
             "| file | sha256 |", "|---|---|", f"| {rel(index)} | {digest(index)} |"]
    papers = []
    for r in results:
        if r.set.paper not in papers:
            papers.append(r.set.paper)
    lines += [f"| {rel(p.path)} | {digest(p.path)} |" for p in papers]
    here = os.path.dirname(os.path.abspath(__file__))
    lines += [f"| func/{name} | {digest(os.path.join(here, name))} |" for name in ("check.py", "notation.py")]
    lines += ["", "Each compressor set is evaluated on all 32 input vectors against X1 + X2 + X3 + X4 + Cin "
              "= SUM + 2 (CARRY + COUT), the identity as the papers print it, and the full adder against "
              "a + b + c_in = sum + 2 carry. Expressions are read with NOT binding tightest, then AND, "
              "then XOR and XNOR, then OR. The column 'other precedence' gives the verdict when OR binds "
              "tighter than XOR, which matters only where + and an XOR sign meet without parentheses.", "",
              "## Sets", "",
              "| set | paper, section | verdict | COUT free of Cin | other precedence |",
              "|---|---|---|---|---|"]
    for r in results:
        verdict = "agrees" if not r.failing else f"disagrees on {len(r.failing)} of {r.total} vectors"
        free = {True: "yes", False: "no", None: "-"}[r.cout_free]
        lines.append(f"| {r.set.id} | {r.set.paper.title}: {r.set.section} | {verdict} | {free} "
                     f"| {r.precedence} |")

    for r in results:
        if not r.failing:
            continue
        names = KINDS[r.set.kind]["inputs"]
        outs = list(KINDS[r.set.kind]["outputs"])
        lines += ["", f"## {r.set.id}", "",
                  f"{r.set.paper.title}, {r.set.section}, as printed in the text copy:", ""]
        lines += [f"- {e.defines} (line {e.lines}): `{e.text}`" for e in r.set.equations]
        carry_cols = " + ".join(o for o in outs if o != "SUM")
        lines += ["", "| " + " | ".join(INPUT_TITLES[k] for k in names)
                  + f" | expected SUM | expected {carry_cols} | " + " | ".join(outs) + " |",
                  "|" + "---|" * (len(names) + 2 + len(outs))]
        for env, out in r.failing:
            n = sum(env.values())
            lines.append("| " + " | ".join(str(env[k]) for k in names) + f" | {n % 2} | {n // 2} | "
                         + " | ".join(str(out[o]) for o in outs) + " |")

    if table is not None:
        titles = ", ".join(INPUT_TITLES[k] for k in table.headers)
        missing = INPUT_TITLES[table.missing]
        printed = next(h for h in found if h.left_out == table.missing and list(h.columns) == table.headers)
        holding = [h for h in found if h.failing == 0]
        lines += ["", f"## {table.id}", "",
                  f"{table.paper.title}, {table.section}. The table prints columns for {titles} and none "
                  f"for {missing}. A reading leaves one input out, free in every row, and puts the other "
                  "four under the printed columns in some order. The names in the output cells keep "
                  "their printed meaning. Renaming every name of the table together cannot change the "
                  "verdict, because the identity is symmetric in the five inputs. All "
                  f"{len(found)} readings were evaluated on 32 vectors each.", "",
                  f"As printed, with {missing} free, the table fails on {printed.failing} of 32 vectors."]
        if holding:
            lines += ["", "Readings that hold on all 32 vectors:", ""]
            lines += [f"- {describe(h)}" for h in holding]
        else:
            close = nearest(found)
            lines += ["", f"No reading holds. The nearest fail on {close[0].failing} of 32 vectors:", ""]
            lines += [f"- {describe(h)}" for h in close]
    return "\n".join(lines) + "\n"


def describe(h):
    cols = ", ".join(INPUT_TITLES[k] for k in h.columns)
    return f"{INPUT_TITLES[h.left_out]} left out, printed columns read as {cols}"


# MAIN

def run(index=INDEX, root=ROOT):
    """Read every set and the table of the index; return (results, table, hypotheses)."""
    if not os.path.isfile(index):
        raise ReadError(f"the index {index} is missing")
    with open(index, "rb") as f:
        try:
            spec = tomllib.load(f)
        except tomllib.TOMLDecodeError as e:
            raise ReadError(f"index {index}: {e}") from None
    unknown = set(spec) - {"papers", "sets"}
    if unknown or "papers" not in spec or "sets" not in spec:
        raise ReadError(f"index {index}: needs [papers.*] and [[sets]] only")
    papers = {key: read_paper(key, meta, root) for key, meta in spec["papers"].items()}
    claimed = set()
    identities = 0
    table = None
    for key, meta in spec["papers"].items():
        paper = papers[key]
        if "identity" in meta:
            read_identity(paper, meta["identity"], claimed)
            identities += 1
        for entry in meta.get("ignore", []):
            check_keys(entry, "ignore", f"an ignored equation of {key}")
            if "why" not in entry:
                raise ReadError(f"index: an ignored equation of {key} gives no reason")
            group, _ = locate(paper, entry, "ignored equation")
            claimed.update((id(group), i) for i in range(len(group.forms)))
        if "table" in meta:
            if table is not None:
                raise ReadError("index: only one truth table is read")
            table = read_table(paper, meta["table"])
    sets = [build_set(s, papers, claimed) for s in spec["sets"]]
    ids = [s.id for s in sets]
    if len(set(ids)) != len(ids):
        raise ReadError("index: a set id is used twice")
    if any(s.kind == "compressor" for s in sets) and identities == 0:
        raise ReadError("index: no paper's 4:2 identity is read")

    # every printed form of every display equation is in a set, an identity, or ignored with a reason
    for paper in papers.values():
        for g in paper.groups:
            for i, (text, line, _) in enumerate(g.forms):
                if (id(g), i) not in claimed:
                    paper.fail(line, f"form {i + 1} of the equation '{g.lhs} = ...' is in no set: {text}")

    results = [judge(s) for s in sets]
    found = hypotheses(table) if table is not None else []
    return results, table, found


def expected_rows(results, table, found):
    rows = {f"plan:func:{r.set.id}" for r in results if r.failing}
    if table is not None and not any(h.failing == 0 for h in found):
        rows.add(f"plan:func:{table.id}")
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m func.check")
    ap.add_argument("--index", default=INDEX)
    ap.add_argument("--root", default=ROOT)
    ap.add_argument("--pending", default=PENDING)
    ap.add_argument("--report", default=REPORT)
    args = ap.parse_args(argv)
    try:
        results, table, found = run(args.index, args.root)
    except ReadError as e:
        print(f"func: {e}", file=sys.stderr)
        return 2

    for r in results:
        if not r.failing:
            print(f"agrees     {r.set.id}")
            continue
        print(f"disagrees  {r.set.id}  ({len(r.failing)} of {r.total} vectors; printed as in the text copy)")
        for env, out in r.failing:
            n = sum(env.values())
            vec = " ".join(f"{INPUT_TITLES[k]}={v}" for k, v in env.items())
            got = " ".join(f"{k}={v}" for k, v in out.items())
            print(f"    {vec}: expected SUM={n % 2} and carries {n // 2}, computed {got}")
    if table is not None:
        holding = [h for h in found if h.failing == 0]
        print(f"table      {table.id}: {len(holding)} of {len(found)} readings hold")
        for h in holding or nearest(found):
            print(f"    {describe(h)}: {h.failing} failing vectors")

    with open(args.report, "w", encoding="utf-8") as f:
        f.write(report(results, table, found, args.index, args.root))
    try:
        compare_pending(expected_rows(results, table, found), args.pending)
    except PendingError as e:
        print(f"func: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
