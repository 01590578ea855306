"""Command benches that alter one device of the column: they find it in $SIGNOFF_NETLIST, drawn or schematic, by its
nets, and run a deck of benches/ on it (device_bench.py wordline_skew|pair_balanced|wordline_order|pair_noise).

The decks name the device as the schematic does, MARK below (row 3's bl-side access device). An extracted column is
flat and its devices are renumbered, so the device is found by its nets: the one sg13_lv_nmos of the column whose gate
is wl_3 and whose drain or source is bl. The deck is written into $SIGNOFF_DIR with that device's path in place of
MARK, inner nodes as the netlist names them (xcol.xc3.q, or xcol.xc3_q once extracted), $SIGNOFF_HEADER and the
netlist included; ngspice runs it on one thread and the deck's own post makes the figures.

wordline_order runs benches/wordline_skew.sp twice at the corner: on the netlist's column (drawn) and on the column's
schematic (cells/), which carries its estimated bitline wire, and prints both sensitivities and their ratio.

pair_noise (typical process only) runs, at each of three conditions (CONDITIONS), benches/pair_noise.sp (the balance
search and the decision transients) and then benches/pair_noise_op.sp (the pair's metastable point at that balance and
its .noise) on a copy of the netlist whose column has two 0 V gate-series probes: one on row 3's bl-side access device
(MARK) and one on row 3's q-side pull-down (MARK_PD), the input sources of the noise and gain analyses. It needs the
extracted (flat) column, where each of the two devices has its own line. benches/pair_noise_measure.py makes the
figures.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from knotrow_measure import Garbled  # noqa: E402
import pair_noise_measure  # noqa: E402
import skew_measure  # noqa: E402
import spice_cards  # noqa: E402

COLUMN, INSTANCE, MODEL = "knotrow_column", "xcol", "sg13_lv_nmos"
GATE, END = "wl_3", "bl"
MARK = f"n.{INSTANCE}.xc3.xpg_q.n{MODEL}"
# row 3's q-side pull-down: drain on q, gate on qb, source on vss (pair_noise's input-referral device)
MARK_PD = f"n.{INSTANCE}.xc3.xpd_q.n{MODEL}"
PROBES = {"pg": (GATE, "probe_pg"), "pd": ("xc3.qb", "probe_pd")}   # gate net, the probe's new gate net
# pair_noise's conditions: (name, supply V, temperature C), those of the ber bench's golden and two extremes
CONDITIONS = [("golden", 1.2, 27.0), ("cold_low", 1.08, -20.0), ("hot_high", 1.32, 85.0)]
# the column's schematic and its leaf cells, for wordline_order
SCHEMATIC = [HERE.parent / "cells" / f"{name}.spice"
             for name in (COLUMN, "knotrow_bitcell", "knotrow_precharge", "knotrow_writedrv", "knotrow_sense")]
WIRE = {"bl": "CW_BL", "blb": "CW_BLB"}   # 16 cells x 2.4 um of Metal2 and the periphery's run (cells/knotrow_column.spice)
WIRE_F = "9f"
DECKS = {"wordline_skew": ("wordline_skew.sp", ["skew_measure.py", "wordline_skew"]),
         "pair_balanced": ("pair_balanced.sp", ["pair_measure.py"])}
BALANCE = re.compile(r"^\s*pair_balance_mv\s*=\s*(\S+)", re.M)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|no such command|"
                   r"Unable to open|^Undefined parameter|Too (few|many) parameters for subcircuit|IC on non-existent node|"
                   r"could not find a valid modelname|unknown subckt", re.M)


class Failed(Exception):
    pass


def cards(text):
    """Whole lines, continuations joined, comments dropped (spice_cards.py)."""
    return spice_cards.cards(text, Failed)


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt, names in lower case: X lines, and the two nodes of
    R, C and L lines (model ""). A subcircuit defined again keeps its first definition, as in ngspice."""
    found, inside, elements = {}, None, []
    for line in cards(text):
        words = [word for word in line.lower().split() if word != "params:"]
        if words[0] == ".subckt":
            if inside is not None or len(words) < 2:
                raise Failed(f"unreadable or nested .subckt: '{line[:60]}'")
            inside, elements = words[1], []
            found.setdefault(inside, ([word for word in words[2:] if "=" not in word], elements))
        elif words[0] == ".ends":
            if inside is None:
                raise Failed(".ends outside a .subckt")
            inside = None
        elif inside is not None and words[0][0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise Failed(f"unreadable instance in {inside}: '{line[:60]}'")
            elements.append((words[0], plain[:-1], plain[-1]))
        elif inside is not None and words[0][0] in "rcl":
            if len(words) < 4:
                raise Failed(f"unreadable element in {inside}: '{line[:60]}'")
            elements.append((words[0], words[1:3], ""))
    if inside is not None:
        raise Failed(f".subckt {inside} has no .ends")
    return found


def flatten(found, top):
    """([(path, nodes)] of every MODEL device under top, (nets), hierarchical): nodes and nets in top's terms, an
    inner net of instance path xa.xb as 'xa.xb.net', the path as ngspice names it ('xc3.xpg_q')."""
    if top not in found:
        raise Failed(f"the netlist has no .subckt {top}")
    devices, nets, deep = [], set(found[top][0]), False

    def walk(name, outer, path):
        nonlocal deep
        ports, elements = found[name]
        def net(node):
            return outer.get(node, node if node in ("0", "gnd") else ".".join(path + [node]))
        for instance, nodes, model in elements:
            mapped = [net(node) for node in nodes]
            nets.update(mapped)
            if model == MODEL:
                if len(nodes) != 4:
                    raise Failed(f"{'.'.join(path + [instance])}: {len(nodes)} nodes on a {MODEL}")
                devices.append((".".join(path + [instance]), mapped))
            elif model in found:
                if len(nodes) != len(found[model][0]):
                    raise Failed(f"{'.'.join(path + [instance])}: {len(nodes)} nodes for {model}'s {len(found[model][0])} ports")
                deep = True
                walk(model, dict(zip(found[model][0], mapped)), path + [instance])

    walk(top, {port: port for port in found[top][0]}, [])
    return devices, nets, deep


def one_device(devices, gate, end, other=None):
    """The path of the one MODEL device with gate `gate` and an end on `end` (and its other end on `other`)."""
    hits = [path for path, (drain, g, source, _) in devices if g == gate and end in (drain, source)
            and (other is None or {drain, source} == {end, other})]
    if len(hits) != 1:
        raise Failed(f"{len(hits)} {MODEL} devices of {COLUMN} have gate {gate} and an end on {end}"
                     + (f": {', '.join(hits[:4])}" if hits else "") + "; exactly one is needed")
    return hits[0]


def access_device(text):
    """(ngspice path of the one MODEL with gate GATE and drain or source END, column nets, hierarchical)."""
    devices, nets, deep = flatten(subcircuits(text), COLUMN)
    return f"n.{INSTANCE}.{one_device(devices, GATE, END)}.n{MODEL}", nets, deep


def pull_down(text):
    """ngspice path of row 3's q-side pull-down (gate qb, ends q and vss), named as the netlist names it."""
    devices, nets, deep = flatten(subcircuits(text), COLUMN)
    flat = (lambda net: net) if deep else (lambda net: net.replace(".", "_"))
    return f"n.{INSTANCE}.{one_device(devices, flat('xc3.qb'), flat('xc3.q'), 'vss')}.n{MODEL}"


def probed_netlist(netlist, path):
    """netlist with a 0 V gate-series source on each of the two PROBES devices inside the column (vprobe_pg, vprobe_pd;
    the noise input sources v.xcol.vprobe_pg and v.xcol.vprobe_pd). A 0 V source moves no operating point, and makes no
    noise. Needs the flat (extracted) column: a hierarchical one shares its bitcell among all rows. Written to path."""
    text = Path(netlist).read_text(errors="replace")
    _, _, deep = flatten(subcircuits(text), COLUMN)
    if deep:
        raise Failed("pair_noise needs the extracted (flat) column: a hierarchical column shares one bitcell "
                     "among its rows, so a probe on row 3's device alone cannot be placed")
    devices = {"pg": access_device(text)[0], "pd": pull_down(text)}
    column = re.search(rf"(?ims)^\.subckt\s+{COLUMN}\b.*?^\.ends\b", text)
    lines = column[0].split("\n")
    for key, device in devices.items():
        gate, probe = PROBES[key]
        gate = gate.replace(".", "_")
        instance = device.split(".")[2]   # n.xcol.X123.nsg13_lv_nmos: the column's own instance
        found = [k for k, line in enumerate(lines) if line.split() and line.split()[0].lower() == instance]
        if len(found) != 1:
            raise Failed(f"cannot put a probe on {instance}: {len(found)} lines name it")
        first = last = found[0]
        while last + 1 < len(lines) and lines[last + 1].lstrip().startswith("+"):
            last += 1   # the device's continuation lines, joined
        words = " ".join([lines[first]] + [line.lstrip()[1:] for line in lines[first + 1:last + 1]]).split()
        if len(words) < 6 or words[2].lower() != gate:
            raise Failed(f"cannot put a probe on {instance}: its line has not gate {gate} as its second node")
        words[2] = probe
        lines[first:last + 1] = [" ".join(words), f"Vprobe_{key} {gate} {probe} 0 ac 0"]
    probed = text[:column.start()] + "\n".join(lines) + text[column.end():]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {COLUMN} with 0 V gate-series probes on {devices['pg']} and {devices['pd']} "
                    f"(benches/device_bench.py)\n{probed}")
    return path, devices


def body(template, seen=()):
    """The deck's lines after its title, includes of the project's benches read in; the cells come from the netlist and
    the supply's .param from the header, so their lines are left out."""
    lines = []
    for line in template.read_text().split("\n")[0 if seen else 1:]:
        include = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if include:
            path = (template.parent / include[1]).resolve()
            if path.parent.name != "cells":
                if path in seen or not path.is_file():
                    raise Failed(f"{template.name}: cannot include {include[1]}")
                lines += body(path, (*seen, template))
        elif not re.match(r"\s*(\.param\s+vdd\s*=|\.end\s*$)", line, re.I):
            lines.append(line)
    return lines


def nodes(text, nets, deep):
    """Inner nodes of the column as the netlist names them: xcol.xc3.q stays where the column is hierarchical and
    becomes xcol.xc3_q where it is flat (signoff's rule for extracted cells); each must be a net of the column."""
    if not deep:
        text = re.sub(rf"(?i)(?<![\w.])({INSTANCE}\.)((?:x[\w\[\]]*\.)+)", lambda m: m[1] + m[2].replace(".", "_"), text)
    for node in re.findall(rf"(?i)\bv\(\s*{INSTANCE}\.([\w.\[\]]+)\s*\)", text):
        if node.lower() not in nets:
            raise Failed(f"the column has no net {node} (probed as v({INSTANCE}.{node}))")
    return text


def write_deck(template, netlist, header, folder, tokens=None, name="run", devices=None):
    """Write folder/NAME.sp from the template on the column in netlist; returns the altered device's path. tokens:
    {WORD: text} put in place of each whole WORD of the deck's lines (pair_noise's condition and balance point);
    devices: {"pg": path, "pd": path} where the netlist's gates were moved onto probes (probed_netlist)."""
    text = Path(netlist).read_text(errors="replace")
    lines = body(template)
    if devices:
        _, nets, deep = flatten(subcircuits(text), COLUMN)
        device, marks = devices["pg"], {MARK: devices["pg"], MARK_PD: devices["pd"]}
    else:
        device, nets, deep = access_device(text)
        marks = {MARK: device}
        if any(MARK_PD in line.lower() for line in lines):
            marks[MARK_PD] = pull_down(text)
    if not any(MARK in line.lower() for line in lines if not line.lstrip().startswith("*")):
        raise Failed(f"{template.name} never names {MARK}")

    def put(line):
        for mark, path in marks.items():
            line = re.sub(re.escape(mark), path, line, flags=re.I)
        for word, value in (tokens or {}).items():
            line = re.sub(rf"\b{word}\b", value, line)
        return line

    deck = nodes("\n".join(line if line.lstrip().startswith("*") else put(line) for line in lines), nets, deep)
    left = sorted(set(re.findall(r"\bPAIR_[A-Z0-9_]+\b", "\n".join(l for l in deck.split("\n") if not l.startswith("*")))))
    if left:
        raise Failed(f"{template.name}: no value for {', '.join(left)}")
    folder.mkdir(parents=True, exist_ok=True)
    title = template.read_text().split("\n")[0]
    (folder / f"{name}.sp").write_text(f"{title}\n* written by benches/device_bench.py from benches/{template.name}; the "
                                       f"altered device is {device}\n.include \"{header}\"\n.include \"{netlist}\"\n{deck}\n.end\n")
    return device


def simulate(folder, name="run", temperature=None):
    """ngspice -b NAME.sp on one thread in folder, its output in NAME.log; fails on an error or a temperature not the
    corner's (or not `temperature`, where the deck sets its own)."""
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as err:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=err, env=environment)
    text = (folder / f"{name}.log").read_text(errors="replace") + (folder / f"{name}.err").read_text(errors="replace")
    if done.returncode != 0 or (bad := ERROR.search(text)):
        what = bad[0] if done.returncode == 0 else f"exit code {done.returncode}"
        raise Failed(f"ngspice failed in {folder}: {what}")
    temperatures = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    wanted = os.environ.get("SIGNOFF_TEMP") if temperature is None else str(temperature)
    if not temperatures or wanted and any(abs(t - float(wanted)) > 0.01 for t in temperatures):
        raise Failed(f"ngspice ran at {sorted(temperatures)} C, not at the corner's {wanted} C")


def inlined(paths):
    """The files' text with the .include lines that reach other files read in, each file once."""
    done, parts = set(), []

    def read(path):
        path = path.resolve()
        if path in done:
            return
        done.add(path)
        for line in path.read_text().split("\n"):
            include = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
            if include:
                read(path.parent / include[1])
            else:
                parts.append(line)

    for path in paths:
        read(Path(path))
    return "\n".join(parts)


def schematic_netlist(netlist, path):
    """netlist with the column's schematic (cells/) in place of its own column and leaf cells; the column gets its
    estimated bitline wire where the schematic no longer has it. Written to path."""
    text = Path(netlist).read_text(errors="replace")
    own = inlined(SCHEMATIC)
    replaced = set(subcircuits(own))
    kept = re.sub(r"(?ims)^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*\n?",
                  lambda m: "" if m[1].lower() in replaced else m[0], text)
    if re.search(r"(?im)^\.subckt\s+" + COLUMN + r"\b", kept):
        raise Failed(f"{COLUMN} still in the netlist")
    column = re.search(rf"(?ims)^\.subckt\s+{COLUMN}\b.*?^\.ends\b", own)
    loads = set()
    for line in cards(column[0]):
        words = line.lower().split()
        if words[0][0] == "c" and len(words) >= 3:
            loads.update(net for net in words[1:3] if net in WIRE)
    extra = "".join(f"{WIRE[net]} {net} vss {WIRE_F}\n" for net in WIRE if net not in loads)
    wired = own[:column.start()] + re.sub(r"(?im)^\.ends", lambda m: extra + m[0], column[0], count=1) + own[column.end():]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {COLUMN} from its schematic, bitline wire {WIRE_F} each\n{kept}\n{wired}\n")
    return path


def environment():
    try:
        return Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise Failed(f"${missing.args[0]} is not set: run this as a signoff command bench") from None


def run_deck(name):
    netlist, header, folder = environment()
    template, post = DECKS[name]
    where = folder / name
    device = write_deck(HERE / template, netlist, header, where)
    print(f"device_bench: {name} alters {device}", file=sys.stderr)
    simulate(where)
    done = subprocess.run([sys.executable, str(HERE / post[0]), *post[1:], str(where)], capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise Failed(f"{post[0]} failed on {where}")
    sys.stdout.write(done.stdout)


def wordline_order():
    netlist, header, folder = environment()
    found = {}
    for kind, used in (("drawn", netlist), ("schematic", schematic_netlist(netlist, folder / "schematic" / "cells.spice"))):
        where = folder / kind
        device = write_deck(HERE / "wordline_skew.sp", used, header, where)
        print(f"device_bench: wordline_order ({kind}) alters {device}", file=sys.stderr)
        simulate(where)
        try:
            found[kind] = skew_measure.figures("wordline_skew", where)["sensitivity_mv_per_ps"]
        except Garbled as error:
            raise Failed(f"{kind}: {error}") from None
    if found["schematic"] == 0:
        raise Failed("the schematic's sensitivity is 0")
    print(f"sensitivity_drawn_mv_per_ps = {found['drawn']:.6g}")
    print(f"sensitivity_schematic_mv_per_ps = {found['schematic']:.6g}")
    print(f"drawn_over_schematic_pct = {100 * found['drawn'] / found['schematic']:.6g}")


def pair_noise():
    """The pair's noise at its balance point at each of CONDITIONS (typical process): the search and decision transients,
    then the metastable point and its .noise; benches/pair_noise_measure.py prints the figures."""
    netlist, header, folder = environment()
    if os.environ.get("SIGNOFF_PROCESS", "tt") != "tt":
        raise Failed(f"pair_noise runs at typical process, not {os.environ['SIGNOFF_PROCESS']}: use --corner tt")
    probed, devices = probed_netlist(netlist, folder / "pair_noise" / "probed.spice")
    print(f"device_bench: pair_noise alters {devices['pg']}, refers its noise to {devices['pd']}", file=sys.stderr)
    for name, supply, temperature in CONDITIONS:
        where = folder / "pair_noise" / name
        tokens = {"PAIR_VDD": f"{supply:g}", "PAIR_TEMP": f"{temperature:g}"}
        write_deck(HERE / "pair_noise.sp", probed, header, where, tokens, "decision", devices)
        simulate(where, "decision", temperature)
        found = BALANCE.findall((where / "decision.log").read_text(errors="replace"))
        if len(found) != 2:   # d0, then d0 with XPD_Q 1 mV up
            raise Failed(f"{where}/decision.log: {len(found)} balance points, not 2")
        # the balance point to full precision: the deck prints it in mV with 6 digits (10 nV at 4 mV, the
        # search's own stop); the operating point and its noise do not depend on it at that scale
        tokens["PAIR_D0"] = f"{float(found[0]) * 1e-3:.9g}"
        try:
            tokens["PAIR_GUESS"] = f"{pair_noise_measure.guess(where):.6g}"
        except Garbled as error:
            raise Failed(f"{where}: {error}") from None
        write_deck(HERE / "pair_noise_op.sp", probed, header, where, tokens, "metastable", devices)
        simulate(where, "metastable", temperature)
    done = subprocess.run([sys.executable, str(HERE / "pair_noise_measure.py"), "figures", str(folder / "pair_noise")],
                          capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise Failed(f"pair_noise_measure.py failed on {folder / 'pair_noise'}")
    sys.stdout.write(done.stdout)


def main(argv):
    if len(argv) != 1 or argv[0] not in (*DECKS, "wordline_order", "pair_noise"):
        print(f"device_bench.py {'|'.join(DECKS)}|wordline_order|pair_noise", file=sys.stderr)
        return 2
    try:
        if argv[0] in DECKS:
            run_deck(argv[0])
        elif argv[0] == "pair_noise":
            pair_noise()
        else:
            wordline_order()
    except (Failed, OSError) as error:
        print(f"device_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
