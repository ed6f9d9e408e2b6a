"""SPICE numbers and brace expressions, as the kit's model files and the benches write them."""

import ast
import math
import operator
import re

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}

NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])?[a-z]*(?![\w.])", re.IGNORECASE)

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}

# statistical terms are at their nominal value of zero
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min, "max": max,
             "agauss": lambda *_: 0.0, "gauss": lambda *_: 0.0}


class SpiceError(ValueError):
    pass


def number(text):
    """A SPICE number such as 20u, 1.5meg or 4.148E-9, with any unit letters after the scale."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise SpiceError(f"{text} is not a SPICE number")
    mantissa, exponent, scale = match.groups()
    return float(mantissa + (exponent or "")) * SUFFIXES.get((scale or "").lower(), 1.0)


def evaluate(text, names):
    """Value of an expression, with or without braces or quotes, over the names given (case-insensitive)."""
    body = text.strip()
    if len(body) > 1 and body[0] == body[-1] and body[0] in "'\"":
        body = body[1:-1]
    body = body.replace("{", "(").replace("}", ")")
    python = NUMBER.sub(lambda match: repr(number(match.group(0))), body).replace("**", "^").replace("^", "**")
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError as error:
        raise SpiceError(f"{text} is not an expression") from error
    # a table that evaluates its own entries on demand keeps lower-case keys already
    lower = names if getattr(names, "lower_case", False) else {name.lower(): value for name, value in names.items()}

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            try:
                return lower[node.id.lower()]
            except KeyError:
                raise SpiceError(f"{text}: {node.id} is not defined") from None
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS:
            return FUNCTIONS[node.func.id.lower()](*[walk(argument) for argument in node.args])
        raise SpiceError(f"{text}: {ast.unparse(node)} is not a SPICE expression")

    return walk(tree)


def parameters(text, names=None):
    """The .param assignments of a deck in order, each evaluated over those before it."""
    values = dict(names or {})
    for line in cards(text):
        if not line.lower().startswith(".param"):
            continue
        for name, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", line[len(".param"):]):
            values[name.lower()] = evaluate(expression, values)
    return values


def cards(text):
    """Lines of a deck with continuations joined and comments and ';' remarks dropped, the title line
    included."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines
