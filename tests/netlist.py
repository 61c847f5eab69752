"""Reading the project's hand-written SPICE blocks."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def instances(path):
    """Yield (subckt, name, nodes, model, params) for every x instance in a file."""
    subckt = None
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            subckt = words[1]
        elif keyword == ".ends":
            subckt = None
        elif keyword.startswith("x"):
            positional = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            yield subckt, words[0].lower(), positional[:-1], positional[-1], params


def all_instances():
    for path in sorted(CIRCUITS.glob("*.spice")):
        for item in instances(path):
            yield path.name, *item


def subckt_names():
    names = set()
    for path in CIRCUITS.glob("*.spice"):
        for raw in path.read_text().splitlines():
            words = raw.split()
            if words and words[0].lower() == ".subckt":
                names.add(words[1])
    return names
