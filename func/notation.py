import re


class ReadError(Exception):
    pass


TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<text>\\text\{(?P<textword>[A-Za-z][A-Za-z0-9]*)\})
  | (?P<macro>\\[A-Za-z]+)
  | (?P<word>[A-Za-z]+[0-9]*)
  | (?P<number>[0-9]+)
  | (?P<sub>_(?:\{(?P<subbrace>[A-Za-z0-9]+)\}|(?P<subchar>[A-Za-z0-9])))
  | (?P<punct>[()+.'{},=])
""", re.VERBOSE)

BOOLEAN_MACROS = {"\\oplus", "\\odot", "\\cdot", "\\vee", "\\overline", "\\bar"}
ARITHMETIC_MACROS = {"\\times"}
BINARY_ENDINGS = ("+", ".", "\\oplus", "\\odot", "\\cdot", "\\vee")

# precedence, loosest first; juxtaposition is AND
PRECEDENCE = ({"+": "or", "\\vee": "or"}, {"\\oplus": "xor", "\\odot": "xnor"},
              {"\\cdot": "and", ".": "and"})
OR_INSIDE_XOR = (PRECEDENCE[1], PRECEDENCE[0], PRECEDENCE[2])


def tokens(text, macros):
    """Split printed math into (kind, value, column); anything else is a ReadError."""
    out = []
    pos = 0
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            ch = text[pos]
            raise ReadError(f"cannot read {ch!r} (U+{ord(ch):04X}) at column {pos + 1}")
        if m.group("space"):
            pass
        elif m.group("text"):
            out.append(("word", m.group("textword"), pos))
        elif m.group("macro"):
            if m.group("macro") not in macros:
                raise ReadError(f"cannot read the macro {m.group('macro')} at column {pos + 1}")
            out.append(("op", m.group("macro"), pos))
        elif m.group("word"):
            out.append(("word", m.group("word"), pos))
        elif m.group("number"):
            out.append(("number", m.group("number"), pos))
        elif m.group("sub"):
            out.append(("sub", m.group("subbrace") or m.group("subchar"), pos))
        else:
            out.append(("op", m.group("punct"), pos))
        pos = m.end()
    return out


def normal(name):
    """One spelling per name: X_1, x_1 and X1 all become x1; C_{in} becomes cin."""
    return re.sub(r"[_{}\s]", "", name).lower()


def ends_in_operator(text):
    return text.rstrip().endswith(BINARY_ENDINGS)


class Parser:
    """Boolean expression over names that `resolve` turns into nodes.

    resolve(name) returns a node for a name, or None; resolve((name, "call")) returns the node
    builder of a function such as the majority M(a, b, c), or None.
    """

    def __init__(self, text, resolve, precedence=PRECEDENCE):
        self.toks = tokens(text, BOOLEAN_MACROS)
        self.pos = 0
        self.resolve = resolve
        self.levels = precedence

    def fail(self, why, tok=None):
        tok = tok or self.peek()
        where = f" at column {tok[2] + 1}" if tok else " at the end"
        raise ReadError(f"{why}{where}")

    def peek(self):
        return self.toks[self.pos] if self.pos < len(self.toks) else None

    def take(self, value=None):
        tok = self.peek()
        if tok is None or (value is not None and tok[1] != value):
            self.fail(f"expected {value!r}" if value else "unexpected end")
        self.pos += 1
        return tok

    def parse(self):
        if not self.toks:
            raise ReadError("empty expression")
        node = self.binary(0)
        if self.peek() is not None:
            self.fail(f"cannot read {self.peek()[1]!r}")
        return node

    def starts_operand(self, tok):
        return tok is not None and (tok[0] == "word" or tok[1] in ("(", "{", "\\overline", "\\bar"))

    def binary(self, level):
        if level == len(self.levels):
            return self.unary()
        ops = self.levels[level]
        left = self.binary(level + 1)
        while True:
            tok = self.peek()
            if tok is not None and tok[0] == "op" and tok[1] in ops:
                self.take()
                left = (ops[tok[1]], left, self.binary(level + 1))
            elif "and" in ops.values() and self.starts_operand(tok):
                left = ("and", left, self.binary(level + 1))
            else:
                return left

    def unary(self):
        tok = self.peek()
        if tok is None:
            self.fail("an operand is missing")
        if tok[1] in ("\\overline", "\\bar"):
            self.take()
            self.take("{")
            ahead = self.toks[self.pos:self.pos + 3]
            # \bar{X}_2: the subscript belongs to the name under the bar
            if (len(ahead) == 3 and ahead[0][0] == "word" and ahead[1][1] == "}"
                    and ahead[2][0] == "sub"):
                self.pos += 3
                inner = self.name(ahead[0][1] + "_" + ahead[2][1], ahead[0])
            else:
                inner = self.binary(0)
                self.take("}")
                if self.peek() is not None and self.peek()[0] == "sub":
                    self.fail("a subscript after a bar over more than one name")
            node = ("not", inner)
        else:
            node = self.primary()
        while self.peek() is not None and self.peek()[1] == "'":
            self.take()
            node = ("not", node)
        return node

    def primary(self):
        tok = self.take()
        if tok[1] in ("(", "{"):
            node = self.binary(0)
            self.take(")" if tok[1] == "(" else "}")
            return node
        if tok[0] != "word":
            self.fail(f"cannot read {tok[1]!r}", tok)
        name = tok[1]
        if self.peek() is not None and self.peek()[0] == "sub":
            name += "_" + self.take()[1]
        if self.peek() is not None and self.peek()[1] == "(":
            call = self.resolve((name, "call"))
            if call is not None:
                self.take("(")
                args = [self.binary(0)]
                while self.peek() is not None and self.peek()[1] == ",":
                    self.take()
                    args.append(self.binary(0))
                self.take(")")
                return call(args)
        return self.name(name, tok)

    def name(self, name, tok):
        node = self.resolve(name)
        if node is not None:
            return node
        # juxtaposed one-letter names written together, as ab for a AND b
        letters = re.match(r"[A-Za-z]+", name).group(0)
        if len(letters) > 1 and letters == name:
            parts = [self.resolve(ch) for ch in letters]
            if all(p is not None for p in parts):
                node = parts[0]
                for p in parts[1:]:
                    node = ("and", node, p)
                return node
        self.fail(f"unknown name {name!r}", tok)


def evaluate(node, env):
    kind = node[0]
    if kind == "var":
        return env[node[1]]
    if kind == "not":
        return 1 - evaluate(node[1], env)
    if kind == "maj":
        return 1 if sum(evaluate(a, env) for a in node[1:]) >= 2 else 0
    a = evaluate(node[1], env)
    b = evaluate(node[2], env)
    if kind == "and":
        return a & b
    if kind == "or":
        return a | b
    if kind == "xor":
        return a ^ b
    if kind == "xnor":
        return 1 - (a ^ b)
    raise ValueError(f"unknown node {kind}")


def weights(text):
    """Read a linear arithmetic sum such as `Sum + 2.(Carry + C_{out})` into {name: weight}."""
    toks = tokens(text, ARITHMETIC_MACROS)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def fail(why):
        tok = peek()
        raise ReadError(f"{why} at column {tok[2] + 1}" if tok else f"{why} at the end")

    def total(scale):
        nonlocal pos
        out = {}
        while True:
            tok = peek()
            factor = scale
            if tok is not None and tok[0] == "number":
                factor = scale * int(tok[1])
                pos += 1
                if peek() is not None and peek()[1] in (".", "\\times"):
                    pos += 1
                tok = peek()
            if tok is None:
                fail("a term is missing")
            if tok[1] == "(":
                pos += 1
                inner = total(factor)
                if peek() is None or peek()[1] != ")":
                    fail("expected ')'")
                pos += 1
            elif tok[0] == "word":
                pos += 1
                name = tok[1]
                if peek() is not None and peek()[0] == "sub":
                    name += "_" + peek()[1]
                    pos += 1
                inner = {normal(name): factor}
            else:
                fail(f"cannot read {tok[1]!r}")
            for k, v in inner.items():
                out[k] = out.get(k, 0) + v
            if peek() is not None and peek()[1] == "+":
                pos += 1
                continue
            return out

    result = total(1)
    if peek() is not None:
        fail(f"cannot read {peek()[1]!r}")
    return result
