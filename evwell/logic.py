import itertools
import re
from pathlib import Path

TOKEN = re.compile(r"\s*(1'b[01]|[A-Za-z_][A-Za-z0-9_]*|[~&|^()])")


class LogicError(Exception):
    pass


# PARSER, Verilog precedence: ~ then & then ^ then |
class Expression:
    def __init__(self, text, where):
        self.where = where
        self.tokens = tokens(text, where)
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.tokens):
            raise LogicError(f"{where}: cannot read '{text}' past '{self.tokens[self.position]}'")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise LogicError(f"{self.where}: the expression ends too early")
        self.position += 1
        return token

    def binary(self, operator, lower):
        tree = lower()
        while self.peek() == operator:
            self.take()
            tree = (operator, tree, lower())
        return tree

    def either(self):
        return self.binary("|", self.differ)

    def differ(self):
        return self.binary("^", self.both)

    def both(self):
        return self.binary("&", self.unary)

    def unary(self):
        token = self.take()
        if token == "~":
            return ("~", self.unary())
        if token == "(":
            tree = self.either()
            if self.take() != ")":
                raise LogicError(f"{self.where}: a bracket is not closed")
            return tree
        if token in ("1'b0", "1'b1"):
            return ("const", int(token[-1]))
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            return ("pin", token)
        raise LogicError(f"{self.where}: unexpected '{token}'")


def tokens(text, where):
    found, position = [], 0
    while position < len(text.rstrip()):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"{where}: cannot read '{text[position:].strip()}'")
        found.append(match.group(1))
        position = match.end()
    if not found:
        raise LogicError(f"{where}: an empty expression")
    return found


def evaluate(tree, values):
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "pin":
        if tree[1] not in values:
            raise LogicError(f"no value for pin {tree[1]}")
        return values[tree[1]]
    if kind == "~":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def liberty(tree, outer=True):
    """The same function in Liberty's syntax."""
    kind = tree[0]
    if kind == "const":
        return str(tree[1])
    if kind == "pin":
        return tree[1]
    if kind == "~":
        inner = liberty(tree[1], False)
        return f"!{inner}" if tree[1][0] in ("pin", "const") else f"!({liberty(tree[1])})"
    text = f"{liberty(tree[1], False)}{kind}{liberty(tree[2], False)}"
    return text if outer else f"({text})"


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins(branch) for branch in tree[1:]))


# VERILOG MODEL
def read_model(path, cell):
    """Output pin to its parsed function, from the cell's continuous assignments."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path}: no such Verilog model")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)
    text = re.sub(r"^\s*`\w+[^\n]*", "", text, flags=re.M)
    module = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise LogicError(f"{path}: no module {cell}")
    body = module.group(2)
    inputs = declared(body, "input")
    outputs = declared(body, "output")
    functions = {}
    for statement in filter(None, (part.strip() for part in body.split(";"))):
        words = statement.split(None, 1)
        if words[0] in ("input", "output", "wire"):
            continue
        found = re.fullmatch(r"assign\s+(\w+)\s*=\s*(.+)", statement, re.S)
        if not found:
            raise LogicError(f"{path}: cannot read '{statement}'")
        output, expression = found.groups()
        if output not in outputs:
            raise LogicError(f"{path}: {output} is assigned but is not an output")
        tree = Expression(expression, f"{path}: {output}").tree
        unknown = pins(tree) - set(inputs)
        if unknown:
            raise LogicError(f"{path}: {output} reads {', '.join(sorted(unknown))}, which is no input")
        functions[output] = tree
    missing = [output for output in outputs if output not in functions]
    if missing:
        raise LogicError(f"{path}: no assignment to {', '.join(missing)}")
    return inputs, outputs, functions


def declared(body, kind):
    names = []
    for found in re.finditer(rf"\b{kind}\s+([^;]+);", body):
        names += [name.strip() for name in found.group(1).split(",")]
    return names


def states(inputs):
    """Every input vector, in counting order."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def when(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())
