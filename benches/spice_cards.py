"""A SPICE netlist's cards: whole lines with their + continuations joined, comments and blank lines dropped."""

import re


def cards(text, error=ValueError):
    """The netlist's lines; a continuation with no line before it raises error."""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s[$;].*$", "", raw).strip()
        if not line or line[0] == "*":
            continue
        if line[0] == "+":
            if not lines:
                raise error(f"continuation with no line before it: '{line[:80]}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines
