# ==============================================================================
# params.py : logic counts and spans read from denim_pkg.sv
# ==============================================================================

import ast
import operator
import pathlib
import re

PACKAGE = pathlib.Path(__file__).resolve().parents[1] / "rtl" / "denim_pkg.sv"

LOCALPARAM = re.compile(
    r"localparam\s+(int|real)\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([^;]+);", re.S)
COMMENT = re.compile(r"//[^\n]*")

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Pow: operator.pow}


class ParameterError(Exception):
    pass


# ==============================================================================
# Expression evaluation
# ==============================================================================

def _sv_to_python(text):
    # Based literals, the int cast and the power operator are the only
    # SystemVerilog forms the package uses.
    text = re.sub(r"'h([0-9A-Fa-f_]+)", r"0x\1", text)
    text = re.sub(r"\bint'\(", "_int(", text)
    return " ".join(text.split())


def _evaluate(node, names):
    if isinstance(node, ast.Expression):
        return _evaluate(node.body, names)
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return node.value
    if isinstance(node, ast.Name):
        if node.id not in names:
            raise ParameterError(f"{node.id} is used before it is defined")
        return names[node.id]
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -_evaluate(node.operand, names)
    if isinstance(node, ast.BinOp):
        left = _evaluate(node.left, names)
        right = _evaluate(node.right, names)
        if isinstance(node.op, ast.Div):
            if isinstance(left, int) and isinstance(right, int):
                return int(left / right)
            return left / right
        if type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](left, right)
    if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
            and node.func.id == "_int" and len(node.args) == 1):
        value = _evaluate(node.args[0], names)
        # SystemVerilog rounds a real to the nearest integer, ties away from zero
        return int(value + 0.5) if value >= 0 else -int(-value + 0.5)
    raise ParameterError(f"unsupported expression {ast.dump(node)}")


def parse(text):
    """Every localparam of a package, in order, as Python numbers."""
    names = {}
    for kind, name, expression in LOCALPARAM.findall(COMMENT.sub("", text)):
        try:
            tree = ast.parse(_sv_to_python(expression), mode="eval")
        except SyntaxError as error:
            raise ParameterError(f"{name}: cannot parse '{expression.strip()}'") from error
        value = _evaluate(tree, names)
        names[name] = float(value) if kind == "real" else int(value)
    if not names:
        raise ParameterError("no localparam found")
    return names


# ==============================================================================
# Module constants
# ==============================================================================

_VALUES = parse(PACKAGE.read_text())
globals().update(_VALUES)
__all__ = sorted(_VALUES)
