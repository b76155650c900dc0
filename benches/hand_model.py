#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# hand_model.py   OTA gain and UGF by hand against the loop
# ----------------------------------------------------------------------------

"""Predicts the OTA's DC gain at OUT and its unity-gain frequency from a
schematic operating point at tt_27c and the netlist's passives, and compares
both with the loop figures as linear values.

Stage 1's gain is gm9 over the conductance at X1 (gds of M9, M1, M2 and M11
and 1/R1) less gm of M11. Stage 2 turns X1 - X2 into OUT through the mirror
M4S and M1S, and its gain is gm9S over the conductance at OUT (gds of M9S,
M1S and the M11S rows) less what the bulk-driven pair returns: gmbs of M12S,
whose bulk is on OUT, times the mirror's gain from Y2 to OUT. The gain at OUT
is the product of the stage gains, and the UGF is gm9 over 2 pi Cc.

The loop figures come from a file of 'name = value' lines holding gain_db
and ugf_mhz, or with --bench from the loop bench itself (benches/loop.sp,
Tian's probe) at tt_27c.

usage: hand_model.py OUT (--loop FILE | --bench) [--op FILE] [--netlist FILE]
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "opcheck"))

import opcheck  # noqa: E402
from resistor_hand import HandError, strip_ohms  # noqa: E402

DECK = HERE / "hand_model.sp"
NETLIST = ROOT / "views/ota.spice"
OP_DUMP = "hand_model.op"

# ----------------------------------------------------------------------------
# Bounds and constants
# ----------------------------------------------------------------------------

BOUND = 0.30
CORNER = {"process": "tt", "temp": 27, "vdd": 0.6}
TOP_NETS = ["vdd", "0", "inp", "out", "out", "en", "iref", "vbn", "vnr", "vl"]
CORE = "xdut.xcore"

MIM_AREA_CAP = 2e-15
MIM_DW = 0.15
RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po_0p35"
RESISTOR_WIDTH = 0.35
CAP_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Instance, subcircuit and the nets of its A side in ota_core
PASSIVES = {"r1": ("xr1", "ota_r1", ("x1", "vx")), "rc": ("xrc", "ota_rc", ("x1", "c1")),
            "cc": ("xcc", "ota_cc", ("c1", "out"))}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DUMP_LINE = re.compile(rf"^(\S+) ([a-z]+) = ({NUMBER})$")
LOOP_LINE = re.compile(rf"^([a-z][a-z0-9_]*)\s*=\s*({NUMBER})$")
LOOP_FIGURES = ("gain_db", "ugf_mhz")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def read_netlist(text):
    try:
        return opcheck.read_cells(text)
    except opcheck.CheckError as error:
        raise HandError(str(error)) from None


def instance(cells, name, cell):
    """Nets of one instance of ota_core, checked against its subcircuit."""
    if "ota_core" not in cells:
        raise HandError("the netlist has no cell ota_core")
    for words in cells["ota_core"][1]:
        if words[0] == name:
            nets, found, _ = opcheck.split_instance(words)
            if found != cell or found not in cells:
                raise HandError(f"{name.upper()} is an instance of {found}, not {cell}")
            return nets
    raise HandError(f"ota_core has no instance {name.upper()}")


def side_a(cells, name, cell, ends):
    """Elements of a pair instance's A side as (model, sizes, inner nets),
    after checking that the side joins the two nets of ota_core in ends."""
    nets = instance(cells, name, cell)
    ports, elements = cells[cell]
    if len(ports) != len(nets):
        raise HandError(f"{name.upper()}: {len(nets)} nets for the {len(ports)} ports of {cell}")
    local = dict(zip(ports, nets))
    first, last = ports[0], ports[1]
    if (local[first], local[last]) != ends:
        raise HandError(f"{name.upper()} joins {local[first]} and {local[last]}, not {ends[0]} and {ends[1]}")
    found = []
    for words in elements:
        inner, model, sizes = opcheck.split_instance(words)
        found.append((model, sizes, inner))
    return first, last, found


def series_ohms(cells, name):
    """A side of a resistor pair: the chain of strips from its first port
    to its second, each by the model at tt."""
    instance_name, cell, ends = PASSIVES[name]
    first, last, elements = side_a(cells, instance_name, cell, ends)
    strips = [e for e in elements if e[0].startswith("sky130_fd_pr__res") and e[2][0] != e[2][1]]
    for model, sizes, _ in strips:
        if model != RESISTOR_MODEL:
            raise HandError(f"{name.upper()}: strip of {model}, the hand model knows {RESISTOR_MODEL} only")
        if "l" not in sizes:
            raise HandError(f"{name.upper()}: a strip without a length")
    ohms = 0.0
    net = first
    used = set()
    while net != last:
        step = [i for i, (_, _, inner) in enumerate(strips) if i not in used and net in inner[:2]]
        if len(step) != 1:
            raise HandError(f"{name.upper()}: {len(step)} strips go on from {net}")
        model, sizes, inner = strips[step[0]]
        used.add(step[0])
        ohms += strip_ohms(RESISTOR_WIDTH, sizes["l"])
        net = inner[1] if inner[0] == net else inner[0]
    return ohms


def parallel_farads(cells, name):
    """A side of a MiM pair: every unit between its two ports."""
    instance_name, cell, ends = PASSIVES[name]
    first, last, elements = side_a(cells, instance_name, cell, ends)
    units = [e for e in elements if e[0] == CAP_MODEL and set(e[2][:2]) == {first, last}]
    if not units:
        raise HandError(f"{name.upper()}: no {CAP_MODEL} units between {first} and {last}")
    farads = 0.0
    for _, sizes, _ in units:
        if "w" not in sizes or "l" not in sizes:
            raise HandError(f"{name.upper()}: a unit without its width and length")
        farads += MIM_AREA_CAP * (sizes["w"] + MIM_DW) * (sizes["l"] + MIM_DW)
    return farads


def passives(text):
    cells = read_netlist(text)
    values = {name: series_ohms(cells, name) for name in ("r1", "rc")}
    values["cc"] = parallel_farads(cells, "cc")
    return values


# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------

def groups_of(text):
    """The devices of each term of the model, by instance name, checked
    against the nets they sit on. Stage 1 is read on its A sides (X1), stage
    2 at OUT and at Y2, where M4S is side B of XM1S."""
    cells = read_netlist(text)
    try:
        devices = opcheck.flatten(cells, "ota", TOP_NETS, "xdut")
        fingers, rows, on = opcheck.fingers, opcheck.rows, opcheck.on
        x1, x2, out, y2 = f"{CORE}.x1", f"{CORE}.x2", "out", f"{CORE}.y2"
        return {
            "stage1_input": on(on(fingers(devices, "xm9", "a"), "d", x1, "M9"), "g", "inp", "M9"),
            "stage1_output": [d for name in ("xm9", "xm1", "xm2", "xm11")
                              for d in on(fingers(devices, name, "a"), "d", x1, name[1:].upper())],
            "stage1_negative": on(on(fingers(devices, "xm11", "a"), "d", x1, "M11"), "g", x2, "M11"),
            "stage2_input": on(on(fingers(devices, "xm9s", "a"), "d", out, "M9S"), "g", x1, "M9S"),
            "stage2_output": on(fingers(devices, "xm9s", "a"), "d", out, "M9S")
                             + on(on(fingers(devices, "xm1s", "a"), "d", out, "M1S"), "g", y2, "M1S")
                             + on(on(rows(devices, "xm11s"), "d", out, "M11S"), "g", x1, "M11S"),
            "stage2_negative": on(on(rows(devices, "xm12s"), "d", y2, "M12S"), "b", out, "M12S"),
            "mirror_output": on(on(on(fingers(devices, "xm1s", "a"), "d", out, "M1S"), "g", y2, "M1S"),
                                "b", y2, "M1S"),
            "mirror_diode": on(on(on(fingers(devices, "xm1s", "b"), "d", y2, "M4S"), "g", y2, "M4S"),
                               "b", y2, "M4S"),
            "mirror_load": on(on(fingers(devices, "xm9s", "b"), "d", y2, "M10S"), "g", x2, "M10S")
                           + on(on(rows(devices, "xm12s"), "d", y2, "M12S"), "g", x2, "M12S"),
            "mirror_bulk": on(on(rows(devices, "xm11s"), "d", out, "M11S"), "b", y2, "M11S"),
        }
    except opcheck.CheckError as error:
        raise HandError(str(error)) from None


# The mirror's bulk is tied to Y2 with its gates, so gmbs adds to gm in both
# M4S and M1S.
FIGURES = {"stage1_input": ("gm",), "stage1_output": ("gds",), "stage1_negative": ("gm",),
           "stage2_input": ("gm",), "stage2_output": ("gds",), "stage2_negative": ("gmbs",),
           "mirror_output": ("gm", "gmbs"), "mirror_diode": ("gm", "gmbs", "gds"), "mirror_load": ("gds",),
           "mirror_bulk": ("gmbs",)}


def probes(groups):
    """(path, model, figure) of every device figure the model uses, once."""
    found = {}
    for group, devices in groups.items():
        for device in devices:
            for figure in FIGURES[group]:
                found[(device["path"], figure)] = device["model"]
    return [(path, model, figure) for (path, figure), model in found.items()]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck(template, pdk_root, netlist, body_lines=()):
    lines = template.read_text().splitlines()
    body = []
    for line in lines[1:]:
        body += list(body_lines) if line.strip() == "@probes@" else [line]
    head = [lines[0],
            f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {CORNER['process']}",
            f".temp {CORNER['temp']}",
            f".param vdd={CORNER['vdd']}",
            f".include {netlist}"]
    return "\n".join(head + body) + "\n"


def ngspice(folder, text, name):
    """One batch run in its own folder on one thread; the log is checked,
    because ngspice can exit 0 after a failed analysis."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / name).write_text(text)
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{pathlib.Path(name).stem}.log").write_text(log)
    if run.returncode != 0:
        raise HandError(f"{name}: ngspice exited with {run.returncode}")
    match = opcheck.LOG_ERROR.search(log)
    if match:
        raise HandError(f"{name}: ngspice reported '{log[match.start():].splitlines()[0].strip()}'")
    return log


def run_op(folder, pdk_root, netlist):
    """The operating-point run; returns the path of its dump."""
    lines = []
    for number, (path, model, figure) in enumerate(probes(groups_of(netlist.read_text()))):
        lines.append(f"let p{number} = @m.{path}.m{model}[{figure}]")
        lines.append(f'echo "{path} {figure} = $&p{number}" >> {OP_DUMP}')
    dump = folder / OP_DUMP
    dump.unlink(missing_ok=True)
    ngspice(folder, deck(DECK, pdk_root, netlist.resolve(), lines), "hand_model.sp")
    return dump


def run_bench(folder, pdk_root, netlist):
    """The loop bench (benches/loop.sp, Tian's probe) at tt_27c; writes its
    0.3 V figures as a loop file."""
    sys.path.insert(0, str(HERE / "loopcheck"))
    import loopcheck  # noqa: E402
    try:
        figures = loopcheck.run(folder, pdk_root, "tian", netlist.resolve())
    except loopcheck.CheckError as error:
        raise HandError(str(error)) from None
    path = folder / "loop_bench.txt"
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return path


# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

def read_dump(path, wanted):
    """{(path, figure): value} of every wanted figure, once each."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise HandError(f"operating point: {error}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = DUMP_LINE.match(line.strip())
        if not match:
            raise HandError(f"{path}, line {number}: garbled line '{line.strip()}'")
        device, figure, value = match.groups()
        key = (device, figure)
        if key in found:
            raise HandError(f"{path}, line {number}: {figure} of {device} given twice")
        found[key] = float(value)
        if not math.isfinite(found[key]):
            raise HandError(f"{path}, line {number}: {figure} of {device} is {value}")
    missing = [f"{figure} of {device}" for device, _, figure in wanted if (device, figure) not in found]
    if missing:
        shown = ", ".join(missing[:3]) + (f" and {len(missing) - 3} more" if len(missing) > 3 else "")
        raise HandError(f"{path}: {shown} missing")
    return found


def read_named(path, pattern, names, label):
    """Figures from a file of 'name = value' lines, each line matching
    pattern and every one of names present."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise HandError(f"{label}: {error}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith(("#", "*")):
            continue
        match = pattern.match(line.strip())
        if not match:
            raise HandError(f"{path}, line {number}: garbled line '{line.strip()}'")
        name, value = match.groups()
        if name in found:
            raise HandError(f"{path}, line {number}: {name} given twice")
        found[name] = float(value)
    for name in names:
        if name not in found:
            raise HandError(f"{path}: no {name}")
    return found


def read_loop(path):
    """gain_db and ugf_mhz from a file of 'name = value' lines."""
    found = read_named(path, LOOP_LINE, LOOP_FIGURES, "loop figures")
    for name in LOOP_FIGURES:
        if not math.isfinite(found[name]):
            raise HandError(f"{path}: {name} is {found[name]}")
    if not found["ugf_mhz"] > 0:
        raise HandError(f"{path}: ugf_mhz is {found['ugf_mhz']}")
    return found


# ----------------------------------------------------------------------------
# Model and comparison
# ----------------------------------------------------------------------------

def predict(groups, op, values):
    """Stage gains, the gain at OUT and the UGF from the device figures."""

    def total(group):
        return sum(op[(d["path"], figure)] for d in groups[group] for figure in FIGURES[group])

    # Mirror gain from Y2 to OUT
    # Y2 returns to OUT through M1S and through the bulks of the M11S rows.
    # The junctions and the pull-downs, which are off, are left out of the
    # conductance at Y2 and at OUT.
    y2 = total("mirror_diode") + total("mirror_load")
    if not y2 > 0:
        raise HandError(f"conductance at Y2 is {y2:.4g} S")
    mirror = (total("mirror_output") + total("mirror_bulk")) / y2

    # Stage gains
    model = {"r1": values["r1"], "rc": values["rc"], "cc": values["cc"],
             "y2_conductance": y2, "mirror_gain": mirror}
    returned = {"stage1": 1.0, "stage2": mirror}
    shunt = {"stage1": 1 / values["r1"], "stage2": 0.0}
    for stage in ("stage1", "stage2"):
        gm = total(f"{stage}_input")
        conductance = total(f"{stage}_output") + shunt[stage]
        negative = total(f"{stage}_negative") * returned[stage]
        net = conductance - negative
        if not net > 0:
            raise HandError(f"{stage}: {negative:.4g} S of negative against {conductance:.4g} S, latched")
        model.update({f"{stage}_gm": gm, f"{stage}_conductance": conductance,
                      f"{stage}_negative": negative, f"{stage}_gain": gm / net})

    model["gain"] = model["stage1_gain"] * model["stage2_gain"]
    model["ugf"] = model["stage1_gm"] / (2 * math.pi * values["cc"])
    return model


def disagreement(model, bench):
    """Model over bench less one."""
    if not bench > 0:
        raise HandError(f"bench figure {bench:.4g}")
    return model / bench - 1


def compare(model, loop):
    """{figure: (model, bench, disagreement, within bound)} as linear values."""
    result = {}
    for name, bench in (("gain", 10 ** (loop["gain_db"] / 20)), ("ugf", 1e6 * loop["ugf_mhz"])):
        error = disagreement(model[name], bench)
        result[name] = (model[name], bench, error, abs(error) <= BOUND)
    return result


def report(model, result):
    lines = [f"r1_mohm = {model['r1'] / 1e6:.4f}",
             f"rc_kohm = {model['rc'] / 1e3:.2f}",
             f"cc_pf = {model['cc'] * 1e12:.4f}",
             f"y2_conductance_us = {model['y2_conductance'] * 1e6:.4f}",
             f"mirror_gain = {model['mirror_gain']:.5f}"]
    for stage in ("stage1", "stage2"):
        lines += [f"{stage}_gm_us = {model[f'{stage}_gm'] * 1e6:.4f}",
                  f"{stage}_conductance_ns = {model[f'{stage}_conductance'] * 1e9:.2f}",
                  f"{stage}_negative_ns = {model[f'{stage}_negative'] * 1e9:.2f}",
                  f"{stage}_gain = {model[f'{stage}_gain']:.2f}"]
    gain = result["gain"]
    ugf = result["ugf"]
    lines += [f"gain_model = {gain[0]:.1f}",
              f"gain_model_db = {20 * math.log10(gain[0]):.2f}",
              f"gain_bench = {gain[1]:.1f}",
              f"gain_disagreement_pct = {100 * gain[2]:.1f}",
              f"ugf_model_mhz = {ugf[0] / 1e6:.4f}",
              f"ugf_bench_mhz = {ugf[1] / 1e6:.4f}",
              f"ugf_disagreement_pct = {100 * ugf[2]:.1f}"]
    for name, (_, _, error, within) in result.items():
        verdict = "pass" if within else f"MISS {100 * error:+.1f} %"
        lines.append(f"{name}: {verdict} against {100 * BOUND:.0f} %")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("out", type=pathlib.Path)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--loop", type=pathlib.Path)
    source.add_argument("--bench", action="store_true")
    parser.add_argument("--op", type=pathlib.Path)
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    args = parser.parse_args(argv[1:])
    pdk_root = os.environ.get("PDK_ROOT", "")
    needs_kit = args.op is None or args.bench
    if needs_kit and not (pathlib.Path(pdk_root) / "sky130A/libs.tech/combined").is_dir():
        print("hand_model.py: PDK_ROOT does not hold sky130A", file=sys.stderr)
        return 1
    try:
        text = args.netlist.read_text()
        groups = groups_of(text)
        values = passives(text)
        dump = args.op or run_op(args.out, pdk_root, args.netlist)
        loop_file = run_bench(args.out / "loop", pdk_root, args.netlist) if args.bench else args.loop
        op = read_dump(dump, probes(groups))
        loop = read_loop(loop_file)
        model = predict(groups, op, values)
        result = compare(model, loop)
    except (HandError, OSError) as error:
        print(f"hand_model.py: {error}", file=sys.stderr)
        return 1
    print(report(model, result))
    return 0 if all(within for *_, within in result.values()) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
