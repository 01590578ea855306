#!/usr/bin/env python3
"""Broken copies of the built Liberty views for tests/run_tests.sh, each of which scripts/check_liberty.sh must fail.

  liberty_cases.py SLOW.lib FAST.lib OUT_DIR   writes OUT_DIR/CASE_slow.lib and OUT_DIR/CASE_fast.lib for each case:
  swapped     the fast view named as the slow one and the slow as the fast (slow delays then smaller)
  no_setup    start's set-up arc removed from the slow view
  no_mode_hold  chal_mode's hold arc removed from the slow view
  valid_in    valid made an input in the fast view
  valid_zero  every delay of valid's clock arcs in the slow view set to -1 ns
  extra_pin   an array-side pin (sa_out[0]) added to the slow view
"""
import re
import sys


def pin_block(text, name):
    """(start, end) of the pin group 'name' (the view writes one statement a line, two spaces a level)."""
    start = text.index(f'pin("{name}") {{')
    indent = text.rfind("\n", 0, start) + 1
    pad = text[indent:start]
    end = text.index(f"\n{pad}}}", start) + len(pad) + 2
    return indent, end


def remove_timing(text, pin, timing_type):
    """The text less the timing group of that type on that pin (its braces matched by count)."""
    start, end = pin_block(text, pin)
    at = start
    while True:
        at = text.find("timing() {", at, end)
        if at < 0:
            raise SystemExit(f"liberty_cases: no {timing_type} arc on {pin}")
        depth, close = 0, at
        while True:
            close = min(i for i in (text.find("{", close, end), text.find("}", close, end)) if i >= 0)
            depth += 1 if text[close] == "{" else -1
            close += 1
            if depth == 0:
                break
        if f"timing_type : {timing_type};" in text[at:close]:
            line = text.rfind("\n", 0, at)
            return text[:line] + text[close:]
        at = close


def main(slow_path, fast_path, out):
    slow, fast = open(slow_path).read(), open(fast_path).read()
    cases = {}
    cases["swapped"] = (fast.replace("library(knotrow_macro_fast)", "library(knotrow_macro_slow)"),
                        slow.replace("library(knotrow_macro_slow)", "library(knotrow_macro_fast)"))
    cases["no_setup"] = (remove_timing(slow, "start", "setup_rising"), fast)
    cases["no_mode_hold"] = (remove_timing(slow, "chal_mode", "hold_rising"), fast)
    start, end = pin_block(fast, "valid")
    cases["valid_in"] = (slow, fast[:start] + fast[start:end].replace("direction : output;", "direction : input;") + fast[end:])
    start, end = pin_block(slow, "valid")
    block = re.sub(r'(cell_(?:rise|fall)\(\w+\) \{\s*index_1\("[^"]*"\);\s*values\()"[^"]*"',
                   lambda m: m.group(1) + '"' + ",".join(["-1.0"] * 7) + '"', slow[start:end])
    cases["valid_zero"] = (slow[:start] + block + slow[end:], fast)
    start, end = pin_block(slow, "ready")
    extra = slow[start:end].replace('pin("ready")', 'pin("sa_out[0]")')
    cases["extra_pin"] = (slow[:end] + "\n" + extra + slow[end:], fast)
    for name, (slow_text, fast_text) in cases.items():
        for corner, text in (("slow", slow_text), ("fast", fast_text)):
            if corner == "slow" and text == slow and name != "valid_in" or corner == "fast" and text == fast and name in ("valid_in",):
                raise SystemExit(f"liberty_cases: case {name} left the {corner} view unchanged")
            with open(f"{out}/{name}_{corner}.lib", "w") as handle:
                handle.write(text)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
