"""Reading the SPICE text that the model bench works from: subcircuits, instances and values."""
import re

from .circuit import ModelError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    """A SPICE number with an optional scale suffix (80f, 2.856n, 2k)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ModelError("continuation line with nothing before it")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


class Subcircuit:
    def __init__(self, name, pins, parameters):
        self.name = name
        self.pins = pins
        self.parameters = parameters
        self.lines = []


def parameters_of(words):
    """key=value words, with spaces around '=' already removed."""
    found = {}
    for word in words:
        if "=" in word:
            key, text = word.split("=", 1)
            found[key.lower()] = text
    return found


def subcircuits(text):
    result = {}
    current = None
    for line in logical_lines(re.sub(r"\s*=\s*", "=", text)):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1].lower(), [pin.lower() for pin in pins], parameters_of(words[2:]))
            result[current.name] = current
        elif head == ".ends":
            current = None
        elif current is not None:
            current.lines.append(line)
    return result


def instance(line):
    """An X line: name, nets, model and parameters. The model is the last word before the first
    parameter."""
    words = line.split()
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3:
        raise ModelError(f"not an instance: {line!r}")
    return {"name": plain[0].lower(), "nets": [word.lower() for word in plain[1:-1]],
            "model": plain[-1].lower(), "parameters": parameters_of(words), "line": line}
