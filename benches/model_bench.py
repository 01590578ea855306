"""The macro's timed model against its transistors: a command bench (model_bench.py wakeup | timing).

Both modes run the model's block decks at the corner and sample ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), write the
model's parameters (params.txt) and run the model (model/knotrow_macro_model.sv around rtl/) in Icarus on the
wake-up bench's stimulus (model/wakeup_tb.sv, times and challenge from benches/knotrow_plan.py):
  ramp/   benches/model_ramp.sp (timing only): the vddv ramp, the sense delay and the output delay (the header and
          core as the macro holds them, benches/macro_block.inc);
  cell/   benches/model_cell.sp (wakeup only): a nominal cell's read current and flip level and their sensitivities
          to each device's threshold and beta; with each cell device's drawn parameters, printed in the transistor
          deck, they give every cell's strengths in this sample's draw.
timing prints the model's wake-up figures (its shorts undecided: no strengths): model_wake_ns, model_vddv_ramp_ns,
model_wake_margin_ns (vddv up to the edge that ends the wake count), model_count_short (wake-ups the count alone
would have left short of the ramp), model_sense_ns, model_out_ns, model_unpowered_ops. If vddv does not reach 95 %
within the ramp deck (38 ns after sleep falls, past the count's end at 15 ns), it prints model_count_short = 1
alone: the count is short, and no other figure can be made.
wakeup runs the transistor wake-up (benches/wakeup.sp on the netlist, transistor/) first, and takes the vddv ramp,
the sense delay (saen's first rise to the sense outputs that change in the first read), the output delay (the
output path beside the macro on its own supply) and the cell devices' drawn parameters from that same run; it
prints the transistors' figures (knotrow_measure.py wakeup) beside the model's, model_error_pct (latency, model
against transistors) and model_bits_agree_pct (the model's response bits against the transistors' final row).
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import knotrow_measure  # noqa: E402
import spice_cards  # noqa: E402
import knotrow_plan  # noqa: E402
from knotrow_plan import COLUMNS, ROWS, SETS  # noqa: E402

MODEL_SOURCES = [ROOT / "model" / "knotrow_macro.sv", ROOT / "model" / "knotrow_macro_model.sv"] + \
    [ROOT / "rtl" / f"knotrow_{name}.sv" for name in ("wake_switch", "domain_drivers", "ctrl_wake", "ctrl_gated", "ctrl_std", "ctrl")]
WAKEUP_TB = ROOT / "model" / "wakeup_tb.sv"
MODEL_FIGURE_ERRORS = ("the wake count ended before vddv was up", "while vddv is not up")
# a failed measure ('Error: measure NAME ...') is left to the figures, which need each value once
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!: measure )|error:|simulation\(s\) aborted|Timestep too small|no such command|"
                   r"Unable to open|^Undefined parameter|Too (few|many) parameters for subcircuit|IC on non-existent node|"
                   r"could not find a valid modelname|unknown subckt", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Failed(Exception):
    pass


class RampTooLong(Failed):
    """vddv did not reach 95 % within the ramp deck: longer than the wake count, whose end comes sooner."""


def subckt_names(text):
    return {line.split()[1].lower() for line in spice_cards.cards(text, Failed)
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def inlined(path, defined, seen=()):
    """path's lines with its .include lines read in (relative to the including file); a .subckt that the netlist
    defines is left out (the netlist's, drawn or schematic, stands), as is the deck's own supply .param and .end."""
    if path in seen or not path.is_file():
        raise Failed(f"cannot include {path}")
    out, skipping = [], False
    for line in path.read_text().split("\n"):
        include = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        start = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if skipping:
            skipping = not re.match(r"\s*\.ends\b", line, re.I)
        elif start and start[1].lower() in defined:
            skipping = True
        elif include:
            out += inlined((path.parent / include[1]).resolve(), defined, (*seen, path))
        elif not re.match(r"\s*(\.param\s+vdd\s*=|\.end\s*$)", line, re.I):
            out.append(line.replace("$ROOT", str(ROOT)))
    return out


def write_deck(template, netlist, header, folder, extra=()):
    """folder/run.sp: the header, the netlist, then the template (title first) with its includes read in; extra lines
    go just after its first analysis in .control, 'run' or 'dc' (the draw probe)."""
    defined = subckt_names(netlist.read_text(errors="replace"))
    lines = inlined(template.resolve(), defined)
    if extra:
        at = next((i for i, line in enumerate(lines) if re.match(r"\s*(run|dc\s.*)\s*$", line, re.I)), None)
        if at is None:
            raise Failed(f"{template.name} has no 'run' or 'dc' line")
        lines[at + 1:at + 1] = list(extra)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join([lines[0], f"* written by benches/model_bench.py from benches/{template.name}",
                                              f".include \"{header}\"", f".include \"{netlist}\"", *lines[1:], ".end", ""]))


def simulate(folder):
    """ngspice -b on one thread in folder; fails on an error or a temperature that is not the corner's."""
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as err:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=err, env=environment)
    text = (folder / "run.log").read_text(errors="replace") + (folder / "run.err").read_text(errors="replace")
    if done.returncode != 0 or (bad := ERROR.search(text)):
        raise Failed(f"ngspice failed in {folder}: {bad[0] if done.returncode == 0 else f'exit code {done.returncode}'}")
    temperatures = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    wanted = os.environ.get("SIGNOFF_TEMP")
    if not temperatures or wanted and any(abs(t - float(wanted)) > 0.01 for t in temperatures):
        raise Failed(f"ngspice ran at {sorted(temperatures)} C in {folder}, not at the corner's {wanted} C")
    return text


def measures(text, names):
    """{name: value} of ngspice's 'name = value' lines; each name must appear exactly once, with a finite number."""
    seen = {}
    for name, value in re.findall(rf"^\s*(\w+)\s*=\s*({NUMBER})(?=\s|$)", text, re.M):
        seen.setdefault(name.lower(), []).append(value)
    found = {}
    for name in names:
        hits = seen.get(name.lower(), [])
        if len(hits) != 1:
            raise Failed(f"{name}: {len(hits)} values in the log, one is needed")
        found[name] = float(hits[0])
        if not math.isfinite(found[name]):
            raise Failed(f"{name} is not a number")
    return found


# A cell's six devices, by their nets in the column: on side q the access device from bl to q (gate the row's
# wordline), the pull-down and the pull-up of q (gate qb); side qb the mirror image.
SIDES = {"q": ("bl", "qb"), "qb": ("blb", "q")}
MODELS = {"pg": "sg13_lv_nmos", "pd": "sg13_lv_nmos", "pu": "sg13_lv_pmos"}
PARAMS = ("delvto", "factuo", "w", "l")
OTHER = {"q": "qb", "qb": "q"}


def cell_devices(text):
    """{(row, 'pg_q' ... 'pu_qb'): (paths, model, nominal w, nominal l)}, paths the device's instance path under the
    array in each of the 16 columns: the array is found in the netlist drawn and flat (the schematic's xcol2/xc3/q is
    then the net xcol2_xc3_q), or as 16 columns, each drawn and flat or the schematic; each device by its nets."""
    import device_bench
    found = device_bench.subcircuits(text)
    array = found.get("knotrow_array")
    flat = array is not None and any(model in MODELS.values() for _, _, model in array[1])
    if flat:
        wanted = {m: [(instance, nodes) for instance, nodes, model in array[1] if model == m] for m in set(MODELS.values())}
        deep = False
    else:
        wanted = {}
        for model in set(MODELS.values()):
            device_bench.MODEL = model
            devices, _, deep = device_bench.flatten(found, device_bench.COLUMN)
            wanted[model] = devices
        device_bench.MODEL = "sg13_lv_nmos"
    sizes = {}
    for line in spice_cards.cards(text, Failed):
        words = line.lower().split()
        if words[0][0] == "x":
            sizes.setdefault(words[0], dict(w.split("=", 1) for w in words if "=" in w))
    table = {}
    columns = range(COLUMNS) if flat else (0,)
    for r in range(ROWS):
        for side, (line_name, other) in SIDES.items():
            for kind in ("pg", "pd", "pu"):
                model, paths, size_of = MODELS[kind], [], set()
                for c in columns:
                    prefix = f"xcol{c}_" if flat else ""
                    def node(n):
                        return f"{prefix}xc{r}.{n}" if deep else f"{prefix}xc{r}_{n}"
                    line = f"{prefix}{line_name}"
                    test = {"pg": lambda d, g, s: g == f"wl_{r}" and {d, s} == {line, node(side)},
                            "pd": lambda d, g, s: g == node(other) and {d, s} == {node(side), "vss"},
                            "pu": lambda d, g, s: g == node(other) and {d, s} == {node(side), "vddv"}}[kind]
                    hits = [path for path, (d, g, src, _) in wanted[model] if test(d, g, src)]
                    if len(hits) != 1:
                        where = "knotrow_array" if flat else device_bench.COLUMN
                        raise Failed(f"{len(hits)} {kind} devices for cell row {r} side {side} of column {c} in {where}")
                    size = sizes.get(hits[0].split(".")[-1], {})
                    try:
                        w, l = (float(size[k][:-1]) * 1e-6 if size[k].endswith("u") else float(size[k]) for k in "wl")
                    except (KeyError, ValueError):
                        raise Failed(f"no w and l on {hits[0]} in the netlist") from None
                    paths.append(hits[0])
                    size_of.add((w, l))
                if len(size_of) != 1:
                    raise Failed(f"cell row {r} {kind}_{side}: the columns' devices differ in size {sorted(size_of)}")
                if not flat:
                    paths = [f"xcol{c}.{paths[0]}" for c in range(COLUMNS)]
                w, l = size_of.pop()
                table[(r, f"{kind}_{side}")] = (tuple(paths), model, w, l)
    return table


ARRAY = "xdut.xcore.xarr"   # the array's instance path in the full-macro decks (the statistics decks: xiN.xarr)


def vector(column, paths, model, param, array=ARRAY):
    return f"@n.{array}.{paths[column]}.n{model}[{param}]"


def draw_prints(table, array=ARRAY):
    """print lines for every cell device's drawn parameters, in every column of the array."""
    vectors = [vector(c, path, model, p, array) for c in range(COLUMNS) for (path, model, _, _) in table.values()
               for p in PARAMS]
    return [f"print {' '.join(vectors[i:i + 32])}" for i in range(0, len(vectors), 32)]


def cell_figures(text, vdd=None):
    """The nominal cell at the corner from model_cell.sp's log: (read current in uA, flip level of bl in V,
    {(device, move): d ln I / d x}, {(device, move): d F / d x}), per V of threshold and per unit of ln factuo, w or l.
    A log of the deck before w and l had copies of their own (moves 'vt' and 'beta', the device's m) reads as such:
    scripts/fit_bits.py reads those runs. The supply vdd in V, $SIGNOFF_VDD if not given."""
    import make_model_decks as decks
    old = re.search(r"^\s*i\(vbl_read_pg_q_beta\)\s*=", text, re.M | re.I) is not None
    moves = ("vt", "beta") if old else decks.MOVES

    def copies(devices):
        return [("base", None, None)] + [(f"{d}_{p}", d, p) for d in devices for p in moves]

    reads = {}
    for name, *_ in copies(decks.READ_DEVICES):
        hits = re.findall(rf"^\s*i\(vbl_read_{name}\)\s*=\s*({NUMBER})", text, re.M | re.I)
        if len(hits) != 1 or not float(hits[0]) > 0:
            raise Failed(f"read copy {name}: {hits} in the cell deck's log, one positive current needed")
        reads[name] = float(hits[0])
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan")) if vdd is None else vdd
    if not math.isfinite(vdd):
        raise Failed("$SIGNOFF_VDD is not set")
    flips = {name: vdd * (1 - value) for name, value in
             measures(text, [f"flip_{name}" for name, *_ in copies(decks.FLIP_DEVICES)]).items()}
    flips = {name[5:]: value for name, value in flips.items()}
    read_slopes, flip_slopes = {}, {}
    for name, device, what in copies(decks.READ_DEVICES)[1:]:
        step = decks.STEP_V if what == "vt" else math.log(decks.STEP_M)
        read_slopes[(device, what)] = math.log(reads[name] / reads["base"]) / step
    for name, device, what in copies(decks.FLIP_DEVICES)[1:]:
        step = decks.STEP_V if what == "vt" else math.log(decks.STEP_M)
        flip_slopes[(device, what)] = (flips[name] - flips["base"]) / step
    # a weaker read device lowers the current; a weaker access device makes bl fall further before the cell
    # flips, a weaker pull-up less far: a swapped sign fails here
    strength = "beta" if old else "factuo"
    if not (read_slopes[("pg_q", "vt")] < 0 < read_slopes[("pg_q", strength)] and read_slopes[("pd_q", "vt")] < 0
            and flip_slopes[("pg_q", "vt")] < 0 < flip_slopes[("pu_q", "vt")]):
        raise Failed(f"cell sensitivities of the wrong sign: read {read_slopes}, flip {flip_slopes}")
    if not 0 < flips["base"] < vdd:
        raise Failed(f"the nominal cell flips at bl = {flips['base']:.4g} V")
    return reads["base"] * 1e6, flips["base"], read_slopes, flip_slopes


def pair_weights(text):
    """The pair deck's log (model_pair.sp): ({(device, move): weight} of the high cell, in mV of its pg_q threshold per
    mV of threshold or per unit of ln factuo, w, l; {pulls: mV} the neighbour term; the wordline lead's weight in mV
    per ps; the time in ns after the wordlines' source edge at which they were read). The time is the latest at which
    every copy's split is within PAIR_LINEAR_V of the nominal copy's and the reference copy's has left it by a
    millivolt. The neighbour term for 1 and 2 pulls is the margin's shift, in the same mV, when the line beside blb
    is pulled by that many of its column's cells, at the drawn coupling (the copies' shift over PAIR_NEIGHBOUR_SCALE);
    the line beside bl shifts it by as much the other way (checked, as is that the shifts of both lines add)."""
    import make_model_decks as decks
    copies = decks.pair_copies()
    neighbours = decks.neighbour_copies()
    splits = {}
    for name, value in re.findall(rf"^\s*split_(\w+?_\d+)\s*=\s*({NUMBER})(?=\s|$)", text, re.M):
        if name in splits:
            raise Failed(f"split_{name}: two values in the pair deck's log")
        splits[name] = float(value)
    times = range(len(decks.PAIR_TIMES_NS))
    names = [n for n, *_ in copies] + [n for n, *_ in neighbours]
    missing = [f"{n}_{j}" for n in names for j in times if f"{n}_{j}" not in splits]
    if missing:
        raise Failed(f"the pair deck's log lacks split_{missing[0]} ({len(missing)} missing)")
    usable = [j for j in times if abs(splits[f"y_pg_q_vt_{j}"] - splits[f"base_{j}"]) >= 1e-3
              and max(abs(splits[f"{n}_{j}"] - splits[f"base_{j}"]) for n in names) <= decks.PAIR_LINEAR_V]
    if not usable:
        raise Failed("no time in the pair deck at which every copy is within its linear range and the reference moved")
    j = max(usable)
    base, ref = splits[f"base_{j}"], splits[f"y_pg_q_vt_{j}"] - splits[f"base_{j}"]
    ratio = {(role, device, move): (splits[f"{name}_{j}"] - base) / ref for name, role, device, move in copies[1:]}
    unit = {"vt": 1.0, "lead": 1000 * decks.PAIR_STEP_V / decks.PAIR_LEAD_PS}
    per = 1000 * decks.PAIR_STEP_V / math.log(decks.PAIR_STEP_M)
    weights = {(device, move): ratio[("y", device, move)] * unit.get(move, per)
               for device in decks.PAIR_DEVICES for move in decks.MOVES}
    # the column is symmetric: the low cell's weights are the high cell's mirrored and negated
    for device in decks.PAIR_DEVICES:
        for move in decks.MOVES:
            own, other = ratio[("y", device, move)], ratio[("x", mirror(device, "qb"), move)]
            if abs(own + other) > 0.05 * max(abs(own), abs(other)) + 0.01:
                raise Failed(f"pair deck: the high cell's {device} {move} ({own:.4g}) is not the low cell's mirror "
                             f"({other:.4g}) negated")
    # a weaker access device on the low cell's bl side helps the high cell; on the high cell's blb side, the low one
    if not (ratio[("x", "pg_q", "vt")] > 0 and ratio[("y", "pg_qb", "vt")] < 0):
        raise Failed(f"pair deck: access-device weights of the wrong sign ({ratio[('x', 'pg_q', 'vt')]:.3g}, "
                     f"{ratio[('y', 'pg_qb', 'vt')]:.3g})")
    return weights, neighbour_term(splits, j, ref), ratio[("x", None, "lead")] * unit["lead"], decks.PAIR_TIMES_NS[j]


def neighbour_term(splits, j, ref):
    """{pulls: mV} from the neighbour copies' splits at time index j (ref: the reference copy's split there)."""
    import make_model_decks as decks
    scale = 1000 * decks.PAIR_STEP_V / decks.PAIR_NEIGHBOUR_SCALE
    quiet = splits[f"nb_00_{j}"]
    shift = {(a, b): (splits[f"nb_{a}{b}_{j}"] - quiet) / ref * scale for _, a, b in decks.neighbour_copies()}
    term = {}
    for n in decks.PAIR_NEIGHBOUR_PULLS[1:]:
        beside_bl, beside_blb = shift[(n, 0)], shift[(0, n)]
        if abs(beside_bl + beside_blb) > 0.05 * max(abs(beside_bl), abs(beside_blb)) + 0.1:
            raise Failed(f"pair deck: the line beside bl pulled by {n} shifts the margin {beside_bl:.4g} mV, the line "
                         f"beside blb {beside_blb:.4g} mV: not mirror images")
        term[n] = (beside_blb - beside_bl) / 2
    # a lower blb (the line beside it pulled) draws the low cell's qb down and spares the high cell's: toward q = 1
    if not 0 < term[1] < term[2]:
        raise Failed(f"pair deck: neighbour term {term} not positive and growing with the pulls")
    for (a, b), value in shift.items():
        alone = shift[(a, 0)] + shift[(0, b)]
        if abs(value - alone) > 0.05 * max(abs(value), abs(alone)) + 0.1:
            raise Failed(f"pair deck: neighbour copy nb_{a}{b} shifts the margin {value:.4g} mV, its two lines alone "
                         f"{alone:.4g} mV: they do not add")
    return term


def mirror(device, side):
    """A device name of side q's sensitivities ('pg_q', 'pd_qb' ...) as it stands for side: q as is, qb mirrored."""
    kind, own = device.split("_")
    return f"{kind}_{own if side == 'q' else OTHER[own]}"


def drawn_devices(text, table, array=ARRAY):
    """{(row, column): {device: {'vt': delvto in V, 'beta': ln beta, 'ln_factuo', 'ln_w', 'ln_l'}}}: each cell device's
    drawn threshold shift and ln beta (factuo, w / l against the netlist's) and the three parts of ln beta, from the
    printed vectors of the array in the log."""
    seen = {}
    for name, value in re.findall(rf"^\s*(@\S+)\s*=\s*({NUMBER})\s*$", text, re.M):
        seen.setdefault(name.lower(), []).append(float(value))

    def drawn(r, c, device):
        path, model, w0, l0 = table[(r, device)]
        got = {}
        for p in PARAMS:
            hits = seen.get(vector(c, path, model, p, array).lower(), [])
            if len(hits) != 1 or not math.isfinite(hits[0]):
                raise Failed(f"{vector(c, path, model, p, array)}: {len(hits)} values in the log")
            got[p] = hits[0]
        if min(got["factuo"], got["w"], got["l"]) <= 0:
            raise Failed(f"cell ({r}, {c}) {device}: factuo, w or l not positive")
        parts = {"ln_factuo": math.log(got["factuo"]), "ln_w": math.log(got["w"] / w0), "ln_l": math.log(got["l"] / l0)}
        return {"vt": got["delvto"], "beta": parts["ln_factuo"] + parts["ln_w"] - parts["ln_l"], **parts}

    return {(r, c): {device: drawn(r, c, device) for device in {key[1] for key in table if key[0] == r}}
            for r in range(ROWS) for c in range(COLUMNS)}


def strengths(text, table, base, flip, read_slopes, flip_slopes, array=ARRAY):
    """{(row, column): (iq, iqb, fq, fqb)}: each side's read current in uA and the bl (blb) level in V at which the cell
    flips with that side high, the nominal cell's moved by the drawn threshold shift and beta (factuo, w / l against
    the netlist's) of each device through the nominal cell's sensitivities (side qb the mirror image of side q)."""
    return {key: cell_strengths(x, base, flip, read_slopes, flip_slopes)
            for key, x in drawn_devices(text, table, array).items()}


# a sensitivity's drawn quantity: threshold shift (V), or the log of factuo, of w against the netlist's, of l
# against the netlist's; 'beta' (ln of factuo w / l) for sensitivities to beta as one
DRAWN_KEY = {"vt": "vt", "factuo": "ln_factuo", "w": "ln_w", "l": "ln_l", "beta": "beta"}


def cell_strengths(x, base, flip, read_slopes, flip_slopes):
    """(iq, iqb, fq, fqb) of one cell whose devices are drawn x ({device: {'vt': V, 'ln_factuo', 'ln_w', 'ln_l',
    'beta'}}), through sensitivities keyed (device, 'vt' | 'factuo' | 'w' | 'l' | 'beta')."""
    reads, flips = [], []
    for side in ("q", "qb"):
        reads.append(base * math.exp(sum(slope * x[mirror(d, side)][DRAWN_KEY[what]]
                                         for (d, what), slope in read_slopes.items())))
        flips.append(flip + sum(slope * x[mirror(d, side)][DRAWN_KEY[what]] for (d, what), slope in flip_slopes.items()))
    return (*reads, *flips)


def ramp_figures(text, read=None):
    """The vddv ramp, the sense delay and the output delay from a deck's log: the ramp deck's, whose first read is of
    row 0 written with wd = 0 (0 in the even columns, 1 in the odd), or the transistor wake-up's, whose first read is
    of the final row, read = its bits (bit 0 first)."""
    names = ["vdd_v", "t_sleep", "t_vddv95", "t_saen"] + [f"{kind}_{c}" for c in range(COLUMNS)
                                                         for kind in ("sa_before", "sa_after")]
    names += [f"t_{kind}_{k}" for k in range(2) for kind in ("oclk", "opin")]
    if not re.search(rf"^\s*t_vddv95\s*=\s*{NUMBER}", text, re.M):
        raise RampTooLong("vddv did not reach 95 % of the supply in the ramp deck, 38 ns after sleep fell (the "
                          "design's ramp is 6 to 11 ns; the wake count ends 15 ns after sleep falls)")
    levels = measures(text, names)
    half = levels["vdd_v"] / 2
    # every output must read the row, and those whose power-up state differed change in the read and give the sense
    # delay
    changed = []
    for c in range(COLUMNS):
        want = c % 2 if read is None else int(read[c])
        if (levels[f"sa_after_{c}"] > half) != want:
            raise Failed(f"sense output {c} reads {levels[f'sa_after_{c}']:.3g} V after the read, not {want}")
        if (levels[f"sa_before_{c}"] > half) != want:
            changed.append(c)
    if not changed:
        raise Failed("no sense output changed in the ramp deck's read: no sense delay")
    times = measures(text, [f"t_sa_{c}" for c in changed])
    delays = [times[f"t_sa_{c}"] - levels["t_saen"] for c in changed]
    out = [levels[f"t_opin_{k}"] - levels[f"t_oclk_{k}"] for k in range(2)]
    found = {"vddv_ramp_ns": (levels["t_vddv95"] - levels["t_sleep"]) * 1e9,
             "sense_ns": max(delays) * 1e9,
             "out_rise_ns": out[0] * 1e9, "out_fall_ns": out[1] * 1e9}
    for name in ("vddv_ramp_ns", "sense_ns", "out_rise_ns", "out_fall_ns"):
        if not 0 < found[name] < 100:
            raise Failed(f"{name} = {found[name]:.6g} ns: not a delay")
    return found


def write_params(path, ramp, corner, weights=None, drawn=None, noise_mv=None, neighbour=None):
    """The model's parameter file: timing; the pair's weights ({(device, move): mV}), its neighbour term ({pulls: mV})
    and every cell device's drawn quantities ({(row, column): {device: {'vt': V, 'ln_factuo', 'ln_w', 'ln_l'}}}), or
    none of them (timing alone)."""
    import make_model_decks as decks
    lines = [f"# knotrow timed model parameters, written by benches/model_bench.py from the block decks at {corner}",
             f"vddv_ramp_ps {round(ramp['vddv_ramp_ns'] * 1000)}",
             f"sense_ps {round(ramp['sense_ns'] * 1000)}",
             f"out_rise_ps {round(ramp['out_rise_ns'] * 1000)}",
             f"out_fall_ps {round(ramp['out_fall_ns'] * 1000)}",
             f"vdd_mv {round(float(os.environ['SIGNOFF_VDD']) * 1000)}"]
    if not (weights is None) == (drawn is None) == (neighbour is None):
        raise Failed("write_params: weights, the neighbour term and drawn devices go together")
    if noise_mv is not None:
        lines.append(f"noise_mv {noise_mv:.4g}")
    if weights is not None:
        lines += [f"weight {device} {move} {weights[(device, move)]:.6g}" for device in decks.PAIR_DEVICES
                  for move in decks.MOVES]
        lines += [f"neighbour {n} {neighbour[n]:.6g}" for n in decks.PAIR_NEIGHBOUR_PULLS[1:]]
        for (r, c), devices in sorted(drawn.items()):
            for device in decks.PAIR_DEVICES:
                x = devices[device]
                lines.append(f"device {r} {c} {device} {x['vt'] * 1000:.4f} {x['ln_factuo']:.6f} {x['ln_w']:.6f} "
                             f"{x['ln_l']:.6f}")
    lines.append("end")
    path.write_text("\n".join(lines) + "\n")


def wakeup_plusargs():
    """The wake-up bench's stimulus from benches/knotrow_plan.py, as wakeup_tb.sv takes it."""
    challenge = SETS["wakeup"]["challenges"][0]
    _, end = knotrow_plan.schedule("wakeup")
    ps = lambda ns: round(ns * 1000)
    return [f"+clock_ps={ps(knotrow_plan.CLOCK_NS)}", f"+first_rise_ps={ps(knotrow_plan.FIRST_RISE_NS)}",
            f"+reset_ps={ps(knotrow_plan.RESET_RELEASE_NS)}", f"+pd_fall_ps={ps(knotrow_plan.PD_FALL_NS)}",
            f"+end_ps={ps(end)}", f"+chal_bg={challenge.background}", f"+chal_mode={challenge.mode}",
            f"+chal_len={challenge.length}", f"+chal_rows={challenge.word()}"]


def run_model(folder, params, bench=WAKEUP_TB, plusargs=None):
    """Icarus on the model and its bench; returns the bench's output."""
    sources = [str(bench)] + [str(s) for s in MODEL_SOURCES]
    vvp = folder / f"{bench.stem}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise Failed(f"iverilog failed: {done.stderr.strip()[:400]}")
    extra = wakeup_plusargs() if plusargs is None else plusargs
    done = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", *extra], capture_output=True, text=True, cwd=folder)
    log = folder / f"{bench.stem}.log"
    log.write_text(done.stdout + done.stderr)
    # the model's errors of a short wake count and of operations on an unpowered array are its figures
    # (model_count_short, model_unpowered_ops); any other error fails the run
    errors = [line for line in done.stdout.splitlines() if line.startswith("ERROR")
              and not any(known in line for known in MODEL_FIGURE_ERRORS)]
    if done.returncode != 0 or "FATAL" in done.stdout or errors:
        raise Failed(f"the model failed (see {log}){': ' + errors[0] if errors else ''}")
    return done.stdout


def environment():
    try:
        return Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise Failed(f"${missing.args[0]} is not set: run this as a signoff command bench") from None


def model_figures(out):
    found = {}
    for name in ("model_wake_ns", "model_count_short", "model_x_bits", "model_wake_margin_ns", "model_unpowered_ops"):
        hits = re.findall(rf"^{name} = ({NUMBER})$", out, re.M)
        if len(hits) != 1:
            raise Failed(f"the model printed {len(hits)} values of {name}")
        found[name] = float(hits[0])
    bits = re.findall(r"^model_response = ([01x]{16})$", out, re.M)
    if len(bits) != 1:
        raise Failed(f"the model printed {len(bits)} responses")
    return found, bits[0]


def main(argv):
    if len(argv) != 1 or argv[0] not in ("wakeup", "timing", "hd"):
        print("model_bench.py wakeup|timing|hd", file=sys.stderr)
        return 2
    try:
        netlist, header, folder = environment()
        if argv[0] == "hd":
            knotrow_measure.print_figures(hd(netlist, header, folder))
            return 0
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        params = folder / "params.txt"
        if argv[0] == "timing":
            write_deck(HERE / "model_ramp.sp", netlist, header, folder / "ramp")
            try:
                ramp = ramp_figures(simulate(folder / "ramp"))
            except RampTooLong as error:
                # vddv is not up 38 ns after sleep fell, past the count's end at 15 ns: the count is short
                print(f"model_bench: {error}", file=sys.stderr)
                knotrow_measure.print_figures({"model_count_short": 1})
                return 0
            write_params(params, ramp, corner)
        else:
            # the wake-up's ramp, sense and output delays and every cell device's drawn parameters come from the
            # transistor deck itself, which runs the same span the ramp deck would (design review D1)
            table = cell_devices(netlist.read_text(errors="replace"))
            weights, neighbour, lead, pair_ns = pair_weights(run_block(HERE / "model_pair.sp", netlist, header,
                                                                       folder / "pair"))
            write_deck(HERE / "wakeup.sp", netlist, header, folder / "transistor", draw_prints(table))
            text = simulate(folder / "transistor")
            levels = knotrow_measure.Levels(knotrow_measure.read_levels(text))
            transistor = knotrow_measure.figures("wakeup", text)
            _, final, _, _ = knotrow_measure.answer(levels, SETS["wakeup"]["challenges"][0].name)
            ramp = ramp_figures(text, final)
            write_params(params, ramp, corner, weights, drawn_devices(text, table), neighbour=neighbour)
            # 64 more bits on a core of its own at the corner (benches/shorts.sp), the model on the same draw
            shorts = shorts_agreement("shorts", netlist, header, folder / "shorts", table, weights, neighbour)
        found, bits = model_figures(run_model(folder, params))
        figures = {"model_wake_ns": found["model_wake_ns"], "model_vddv_ramp_ns": ramp["vddv_ramp_ns"],
                   "model_sense_ns": ramp["sense_ns"], "model_out_ns": max(ramp["out_rise_ns"], ramp["out_fall_ns"]),
                   "model_wake_margin_ns": found["model_wake_margin_ns"],
                   "model_count_short": int(found["model_count_short"]),
                   "model_unpowered_ops": int(found["model_unpowered_ops"])}
        if argv[0] == "wakeup":
            wake_agree = round(bits_agree(bits, final) * COLUMNS / 100)
            figures = {**transistor, **figures, "model_x_bits": int(found["model_x_bits"]),
                       "model_error_pct": abs(found["model_wake_ns"] - transistor["wake_ns"]) / transistor["wake_ns"] * 100,
                       "model_wake_bits_agree_pct": bits_agree(bits, final),
                       "model_shorts_agree_pct": 100 * shorts["agree"] / shorts["total"],
                       "model_bits_compared": COLUMNS + shorts["total"],
                       "model_bits_agree_pct": 100 * (wake_agree + shorts["agree"]) / (COLUMNS + shorts["total"]),
                       "model_pair_lead_mv_per_ps": lead, "model_pair_read_ns": pair_ns,
                       "model_neighbour_1_mv": neighbour[1], "model_neighbour_2_mv": neighbour[2]}
        knotrow_measure.print_figures(figures)
    except (Failed, knotrow_measure.Garbled, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


SWEEP_TB = ROOT / "model" / "sweep_tb.sv"


def run_block(template, netlist, header, folder):
    """A block deck written into folder and run; its log."""
    write_deck(template, netlist, header, folder)
    return simulate(folder)


def shorts_agreement(bench, netlist, header, folder, table, weights, neighbour):
    """A statistics deck (benches/BENCH.sp: hd or shorts, each row pair shorted from the background, the cell devices'
    drawn parameters printed after the run) and the model on each instance's draw with the pair's weights and
    neighbour term: each short a 2-row challenge from the background (the model writes the rows as the background
    holds them), its final row against the transistors' cells. {'agree', 'total', 'words' (each instance's bits), 'log'}."""
    import statistics_measure
    from statistics_plan import PLANS
    instances, (condition,) = PLANS[bench]
    arrays = [f"xi{i}.xarr" for i in range(instances)]
    write_deck(HERE / f"{bench}.sp", netlist, header, folder / "transistor",
               [line for array in arrays for line in draw_prints(table, array)])
    text = simulate(folder / "transistor")
    log = statistics_measure.Log(text)
    statistics_measure.check_conditions(log, [condition])
    listing = folder / "challenges.txt"
    # sweep_tb's lines: BACKGROUND LENGTH ROWS MODE, mode 0 (the statistics benches write the checkerboard)
    listing.write_text("".join(f"{condition.background} {len(ch)} {sum(r << (4 * k) for k, r in enumerate(ch)):05x} 0\n"
                               for ch in condition.challenges))
    agree = total = 0
    words = []
    for i, array in enumerate(arrays):
        answers, _, _, _ = statistics_measure.run_condition(log, condition, i, "")
        words.append("".join(str(b) for challenge in condition.challenges for b in answers[challenge]))
        params = folder / f"params_i{i}.txt"
        write_params(params, {"vddv_ramp_ns": 1.0, "sense_ns": 0.5, "out_rise_ns": 0.1, "out_fall_ns": 0.1},
                     f"{os.environ.get('SIGNOFF_CORNER', '?')} (the pair's weights and this draw; the core's timing "
                     "does not enter)", weights, drawn_devices(text, table, array), neighbour=neighbour)
        out = run_model(folder, params, SWEEP_TB, [f"+challenges={listing}"])
        responses = re.findall(r"^response (\d+) ([0-9a-fx]{4})$", out, re.M)
        if len(responses) != len(condition.challenges):
            raise Failed(f"the model gave {len(responses)} responses for {len(condition.challenges)} shorts")
        for (index, value), challenge in zip(responses, condition.challenges):
            bits = format(int(value, 16), "016b") if "x" not in value else "x" * 16
            agree += sum(m == str(t) for m, t in zip(reversed(bits), answers[challenge]))
            total += COLUMNS
    return {"agree": agree, "total": total, "words": words, "log": log}


def hd(netlist, header, folder):
    """The hd bench's transistors (benches/hd.sp) and the model on the same draw (shorts_agreement), with the pair's
    weights from benches/model_pair.sp at the corner."""
    import statistics_measure
    table = cell_devices(netlist.read_text(errors="replace"))
    pair = run_block(HERE / "model_pair.sp", netlist, header, folder / "pair")
    weights, neighbour, lead, pair_ns = pair_weights(pair)
    found = shorts_agreement("hd", netlist, header, folder, table, weights, neighbour)
    figures = statistics_measure.hd_figures(found["log"])
    figures["model_agree_pct"] = 100 * found["agree"] / found["total"]
    figures["model_pair_lead_mv_per_ps"] = lead
    figures["model_neighbour_1_mv"], figures["model_neighbour_2_mv"] = neighbour[1], neighbour[2]
    # each instance's 128 bits, bit 16 k + c column c of the k-th short, for the bias over all runs (scripts/bit_bias.py)
    (folder / "response_bits.txt").write_text("".join(word + "\n" for word in found["words"]))
    return figures


def bits_agree(printed, final):
    """Share in % of the model's response bits (printed bit 15 first; x never agrees) equal to the transistors' final
    row (bit 0 first)."""
    if len(printed) != COLUMNS or len(final) != COLUMNS:
        raise Failed(f"{len(printed)} model bits and {len(final)} transistor bits, {COLUMNS} each needed")
    return 100 * sum(m == str(int(f)) for m, f in zip(reversed(printed), final)) / COLUMNS


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
