# ============================================================================
# alter.py  run parameters of a deck as alter commands
# ============================================================================
import ast
import operator
import re
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER   = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*(?![\w.])", re.I)
SIGNED   = re.compile(r"([+-]?)\s*(.*)", re.S)
TOKEN    = re.compile(r"\{[^{}]*\}|[^\s{}(),]+")
NAME     = re.compile(r"[a-z_]\w*", re.I)
SOURCE   = re.compile(r"^([vi]\S*)\s+\S+\s+\S+\s+(pwl|exp|pulse|sin)\s*\((.*)\)\s*$", re.I)
VALUE    = re.compile(r"^([vircl]\S*)\s+\S+\s+\S+\s+(?:dc\s+)?(\{[^{}]*\}|[^\s{}]+)\s*$", re.I)
INCLUDE  = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


class AlterError(Exception):
    pass


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------
def number(text):
    """A SPICE number with an optional scale suffix, or None."""
    sign, body = SIGNED.fullmatch(text.strip()).groups()
    match = NUMBER.fullmatch(body)
    if not match:
        return None
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    return -value if sign == "-" else value


def names_in(text):
    """Parameter names an expression or token refers to, lower case."""
    return {name.lower() for name in NAME.findall(NUMBER.sub(" ", text))}


def evaluate(text, values):
    """Value of a deck token: a number, a parameter name or a {expression} of +, -, *, / and
    parentheses. An unknown name or any other construct raises AlterError."""
    body = text[1:-1] if text.startswith("{") and text.endswith("}") else text
    plain = NUMBER.sub(lambda match: repr(number(match.group(0))), body)
    try:
        tree = ast.parse(plain.lower(), mode="eval")
    except SyntaxError:
        raise AlterError(f"cannot read {text!r}")

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and type(node.value) is float:
            return node.value
        if isinstance(node, ast.Name):
            if node.id not in values:
                raise AlterError(f"{text!r}: no value for {node.id}")
            return values[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise AlterError(f"{text!r}: {type(node).__name__} is not read")

    try:
        return walk(tree)
    except ZeroDivisionError:
        raise AlterError(f"{text!r} divides by zero")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def joined_lines(text):
    """Deck lines with every + continuation joined to the line it continues."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def param_lines(text):
    """(name, value text) of every .param assignment, in order."""
    found = []
    for raw in joined_lines(text):
        fields = raw.split(None, 1)
        if len(fields) == 2 and fields[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^{}]*\}|\S+)", fields[1]):
                found.append((name.lower(), value))
    return found


class AlteredDeck:
    """The lines of a deck that depend on its own .param values, rewritten as alter commands.
    A deck is alterable when each such line is an independent source (pwl, exp, pulse, sin or a
    plain value) or a two-terminal R, C or L value, and no .param is defined from another;
    anything else (an .ic, a model or device parameter) needs alterparam and reset."""

    def __init__(self, text, folder=None):
        self.params = {}
        self.constants = {}
        self.lines = []           # (command head, kind, tokens)
        self.blocker = None
        for name, value in param_lines(text):
            if number(value) is None:
                self.blocker = self.blocker or f".param {name}={value} is an expression"
                continue
            self.params[name] = number(value)
        for raw in joined_lines(text):
            match = INCLUDE.match(raw.strip())
            if match:
                path = Path(match.group(1))
                if not path.is_absolute() and folder is not None:
                    path = Path(folder) / path
                self.read_constants(path)
        # Lines of a subcircuit can only be reached through their instance
        # path, and .control lines are no elements, so neither is altered.
        block = None
        for raw in joined_lines(text):
            line = raw.strip()
            head = line.split()[0].lower() if line else ""
            if head in (".subckt", ".control"):
                block = head
            elif head in (".ends", ".endc"):
                block = None
            elif block == ".control":
                continue
            elif block == ".subckt":
                if self.uses_params(" ".join(TOKEN.findall(line)[1:])):
                    self.blocker = self.blocker or f"'{line}' is inside a subcircuit"
            elif line and not line.startswith("*") and head not in (".param", ".include", ".lib"):
                self.take(line)

    def read_constants(self, path):
        try:
            text = path.read_text()
        except OSError:
            return
        for name, value in param_lines(text):
            if number(value) is not None:
                self.constants[name] = number(value)

    def uses_params(self, text):
        return bool(names_in(text) & set(self.params))

    def take(self, line):
        """Keep an element line whose value depends on a deck parameter."""
        source = SOURCE.match(line)
        if source:
            if self.uses_params(source.group(3)):
                self.lines.append((f"@{source.group(1).lower()}[{source.group(2).lower()}]", "vector",
                                   TOKEN.findall(source.group(3))))
            return
        value = VALUE.match(line)
        if value and not line.startswith("."):
            if self.uses_params(value.group(2)):
                self.lines.append((value.group(1).lower(), "value", [value.group(2)]))
            return
        if self.uses_params(" ".join(re.findall(r"\{[^{}]*\}", line))):
            self.blocker = self.blocker or f"'{line}' cannot be altered"

    @property
    def alterable(self):
        return self.blocker is None

    def commands(self, params):
        """alter lines for the run parameters given, the others kept at their last values."""
        if not self.alterable:
            raise AlterError(self.blocker)
        for name in params:
            if name.lower() not in self.params:
                raise AlterError(f"the deck has no .param {name}")
        self.params.update({name.lower(): float(value) for name, value in params.items()})
        values = {**self.constants, **self.params}
        lines = []
        for head, kind, tokens in self.lines:
            numbers = [f"{evaluate(token, values):.12g}" for token in tokens]
            lines.append(f"alter {head} = [ {' '.join(numbers)} ]" if kind == "vector" else
                         f"alter {head} = {numbers[0]}")
        return lines
