"""Parameters, subcircuits and model cards of one corner of the kit's ngspice library, read from $PDK_ROOT.

signoff simulates with the combined library (libs.tech/combined), so the
hand reads that one. Monte Carlo terms (AGAUSS, GAUSS, AUNIF, UNIF) are read
as 0, their value at the nominal corners, where the switches that scale them are 0.
"""

import ast
import math
import operator
import os
import pathlib
import re
from dataclasses import dataclass, field


class KitError(Exception):
    pass


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?(?![\w.])", re.IGNORECASE)
NAME_EQUALS = re.compile(r"(\w+)\s*=(?!=)")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow}
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "exp": math.exp, "log": math.log}
RANDOM = ("agauss", "gauss", "aunif", "unif")


def combined_library() -> pathlib.Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"{path}: no such model library")
    return path


def statements(path: pathlib.Path):
    """Each statement of a SPICE file, continuation lines joined and comments dropped."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise KitError(f"{path}: {error.strerror}") from error
    current = None
    for line in text.splitlines():
        stripped = line.split(";", 1)[0].split("$ ", 1)[0].strip()
        if not stripped or stripped.startswith(("*", "#")):
            continue
        if stripped.startswith("+"):
            if current is not None:
                current += " " + stripped[1:]
            continue
        if current is not None:
            yield current
        current = stripped
    if current is not None:
        yield current


def assignments(text: str) -> dict[str, str]:
    """name = value pairs, each value running to the next name = at no bracket or quote depth."""
    marks, depth, quote = [], 0, None
    for index, character in enumerate(text):
        if quote:
            quote = None if character == quote else quote
        elif character in "'\"":
            quote = character
        elif character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
        elif depth == 0 and (index == 0 or not (text[index - 1].isalnum() or text[index - 1] == "_")):
            match = NAME_EQUALS.match(text, index)
            if match:
                marks.append(match)
    found = {}
    for number, match in enumerate(marks):
        end = marks[number + 1].start() if number + 1 < len(marks) else len(text)
        found[match.group(1).lower()] = text[match.end():end].strip()
    return found


@dataclass
class Subckt:
    name: str
    ports: tuple[str, ...]
    defaults: dict[str, str]
    body: list[str] = field(default_factory=list)


class Library:
    """The global .param assignments, .model cards and .subckt definitions of one .lib section.

    A later assignment of a name replaces an earlier one, as in ngspice.
    """

    def __init__(self, path: pathlib.Path, section: str):
        self.path = pathlib.Path(path)
        self.section = section
        self.raw: dict[str, str] = {}
        self.models: dict[str, dict[str, str]] = {}
        self.subckts: dict[str, Subckt] = {}
        inside = None
        for statement in statements(self.path):
            keyword = statement.split(None, 1)[0].lower()
            words = statement.split()
            if keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
                inside = []
            elif keyword == ".endl" and inside is not None:
                break
            elif inside is not None:
                self._statement(statement, self.path, inside, set())
        else:
            raise KitError(f"{self.path}: no complete .lib {section} section")

    def _statement(self, statement: str, path: pathlib.Path, stack: list, seen: set) -> None:
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            split = [index for index, word in enumerate(words) if "=" in word]
            ports = words[2:split[0]] if split else words[2:]
            stack.append(Subckt(words[1].lower(), tuple(port.lower() for port in ports),
                                assignments(" ".join(words[2 + len(ports):]))))
        elif keyword == ".ends":
            if not stack:
                raise KitError(f"{path}: .ends without .subckt")
            subckt = stack.pop()
            self.subckts[subckt.name] = subckt
        elif stack:
            stack[-1].body.append(statement)
        elif keyword == ".include":
            self._include(path.parent / statement.split(None, 1)[1].strip().strip("'\""), stack, seen)
        elif keyword == ".param":
            self.raw.update(assignments(statement[len(".param"):]))
        elif keyword == ".model" and len(words) >= 3:
            self.models[words[1].lower()] = assignments(statement.split(None, 3)[3] if len(words) > 3 else "")

    def _include(self, path: pathlib.Path, stack: list, seen: set) -> None:
        path = path.resolve()
        if path in seen:
            raise KitError(f"{path}: includes itself")
        for statement in statements(path):
            self._statement(statement, path, stack, seen | {path})

    def value(self, name: str) -> float:
        """A global parameter's value, its expression evaluated with the section's other parameters."""
        return Scope(self, {}).value(name)

    def subckt(self, name: str) -> Subckt:
        found = self.subckts.get(name.lower())
        if found is None:
            raise KitError(f"{self.path} {self.section}: no .subckt {name}")
        return found

    def capacitance(self, name: str, **given: float) -> float:
        """The summed value of every capacitor of a subcircuit of capacitors, for the given instance parameters."""
        scope = self.instance(name, given)
        total, count = 0.0, 0
        for statement in self.subckt(name).body:
            words = statement.split()
            if words[0][0].lower() != "c":
                continue
            pairs = assignments(" ".join(words[3:]))
            text = pairs["c"] if "c" in pairs else words[3]
            total += scope.evaluate(text, (f"{name}.{words[0]}",))
            count += 1
        if not count:
            raise KitError(f"{self.path} {self.section}: .subckt {name} holds no capacitor")
        return total

    def diode(self, name: str, keys, **given: float) -> tuple[dict[str, float], float, float]:
        """The model values of a subcircuit's one diode, with its area and perimeter, for the given parameters."""
        scope = self.instance(name, given)
        lines = [statement for statement in self.subckt(name).body if statement[0].lower() == "d"]
        if len(lines) != 1:
            raise KitError(f"{self.path} {self.section}: .subckt {name} holds {len(lines)} diodes, not one")
        words = lines[0].split()
        pairs = assignments(" ".join(words[4:]))
        card = scope.model(words[3])
        values = {}
        for key in keys:
            if key not in card:
                raise KitError(f"{self.path} {self.section}: .model {words[3]} of {name} has no {key}")
            values[key] = scope.evaluate(card[key], (f"{words[3]}.{key}",))
        area = scope.evaluate(pairs.get("area", "1"), (f"{name}.area",))
        perimeter = scope.evaluate(pairs.get("pj", "0"), (f"{name}.pj",))
        return values, area, perimeter

    def instance(self, name: str, given: dict[str, float]) -> "Scope":
        subckt = self.subckt(name)
        local = dict(subckt.defaults)
        unknown = sorted(set(key.lower() for key in given) - set(local))
        if unknown:
            raise KitError(f".subckt {name} takes no {', '.join(unknown)}")
        local.update({key.lower(): repr(float(value)) for key, value in given.items()})
        models = {}
        for statement in subckt.body:
            words = statement.split()
            if words[0].lower() == ".param":
                local.update(assignments(statement[len(".param"):]))
            elif words[0].lower() == ".model" and len(words) >= 3:
                models[words[1].lower()] = assignments(statement.split(None, 3)[3] if len(words) > 3 else "")
        return Scope(self, local, models)


class Scope:
    """Parameters of one subcircuit instance over the library's global ones."""

    def __init__(self, library: Library, local: dict[str, str], models: dict | None = None):
        self.library = library
        self.local = local
        self.models = models or {}

    def model(self, name: str) -> dict[str, str]:
        card = self.models.get(name.lower(), self.library.models.get(name.lower()))
        if card is None:
            raise KitError(f"{self.library.path} {self.library.section}: no .model {name}")
        return card

    def value(self, name: str) -> float:
        return self.evaluate(self._text(name.lower()), (name.lower(),))

    def _text(self, name: str) -> str:
        if name in self.local:
            return self.local[name]
        if name in self.library.raw:
            return self.library.raw[name]
        raise KitError(f"{self.library.path} {self.library.section}: no parameter {name}")

    def evaluate(self, text: str, chain: tuple[str, ...]) -> float:
        expression = text.strip().replace("{", "(").replace("}", ")").replace("'", " ").replace('"', " ").strip()
        expression = NUMBER.sub(lambda match: repr(float(match.group(1))
                                                   * SUFFIXES.get((match.group(2) or "").lower(), 1.0)), expression)
        try:
            tree = ast.parse(expression, mode="eval")
        except SyntaxError:
            raise KitError(f"{' < '.join(chain)}: cannot read {text!r}") from None
        return float(self._node(tree.body, text, chain))

    def _node(self, node, text: str, chain: tuple[str, ...]) -> float:
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return node.value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self._node(node.left, text, chain), self._node(node.right, text, chain))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            inner = self._node(node.operand, text, chain)
            return -inner if isinstance(node.op, ast.USub) else inner
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            function = node.func.id.lower()
            if function in RANDOM:
                return 0.0
            if function in FUNCTIONS and len(node.args) == 1:
                return FUNCTIONS[function](self._node(node.args[0], text, chain))
        if isinstance(node, ast.Name):
            name = node.id.lower()
            if name in chain:
                raise KitError(f"{' < '.join(chain)}: {name} is defined through itself")
            return self.evaluate(self._text(name), chain + (name,))
        raise KitError(f"{' < '.join(chain)}: cannot read {text!r}")


def library(corner: str) -> Library:
    return Library(combined_library(), corner)
