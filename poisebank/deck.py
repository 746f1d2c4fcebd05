"""Plain-number parameters of a SPICE deck."""

import re
from pathlib import Path


class DeckError(Exception):
    """A deck that is missing or holds a parameter that is not a plain number."""


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
ASSIGNMENT = re.compile(r"\s*([a-z_][\w.]*)\s*=\s*(\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s{'\"]+)\s*", re.I)


def number(text):
    """A SPICE number such as 20n, 1.5p or 2meg, optionally in braces or quotes."""
    stripped = text.strip()
    if stripped[:1] in "{'\"" and stripped[-1:] == {"{": "}", "'": "'", '"': '"'}.get(stripped[:1]):
        stripped = stripped[1:-1].strip()
    match = NUMBER.fullmatch(stripped)
    if not match:
        raise DeckError(f"{text!r} is not a plain number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def _cards(lines):
    """Lines joined with their continuations, the title line dropped."""
    cards = []
    for line in lines[1:]:
        line = re.split(r"[;$]", line, maxsplit=1)[0].rstrip()
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip():
            cards.append(line.strip())
    return cards


def params(path):
    """Every `.param name=value` of the deck at path, by lower-case name; the last assignment wins."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no such deck")
    found = {}
    for card in _cards(path.read_text(errors="replace").splitlines()):
        head, _, rest = card.partition(" ")
        if head.lower() != ".param":
            continue
        position = 0
        while position < len(rest):
            match = ASSIGNMENT.match(rest, position)
            if not match or match.end() == position:
                raise DeckError(f"{path}: cannot read {card!r}")
            try:
                found[match[1].lower()] = number(match[2])
            except DeckError as error:
                raise DeckError(f"{path}: parameter {match[1]}: {error}") from None
            position = match.end()
    return found
