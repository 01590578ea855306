#!/usr/bin/env python3
"""The macro's Liberty view at one corner, from one corner's outputs of flow/liberty.tcl.

  liberty_view.py --sdc flow/knotrow_ctrl.sdc --corner-dir build/liberty/slow --out build/liberty/knotrow_macro_slow.lib
      [--label TEXT] [--table build/liberty/timing_slow.txt]

Reads raw.lib (write_timing_model of the routed kit-cell part, knotrow_ctrl_std, no derate), figures_sdc.txt and
figures_none.txt (the check, output and register path ends with the SDC's derate and with none) and mpw.rpt
(OpenSTA's minimum pulse width checks). Writes the view of the macro's chip-facing pins (rtl/knotrow_ctrl.sv), each
mapped onto the block's ports through the hand-drawn edge:
- clk onto clk_logic (and clk_wake) through the clock input: its set-up checks less the input's least delay, its
  hold checks, clock-to-output tables and tree latency plus its largest (the SDC's source latency lines);
- start, chal_*, selftest onto the same ports: set-up and hold from the worst derated path end (the figures without
  derate must equal write_timing_model's arcs, within 1 ps, or nothing is written);
- rst_n and pd onto wake_clr_n, the wake switch's clear: recovery and removal at the wake part's flops (clk_wake),
  with each pin's release delay to wake_clr_n (RELEASE_NS); pd's release is its fall;
- each clock-to-output table and the tree latency scaled by the SDC's late derate (its early derate for the
  shortest tree path): every delay on those paths is derated alike, so the scaled table is the derated one;
- clk's minimum high and low pulse and its period; rst_n's minimum low pulse and pd's minimum high pulse, those of
  wake_clr_n's low pulse at the wake part's clears.
Prints the datasheet's figures (ns) and writes them to --table. Any missing, incomplete or unexpected input is an
error: the script exits non-zero and writes no view.
"""
import argparse
import copy
import math
import os
import re
import sys

# the block's synchronous inputs, macro pins of the same names
SYNC_INPUTS = ["start", "chal_bg", "chal_mode", "selftest"] + \
    [f"chal_len[{i}]" for i in range(3)] + [f"chal_rows[{i}]" for i in range(20)]
# cells/knotrow_macro.spice: the macro's logic pins and supplies
INPUTS = ["clk", "rst_n", "pd"] + SYNC_INPUTS
OUTPUTS = [f"response[{i}]" for i in range(16)] + ["valid", "ready"]
BUSES = {"chal_len": 3, "chal_rows": 20, "response": 16}
SUPPLIES = [("vdd", "primary_power", "the header (knotrow_header) alone"),
            ("vddc", "primary_power", "the controller's always-on edge and its switches; vdd and vddc are one rail on chip"),
            ("vss", "primary_ground", "ground")]
# the block's clock ports (the clock input's two drivers) and the wake switch's clear
LOGIC_CLOCK, WAKE_CLOCK, CLEAR = "clk_logic", "clk_wake", "wake_clr_n"
BLOCK_INPUTS = SYNC_INPUTS + [CLEAR]
# each asynchronous pin's release of wake_clr_n (cells/knotrow_wake_switch.spice), ns (least, largest), and the pin's
# releasing transition. rst_n: its inverter rst_b ahead of the NOR3 (the NOR3 is the SDC's driving cell of wake_clr_n,
# so timed in the figures), 0 to 0.1 ns estimated. pd: the rail detector's trip once vdda has risen, 0.5 to 2 ns after
# pd falls (the wake switch's transistor benches will give the figure); it includes the NOR3, which the figures count
# once more (about 0.1 ns: pessimistic on recovery, optimistic on removal).
RELEASE_NS = {"rst_n": (0.0, 0.1, "rise"), "pd": (0.5, 2.0, "fall")}
ASYNC_INPUTS = tuple(RELEASE_NS)
# the worst figure may exceed the model's by this much in the check against write_timing_model (ns; it prints 5 digits)
MODEL_TOLERANCE_NS = 0.001
ROLES = {"setup": "setup", "hold": "hold", "recovery": "setup", "removal": "hold"}


class ViewError(Exception):
    """An input that is missing, incomplete or not in the expected form."""


def read_text(path):
    if not os.path.isfile(path):
        raise ViewError(f"{path}: no such file")
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    if not text.strip():
        raise ViewError(f"{path}: empty")
    return text


def lef_area(path):
    """The macro's outline area (um2) from its LEF abstract: MACRO knotrow_macro's SIZE W BY H."""
    text = read_text(path)
    macro = re.search(r"^\s*MACRO\s+knotrow_macro\s*$(.*?)^\s*END\s+knotrow_macro\s*$", text, re.S | re.M)
    if not macro:
        raise ViewError(f"{path}: no MACRO knotrow_macro ... END knotrow_macro")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if len(sizes) != 1:
        raise ViewError(f"{path}: {len(sizes)} SIZE lines in MACRO knotrow_macro")
    width, height = (number(v, f"{path} SIZE") for v in sizes[0])
    if width <= 0 or height <= 0:
        raise ViewError(f"{path}: SIZE {width} BY {height}")
    return width * height


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ViewError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ViewError(f"{where}: {text} is not finite")
    return value


# ---- flow/liberty.tcl's figures

def read_figures(path, derate):
    """{'period': ns, 'checks': {(port, rf, role, edge): [ns]}, 'outputs': {(port, edge, rf): [ns]},
    'registers': {(launch, capture): [slack ns]}} from one figures file made with the given derate (sdc or none)."""
    header = {}
    checks, outputs, registers = {}, {}, {}
    for number_, line in enumerate(read_text(path).splitlines(), 1):
        where = f"{path}:{number_}"
        words = line.split()
        if not words:
            continue
        kind = words[0]
        if kind in ("corner", "rc_factor", "derate", "period") and len(words) == 2:
            if kind in header:
                raise ViewError(f"{where}: a second '{kind}' line")
            header[kind] = words[1]
        elif kind == "check" and len(words) == 7:
            port, rf, role, edge, value = words[1:6]
            if rf not in ("rise", "fall") or edge not in ("rise", "fall") or role not in ROLES:
                raise ViewError(f"{where}: unreadable check {line!r}")
            checks.setdefault((port, rf, role, edge), []).append(number(value, where))
        elif kind == "output" and len(words) == 5:
            port, edge, rf, value = words[1:5]
            if rf not in ("rise", "fall") or edge not in ("rise", "fall"):
                raise ViewError(f"{where}: unreadable output {line!r}")
            outputs.setdefault((port, edge, rf), []).append(number(value, where))
        elif kind == "register" and len(words) == 5:
            launch, capture, value = words[1:4]
            if launch not in ("rise", "fall") or capture not in ("rise", "fall"):
                raise ViewError(f"{where}: unreadable register line {line!r}")
            registers.setdefault((launch, capture), []).append(number(value, where))
        else:
            raise ViewError(f"{where}: unreadable line {line!r}")
    for kind in ("corner", "rc_factor", "derate", "period"):
        if kind not in header:
            raise ViewError(f"{path}: no '{kind}' line")
    if header["derate"] != derate:
        raise ViewError(f"{path}: derate {header['derate']}, expected {derate}")
    period = number(header["period"], path)
    if period <= 0:
        raise ViewError(f"{path}: period {period}")
    for port in BLOCK_INPUTS:
        for role in ("setup", "hold") if port != CLEAR else ("recovery", "removal"):
            if not any(key[0] == port and key[2] == role for key in checks):
                raise ViewError(f"{path}: no {role} path end from {port}")
    for port in OUTPUTS:
        if not any(key[0] == port for key in outputs):
            raise ViewError(f"{path}: no clock-to-output path end at {port}")
    if ("rise", "rise") not in registers:
        raise ViewError(f"{path}: no register-to-register path end on the rising edge")
    return {"corner": header["corner"], "period": period, "checks": checks, "outputs": outputs, "registers": registers}


def worst_checks(checks):
    """{(port, rf, role, edge): worst ns}: the largest requirement over the path ends (set-up, hold, recovery and
    removal alike: each figure is how long the input must be steady before, or after, the edge)."""
    return {key: max(values) for key, values in checks.items()}


def min_period(period, registers):
    """The shortest period at which every register-to-register path end meets its check: a same-edge path has the
    whole period (it needs period - slack), an opposite-edge path half of it (period - 2 slack)."""
    needs = []
    for (launch, capture), slacks in registers.items():
        for slack in slacks:
            needs.append(period - slack if launch == capture else period - 2.0 * slack)
    return max(needs)


# ---- OpenSTA's minimum pulse width report

def read_pulse_widths(path):
    """{clock: {'high'|'low': ns}}: the narrowest pulse of each clock at its source that every pin's check still
    meets, per polarity at the source (the ideal width from open to close edge, less the check's slack)."""
    text = read_text(path)
    periods = {}
    for match in re.finditer(r"^clock (\S+) period (\S+)$", text, re.M):
        periods[match.group(1)] = number(match.group(2), path)
    blocks = re.split(r"^Pin: ", text, flags=re.M)[1:]
    if not blocks:
        raise ViewError(f"{path}: no pulse width check")
    found = {}
    for block in blocks:
        pin = block.split()[0]
        edges = re.findall(r"^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+clock (\S+) \((rise|fall) edge\)\s*$", block, re.M)
        slack = re.findall(r"^\s*(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)\s*$", block, re.M)
        required = re.findall(r"^\s*(-?[0-9.]+)\s+required pulse width \((high|low)\)\s*$", block, re.M)
        if len(edges) != 2 or len(slack) != 1 or len(required) != 1:
            raise ViewError(f"{path}: unreadable check at {pin}")
        (_, open_time, clock, open_edge), (_, close_time, close_clock, close_edge) = edges
        if clock != close_clock or open_edge == close_edge:
            raise ViewError(f"{path}: check at {pin} opens and closes on {clock} {open_edge}, {close_clock} {close_edge}")
        if clock not in periods:
            raise ViewError(f"{path}: no period line for clock {clock}")
        ideal = number(close_time, path) - number(open_time, path)
        if not 0 < ideal < periods[clock]:
            raise ViewError(f"{path}: check at {pin}: pulse of {ideal} ns in a {periods[clock]} ns period")
        polarity = "high" if open_edge == "rise" else "low"
        width = ideal - number(slack[0], path)
        widths = found.setdefault(clock, {})
        widths[polarity] = max(widths.get(polarity, width), width)
    return found


# ---- the Liberty text that write_timing_model writes: one statement a line

class Group:
    def __init__(self, kind, args, lines=None):
        self.kind, self.args = kind, args
        self.items = []  # ("attr", text) or ("group", Group)
        self.lines = lines

    def groups(self, kind=None):
        return [item for tag, item in self.items if tag == "group" and (kind is None or item.kind == kind)]

    def attr(self, name):
        for tag, item in self.items:
            if tag == "attr":
                match = re.match(rf"{re.escape(name)}\s*:\s*(.*?);?\s*$", item)
                if match:
                    return match.group(1).strip().strip('"')
        return None

    def set_attr(self, name, value):
        for index, (tag, item) in enumerate(self.items):
            if tag == "attr" and re.match(rf"{re.escape(name)}\s*:", item):
                self.items[index] = ("attr", f"{name} : {value};")
                return
        raise ViewError(f"{self.kind}({self.args}): no attribute {name}")


GROUP_LINE = re.compile(r'^(\w+)\s*\(\s*("?[^"()]*"?)\s*\)\s*\{$')
ATTR_LINE = re.compile(r'^\w+\s*:\s*[^;{}]*;?$|^\w+\s*\(.*\);?$')


def parse_liberty(path):
    lines = read_text(path).splitlines()
    root = Group("file", "")
    stack = [root]
    for number_, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line:
            continue
        match = GROUP_LINE.match(line)
        if match:
            group = Group(match.group(1), match.group(2).strip('"'))
            stack[-1].items.append(("group", group))
            stack.append(group)
        elif line == "}":
            if len(stack) == 1:
                raise ViewError(f"{path}:{number_}: '}}' closes no group")
            stack.pop()
        elif ATTR_LINE.match(line):
            if len(stack) == 1:
                raise ViewError(f"{path}:{number_}: attribute outside the library")
            stack[-1].items.append(("attr", line if line.endswith(";") or line.endswith(")") else line + ";"))
        else:
            raise ViewError(f"{path}:{number_}: unreadable line {line!r}")
    if len(stack) != 1:
        raise ViewError(f"{path}: {len(stack) - 1} group(s) not closed")
    libraries = root.groups("library")
    if len(libraries) != 1 or len(root.items) != 1:
        raise ViewError(f"{path}: not one library group")
    return libraries[0]


def write_group(group, indent, out):
    out.append(f'{"  " * indent}{group.kind}("{group.args}") {{' if group.kind in ("pin", "bus", "cell", "type", "pg_pin")
               else f'{"  " * indent}{group.kind}({group.args}) {{')
    for tag, item in group.items:
        if tag == "attr":
            out.append(f'{"  " * (indent + 1)}{item}')
        else:
            write_group(item, indent + 1, out)
    out.append(f'{"  " * indent}}}')


def write_text(group):
    out = []
    write_group(group, 0, out)
    return "\n".join(out)


def values_of(group):
    """The numbers of a table group's values(...) attribute."""
    for tag, item in group.items:
        if tag == "attr" and item.startswith("values("):
            inner = re.match(r'values\("(.*)"\);?$', item)
            if not inner:
                raise ViewError(f"unreadable values in {group.kind}: {item!r}")
            return [number(text, group.kind) for text in inner.group(1).split(",")]
    raise ViewError(f"{group.kind}({group.args}): no values")


def set_values(group, values):
    for index, (tag, item) in enumerate(group.items):
        if tag == "attr" and item.startswith("values("):
            group.items[index] = ("attr", 'values("' + ",".join(f"{value:.5f}" for value in values) + '");')
            return
    raise ViewError(f"{group.kind}({group.args}): no values")


# ---- the SDC's derate

def sdc_derates(path):
    """(early, late) from the SDC's set_timing_derate lines, one of each."""
    found = {}
    for line in read_text(path).splitlines():
        match = re.match(r"^\s*set_timing_derate\s+-(early|late)\s+(\S+)\s*$", line)
        if match:
            if match.group(1) in found:
                raise ViewError(f"{path}: a second set_timing_derate -{match.group(1)}")
            found[match.group(1)] = number(match.group(2), path)
    if set(found) != {"early", "late"}:
        raise ViewError(f"{path}: no set_timing_derate -early and -late")
    if not 0 < found["early"] <= 1 <= found["late"] < 2:
        raise ViewError(f"{path}: derates {found}")
    return found["early"], found["late"]


def sdc_clock_input(path):
    """(least, largest) delay of the clock input in ns: the SDC's 'set clock_input_least' and 'set
    clock_input_largest' lines, one of each (its source latency is their middle)."""
    found = {}
    for line in read_text(path).splitlines():
        match = re.match(r"^\s*set\s+clock_input_(least|largest)\s+(\S+)\s*$", line)
        if match:
            if match.group(1) in found:
                raise ViewError(f"{path}: a second clock_input_{match.group(1)}")
            found[match.group(1)] = number(match.group(2), path)
    if set(found) != {"least", "largest"}:
        raise ViewError(f"{path}: no clock_input_least and clock_input_largest")
    if not 0 <= found["least"] <= found["largest"] < 1:
        raise ViewError(f"{path}: clock input {found['least']} to {found['largest']} ns")
    return found["least"], found["largest"]


def macro_checks(checks, clock_input):
    """{(macro pin, rf, role, edge): ns}: the block's worst checks at the macro's pins. A synchronous input's set-up
    less the clock input's least delay and its hold plus the largest; wake_clr_n's recovery and removal for rst_n
    and pd, each plus its largest release delay less the clock input's least (recovery), plus the clock input's
    largest less its least release (removal), on the pin's releasing transition."""
    least, largest = clock_input
    found = {}
    for (port, rf, role, edge), value in checks.items():
        if port in SYNC_INPUTS:
            found[(port, rf, role, edge)] = value - least if role == "setup" else value + largest
        elif port == CLEAR:
            if rf != "rise":
                raise ViewError(f"{CLEAR}: a {role} check on its fall (the clear releases on its rise)")
            for pin, (first, last, release) in RELEASE_NS.items():
                shifted = value + last - least if role == "recovery" else value + largest - first
                found[(pin, release, role, edge)] = shifted
        else:
            raise ViewError(f"a check from {port}, no input of the macro's")
    return found


# ---- the view

def cell_pins(cell):
    """{pin name: pin group} over the cell's pins and its buses' bits; {bus name: bus group}."""
    pins, buses = {}, {}
    for group in cell.groups():
        if group.kind == "pin":
            pins[group.args] = group
        elif group.kind == "bus":
            buses[group.args] = group
            for bit in group.groups("pin"):
                pins[bit.args] = bit
    return pins, buses


def build_view(raw, derated, nominal, widths, early, late, clock_input, label, area=None):
    checks = worst_checks(derated["checks"])
    model_checks = worst_checks(nominal["checks"])
    pin_checks = macro_checks(checks, clock_input)
    least, largest = clock_input
    library = raw
    cells = library.groups("cell")
    if len(cells) != 1 or cells[0].args != "knotrow_macro":
        raise ViewError("the model holds no single cell knotrow_macro")
    cell = cells[0]
    pins, buses = cell_pins(cell)
    for name in [LOGIC_CLOCK, WAKE_CLOCK] + BLOCK_INPUTS + OUTPUTS:
        if name not in pins:
            raise ViewError(f"the model has no port {name}")

    # write_timing_model writes each arc of the clock once for each of its source ports, alike: clk_wake's copies
    # must equal clk_logic's, and go
    for name, pin in pins.items():
        logic = [write_text(item).replace(f'"{LOGIC_CLOCK}"', '"clock"') for item in pin.groups("timing")
                 if item.attr("related_pin") == LOGIC_CLOCK]
        kept = []
        for tag, item in pin.items:
            if tag == "group" and item.kind == "timing" and item.attr("related_pin") == WAKE_CLOCK:
                if write_text(item).replace(f'"{WAKE_CLOCK}"', '"clock"') not in logic:
                    raise ViewError(f"{name}: an arc from {WAKE_CLOCK} that {LOGIC_CLOCK} has not")
                continue
            kept.append((tag, item))
        pin.items = kept

    # the block's checks: the model's against the undrated measurement, then the derated worst, moved to the macro's
    # pin, in their place; every check is against clk_logic (wake_clr_n's at the wake part's flops, on clk_wake)
    seen = set()
    for name in BLOCK_INPUTS:
        clock = LOGIC_CLOCK
        for timing in pins[name].groups("timing"):
            kind = timing.attr("timing_type")
            related = timing.attr("related_pin")
            match = re.match(r"^(setup|hold)_(rising|falling)$", kind or "")
            if not match:
                raise ViewError(f"{name}: unexpected timing type {kind}")
            if related != clock:
                raise ViewError(f"{name}: check against {related}, not {clock}")
            timing.set_attr("related_pin", '"clk"')
            role = match.group(1)
            edge = "rise" if match.group(2) == "rising" else "fall"
            if name == CLEAR:
                role = "recovery" if role == "setup" else "removal"
                timing.set_attr("timing_type", f"{role}_{match.group(2)}")
            for table in timing.groups():
                rf = {"rise_constraint": "rise", "fall_constraint": "fall"}.get(table.kind)
                if rf is None:
                    raise ViewError(f"{name}: unexpected {table.kind} in a check")
                key = (name, rf, role, edge)
                if key not in checks or key not in model_checks:
                    raise ViewError(f"{name}: no measured {role} of its {rf} at clk's {edge}")
                (model,) = values_of(table)
                if abs(model - model_checks[key]) > MODEL_TOLERANCE_NS:
                    raise ViewError(f"{name} {rf} {role} at clk {edge}: the model's {model:.5f} ns against "
                                    f"{model_checks[key]:.5f} ns measured without derate")
                if name != CLEAR:
                    set_values(table, [pin_checks[key]])
                seen.add(key)
    missing = [key for key in checks if key not in seen]
    if missing:
        raise ViewError(f"measured checks with no arc in the model: {missing[:4]}")
    for name in BLOCK_INPUTS:
        roles = ("recovery", "removal") if name == CLEAR else ("setup", "hold")
        for role in roles:
            if not any(key[0] == name and key[2] == role for key in seen):
                raise ViewError(f"{name}: no {role} arc in the model")

    # rst_n and pd: wake_clr_n's pin group, each with its own figures; pd's release is its fall
    clear_pins = []
    for pin_name, (_, _, release) in RELEASE_NS.items():
        pin = copy.deepcopy(pins[CLEAR])
        pin.args = pin_name
        for timing in pin.groups("timing"):
            role, edge_word = timing.attr("timing_type").split("_")
            edge = "rise" if edge_word == "rising" else "fall"
            for table in timing.groups():
                table.kind = f"{release}_constraint"
                set_values(table, [pin_checks[(pin_name, release, role, edge)]])
        clear_pins.append(("group", pin))

    # the outputs: the arcs from clk_logic, from the clock's pin; any other (iso_n, wake_clr_n, clk_wake: the clears,
    # which the view leaves out) removed. Clock to output and the tree latency derated, then the clock input added
    for name in OUTPUTS + [LOGIC_CLOCK]:
        kept = []
        for tag, item in pins[name].items:
            if tag == "group" and item.kind == "timing":
                kind = item.attr("timing_type")
                related = item.attr("related_pin")
                if kind in ("rising_edge", "falling_edge", "combinational") and related != LOGIC_CLOCK:
                    continue
                if kind in ("rising_edge", "falling_edge") and related == LOGIC_CLOCK:
                    item.set_attr("related_pin", '"clk"')
                elif kind not in ("max_clock_tree_path", "min_clock_tree_path"):
                    raise ViewError(f"{name}: unexpected timing type {kind}")
                factor, added = (early, least) if kind == "min_clock_tree_path" else (late, largest)
                for table in item.groups():
                    if table.kind in ("cell_rise", "cell_fall"):
                        set_values(table, [value * factor + added for value in values_of(table)])
                    elif table.kind not in ("rise_transition", "fall_transition"):
                        raise ViewError(f"{name}: unexpected {table.kind} in a {kind} arc")
            kept.append((tag, item))
        pins[name].items = kept
    for name in OUTPUTS:
        if not any(timing.attr("related_pin") == "clk" for timing in pins[name].groups("timing")):
            raise ViewError(f"{name}: no arc from clk_logic")
    pins[LOGIC_CLOCK].args = "clk"

    # keep the macro's pins only, clk in clk_logic's place and rst_n, pd in wake_clr_n's; the tool's VDD and VSS
    # placeholders give way to pg_pins
    keep = set(["clk"] + SYNC_INPUTS + OUTPUTS)
    kept = []
    for tag, item in cell.items:
        if tag == "group" and item.kind == "pin" and item.args == CLEAR:
            kept.extend(clear_pins)
            continue
        if tag == "group" and item.kind == "pin" and item.args not in keep:
            continue
        if tag == "group" and item.kind == "bus" and item.args not in BUSES:
            continue
        kept.append((tag, item))
    cell.items = kept
    library.items = [(tag, item) for tag, item in library.items
                     if not (tag == "group" and item.kind == "type" and item.args not in BUSES)]
    pins, buses = cell_pins(cell)
    for name in INPUTS + OUTPUTS:
        if name not in pins:
            raise ViewError(f"the view has no pin {name}")

    # pulse widths and the period
    for clock in ("clk", f"probe_{CLEAR}"):
        if clock not in widths:
            raise ViewError(f"no pulse width check on {clock}")
    clk_widths = widths["clk"]
    if set(clk_widths) != {"high", "low"}:
        raise ViewError("clk's pulse width checks lack a polarity")
    if "low" not in widths[f"probe_{CLEAR}"]:
        raise ViewError(f"no low pulse check of {CLEAR}")
    clear_low = widths[f"probe_{CLEAR}"]["low"]
    controller_period = min_period(derated["period"], derated["registers"])
    view_period = max(controller_period, derated["period"])
    clk = pins["clk"]
    clk.items.append(("attr", f"min_pulse_width_high : {clk_widths['high']:.5f};"))
    clk.items.append(("attr", f"min_pulse_width_low : {clk_widths['low']:.5f};"))
    clk.items.append(("attr", f"min_period : {view_period:.5f};"))
    pins["rst_n"].items.append(("attr", f"min_pulse_width_low : {clear_low:.5f};"))
    pins["pd"].items.append(("attr", f"min_pulse_width_high : {clear_low:.5f};"))

    # supplies
    for name, pin in pins.items():
        pin.items.insert(0, ("attr", 'related_ground_pin : "vss";'))
        pin.items.insert(0, ("attr", 'related_power_pin : "vddc";'))
    supplies = []
    for name, kind, _ in SUPPLIES:
        group = Group("pg_pin", name)
        group.items = [("attr", f'voltage_name : "{name}";'), ("attr", f"pg_type : {kind};")]
        supplies.append(("group", group))
    first_pin = next(index for index, (tag, item) in enumerate(cell.items) if tag == "group")
    cell.items[first_pin:first_pin] = supplies
    voltage = library.attr("nom_voltage")
    if voltage is None:
        raise ViewError("the model has no nom_voltage")
    maps = [("attr", f"voltage_map({name}, {0.0 if kind == 'primary_ground' else number(voltage, 'nom_voltage')});")
            for name, kind, _ in SUPPLIES]
    first_group = next(index for index, (tag, item) in enumerate(library.items) if tag == "group")
    library.items[first_group:first_group] = maps
    library.set_attr("comment", f'"{label}"')
    # write_timing_model's area is its cells' (fill included), not the macro's: the macro's outline from its LEF
    cell.items = [(tag, item) for tag, item in cell.items if not (tag == "attr" and item.startswith("area"))]
    if area is not None:
        cell.items.insert(0, ("attr", f"area : {area:.4f};"))
    outputs = {key: max(values) + largest for key, values in derated["outputs"].items()}
    return {"checks": pin_checks, "outputs": outputs, "controller_period": controller_period,
            "view_period": view_period, "widths": {"clk": clk_widths, "rst_n": clear_low, "pd": clear_low}}


def figures_table(corner, figures):
    """The datasheet's figures at one corner (ns), worst over a group's bits and both data edges."""
    rows = []

    def check(ports, role):
        values = [value for (port, rf, r, edge), value in figures["checks"].items() if r == role and port in ports]
        return max(values)

    groups = [("start", ["start"]), ("chal_bg", ["chal_bg"]), ("chal_mode", ["chal_mode"]),
              ("chal_len", [f"chal_len[{i}]" for i in range(3)]),
              ("chal_rows", [f"chal_rows[{i}]" for i in range(20)]), ("selftest", ["selftest"])]
    for name, ports in groups:
        rows.append((f"setup {name}", check(ports, "setup")))
        rows.append((f"hold {name}", check(ports, "hold")))
    for name in ASYNC_INPUTS:
        rows.append((f"recovery {name}", check([name], "recovery")))
        rows.append((f"removal {name}", check([name], "removal")))
    outputs = figures["outputs"]
    response = [value for (port, edge, rf), value in outputs.items() if port.startswith("response[")]
    rows.append(("clock to response (rising edge)", max(response)))
    for edge, word in (("rise", "rising"), ("fall", "falling")):
        values = [value for (port, e, rf), value in outputs.items() if port == "valid" and e == edge]
        if values:
            rows.append((f"clock to valid ({word} edge)", max(values)))
    rows.append(("clock to ready (rising edge)", max(v for (p, e, rf), v in outputs.items() if p == "ready")))
    rows.append(("clk minimum high", figures["widths"]["clk"]["high"]))
    rows.append(("clk minimum low", figures["widths"]["clk"]["low"]))
    rows.append(("rst_n minimum low", figures["widths"]["rst_n"]))
    rows.append(("pd minimum high", figures["widths"]["pd"]))
    rows.append(("controller minimum period", figures["controller_period"]))
    rows.append(("controller maximum clock, MHz", 1000.0 / figures["controller_period"]))
    return [f"{corner} {name} = {value:.3f}" for name, value in rows]


HEADER = """/*
 * knotrow_macro, {corner} corner: {label}.
 * {lib}; extracted RC x {rc}; flow/knotrow_ctrl.sdc with its derate ({early} early, {late} late) and
 * uncertainty. The routed block is the controller's kit-cell part (knotrow_ctrl_std); the macro's pins reach it
 * through the hand-drawn edge (rtl/knotrow_ctrl.sv): clk through the clock input ({least} to {largest} ns, the SDC's
 * estimate) onto clk_logic and clk_wake; rst_n and pd through the wake switch onto wake_clr_n. Its array-side ports
 * and the edge's own outputs (sleep, logic_sleep, wl_keep) stay inside the macro and are not pins here.
 * Holds:
 *  - set-up and hold of start, chal_bg, chal_mode, chal_len, chal_rows and selftest against clk (the worst path end,
 *    derated, with the clock input's least delay to set-up and its largest to hold; no clock uncertainty: the chip's
 *    STA adds its own);
 *  - recovery and removal of rst_n's rise and pd's fall against clk at the wake part's synchroniser (both are
 *    asynchronous: a release that misses it moves the wake-up by one clock cycle). rst_n releases wake_clr_n
 *    {rst_first} to {rst_last} ns after it rises (its inverter); pd {pd_first} to {pd_last} ns after it falls, once vdda has
 *    risen past the wake switch's detector (cells/knotrow_wake_switch.spice; a figure its transistor benches will
 *    give): pd's recovery is the clear's at the wake part plus that {pd_last} ns;
 *  - clock to response, valid (both clock edges) and ready at the controller's output ports, against the load, with
 *    the clock input's largest delay; clk's tree latency (min and max clock tree path, with the input's delays);
 *  - clk's minimum high and low pulse and its min_period: the larger of the macro's specified 200 MHz clock and
 *    the controller's own register-to-register period ({controller_period:.3f} ns at this corner);
 *    rst_n's minimum low pulse and pd's minimum high pulse: the wake part's clear's.
 * Does not hold: pd and rst_n clear response, valid and ready asynchronously, with no clock (iso_n, then the gated
 * part's clear): they read 0 from pd's rise, through sleep and the wake-up, until the chip starts and an operation
 * ends; no arc here models that clearing. Nor the array (its sense outputs, the read and short timing, simulated at
 * 200 MHz by the transistor benches); the wake-up latency, a count of clock cycles (doc/datasheet.md); power and
 * leakage; the output path's wire beyond the controller's ports. The supplies are pg_pins; every signal pin is on
 * vddc.
 * Generated by make liberty (scripts/liberty.sh, flow/liberty.tcl, scripts/liberty_view.py); do not edit.
 */
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--sdc", required=True)
    parser.add_argument("--corner-dir", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--label", default="routed controller, OpenSTA")
    parser.add_argument("--lib-name", default="the kit's stdcell Liberty")
    parser.add_argument("--table")
    parser.add_argument("--lef", help="the macro's LEF abstract, whose SIZE gives the cell's area")
    args = parser.parse_args(argv)
    try:
        early, late = sdc_derates(args.sdc)
        clock_input = sdc_clock_input(args.sdc)
        derated = read_figures(os.path.join(args.corner_dir, "figures_sdc.txt"), "sdc")
        nominal = read_figures(os.path.join(args.corner_dir, "figures_none.txt"), "none")
        if derated["corner"] != nominal["corner"]:
            raise ViewError(f"figures of corners {derated['corner']} and {nominal['corner']}")
        widths = read_pulse_widths(os.path.join(args.corner_dir, "mpw.rpt"))
        raw = parse_liberty(os.path.join(args.corner_dir, "raw.lib"))
        rc = open(os.path.join(args.corner_dir, "figures_sdc.txt")).read().split("rc_factor ")[1].split()[0]
        area = lef_area(args.lef) if args.lef else None
        figures = build_view(raw, derated, nominal, widths, early, late, clock_input, args.label, area)
    except ViewError as error:
        print(f"liberty_view: {error}", file=sys.stderr)
        return 1
    out = [HEADER.format(corner=derated["corner"], label=args.label, lib=args.lib_name, rc=rc, early=early,
                         late=late, controller_period=figures["controller_period"], least=clock_input[0],
                         largest=clock_input[1], rst_first=RELEASE_NS["rst_n"][0], rst_last=RELEASE_NS["rst_n"][1],
                         pd_first=RELEASE_NS["pd"][0], pd_last=RELEASE_NS["pd"][1])]
    write_group(raw, 0, out)
    with open(args.out, "w", encoding="utf-8") as handle:
        handle.write("\n".join(out) + "\n")
    table = figures_table(derated["corner"], figures)
    if args.table:
        with open(args.table, "w", encoding="utf-8") as handle:
            handle.write("\n".join(table) + "\n")
    print("\n".join(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
