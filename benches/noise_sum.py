#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_sum.py   OTA input noise by hand against the noise bench
# ----------------------------------------------------------------------------

"""Sums the OTA's input-referred noise density at 1 kHz from a schematic
operating point at tt_27c and compares it with the noise bench.

The sum holds the devices whose drains are on X1 and X2 (M9 to M12, M1 to
M4), the feed of the correction mirror (M5, M7, M8) and stage 2 (M9S and
M10S, the mirror M1S and M4S, M11S and M12S). The thermal part of each is
shot noise, 2q|Id|, referred to the input through the .op gm of the input
device on its side. The feed's noise reaches X1 and X2 through M2 and M3, and
only the difference of the two counts. Stage 2's current noise is referred
through gm9S and stage 1's gain from the hand model (hand_model.py), and on
Y2 through the mirror's gain as well. The flicker part of each device is
ngspice's own 1overf contribution at 1 kHz, referred to the input through the
buffer's gain.

ngspice 45 keeps each device's contributions to the output only when the
noise analysis has a nonzero points-per-summary argument, as vectors of the
noise1 plot named onoise.m.PATH.mMODEL.GENERATOR (1overf for flicker, id for
the channel's thermal noise). They are densities in V/rtHz and add as
squares.

The bench figure comes from a file of 'name = value' lines holding vn_nv, or
with --bench from the noise bench itself (benches/noise.sp) at tt_27c.

usage: noise_sum.py OUT (--figure FILE | --bench) [--op FILE --noise FILE] [--netlist FILE]
"""

import argparse
import math
import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "opcheck"))

import hand_model  # noqa: E402
import opcheck  # noqa: E402
from resistor_hand import HandError  # noqa: E402

BENCH = HERE / "noise.sp"
NETLIST = hand_model.NETLIST
OP_DUMP = "noise_sum.op"
NOISE_DUMP = "noise_sum.noise"
CORE = hand_model.CORE

# ----------------------------------------------------------------------------
# Bounds and constants
# ----------------------------------------------------------------------------

BOUND = 0.20
CHARGE = 1.602176634e-19

# Instance, side, drain and gate of each group's devices (M5, M11S and M12S
# have rows, no sides)
GROUPS = {
    "input": (("xm9", "a", "x1", "inp"), ("xm9", "b", "x2", "out")),
    "loads": (("xm1", "a", "x1", "vx"), ("xm1", "b", "x2", "vx")),
    "mirror": (("xm2", "a", "x1", "vcmc"), ("xm2", "b", "x2", "vcmc")),
    "feed": (("xm7", "a", "vcmc", "inp"), ("xm7", "b", "vcmc", "out"), ("xm5", None, "vcmc", "vcmc")),
    "cross": (("xm11", "a", "x1", "x2"), ("xm11", "b", "x2", "x1")),
    "stage2_input": (("xm9s", "a", "out", "x1"), ("xm9s", "b", "y2", "x2")),
    "stage2_mirror": (("xm1s", "a", "out", "y2"), ("xm1s", "b", "y2", "y2")),
    "stage2_cross": (("xm11s", None, "out", "x1"), ("xm12s", None, "y2", "x2")),
}

OP_FIGURES = {"input": ("id", "gm"), "loads": ("id",), "mirror": ("id", "gm", "gmbs"),
              "feed": ("id",), "cross": ("id",),
              "stage2_input": ("id",), "stage2_mirror": ("id",), "stage2_cross": ("id",)}
FEED_DIODE = ("gm", "gmbs", "gds")
NOISE_FIGURES = {"flicker": "1overf", "thermal": "id"}
TOTALS = ("onoise", "inoise", "frequency")
FREQUENCY = 1e3

NUMBER = hand_model.NUMBER
FIGURE_LINE = re.compile(rf"^([a-z][a-z0-9_]*)\s*=\s*({NUMBER})$")


# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------

def groups_of(text):
    """{group: [(device, drain)]} from the netlist by instance name, each
    device checked against the nets of its drain and gate."""
    cells = hand_model.read_netlist(text)
    try:
        devices = opcheck.flatten(cells, "ota", hand_model.TOP_NETS, "xdut")
        groups = {}
        for group, members in GROUPS.items():
            found = []
            for name, side, drain, gate in members:
                label = name[1:].upper() + (f" side {side.upper()}" if side else "")
                chosen = opcheck.fingers(devices, name, side) if side else opcheck.rows(devices, name)
                opcheck.on(chosen, "d", net_of(drain), label)
                opcheck.on(chosen, "g", net_of(gate), label)
                found += [(device, drain) for device in chosen]
            groups[group] = found
        return groups
    except opcheck.CheckError as error:
        raise HandError(str(error)) from None


def net_of(name):
    return name if name in hand_model.TOP_NETS else f"{CORE}.{name}"


def stages_of(text):
    """The hand model's device groups and passives, for stage 1's gain, gm9S
    and the mirror's gain."""
    return hand_model.groups_of(text), hand_model.passives(text)


def op_probes(groups, stages):
    """(path, model, figure) of every operating-point figure the sum and the
    hand model use, once."""
    found = {}
    for group, members in groups.items():
        for device, _ in members:
            figures = OP_FIGURES[group] + (FEED_DIODE if device["path"].startswith(f"{CORE}.xm5_") else ())
            for figure in figures:
                found[(device["path"], figure)] = device["model"]
    for path, model, figure in hand_model.probes(stages[0]):
        found[(path, figure)] = model
    return [(path, model, figure) for (path, figure), model in found.items()]


def noise_probes(groups):
    """(path, model, figure) of every noise contribution the sum reads."""
    return [(device["path"], device["model"], figure)
            for members in groups.values() for device, _ in members for figure in NOISE_FIGURES]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def bench_parts():
    """The bench's circuit lines and its noise analysis line."""
    lines = BENCH.read_text().splitlines()
    stripped = [line.strip().lower() for line in lines]
    if ".control" not in stripped:
        raise HandError(f"{BENCH.name} has no .control block")
    start = stripped.index(".control")
    analyses = [line.strip() for line in lines[start:] if line.strip().lower().startswith("noise ")]
    if len(analyses) != 1:
        raise HandError(f"{BENCH.name} holds {len(analyses)} noise analyses, not one")
    return lines, lines[1:start], analyses[0]


def header(title, pdk_root, netlist):
    return [title,
            f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {hand_model.CORNER['process']}",
            f".temp {hand_model.CORNER['temp']}",
            f".param vdd={hand_model.CORNER['vdd']}",
            f".include {netlist}"]


def sum_deck(pdk_root, netlist, groups, stages):
    """The bench's circuit with an operating-point dump and the bench's own
    noise analysis, which keeps every device's contributions when its
    points-per-summary argument is nonzero."""
    lines, circuit, analysis = bench_parts()
    control = [".control", "set noaskquit", "op",
               f'echo "* {OP_DUMP}   device figures at the operating point" > {OP_DUMP}']
    for number, (path, model, figure) in enumerate(op_probes(groups, stages)):
        control += [f"let p{number} = @m.{path}.m{model}[{figure}]",
                    f'echo "{path} {figure} = $&p{number}" >> {OP_DUMP}']
    control += [f"{analysis} 1",
                f'echo "* {NOISE_DUMP}   output noise of each device at 1 kHz, V/rtHz" > {NOISE_DUMP}',
                "let n_onoise = onoise_spectrum",
                "let n_inoise = inoise_spectrum",
                "let n_frequency = frequency"]
    control += [f'echo "total {name} = $&n_{name}" >> {NOISE_DUMP}' for name in TOTALS]
    for number, (path, model, figure) in enumerate(noise_probes(groups)):
        control += [f"let n{number} = onoise.m.{path}.m{model}.{NOISE_FIGURES[figure]}",
                    f'echo "{path} {figure} = $&n{number}" >> {NOISE_DUMP}']
    control += [".endc", ".end"]
    return "\n".join(header(lines[0], pdk_root, netlist) + circuit + control) + "\n"


def run_sum(folder, pdk_root, netlist):
    """The operating-point and noise run; returns the paths of both dumps."""
    text = netlist.read_text()
    groups = groups_of(text)
    dumps = (folder / OP_DUMP, folder / NOISE_DUMP)
    for dump in dumps:
        dump.unlink(missing_ok=True)
    hand_model.ngspice(folder, sum_deck(pdk_root, netlist.resolve(), groups, stages_of(text)), "noise_sum.sp")
    return dumps


def run_bench(folder, pdk_root, netlist, bench=BENCH):
    """The noise bench at tt_27c; writes its figure as a file."""
    lines = bench.read_text().splitlines()
    text = "\n".join(header(lines[0], pdk_root, netlist.resolve()) + lines[1:]) + "\n"
    log = hand_model.ngspice(folder, text, "noise.sp")
    path = folder / "noise_bench.txt"
    path.write_text("".join(line.strip() + "\n" for line in log.splitlines()
                            if line.strip().startswith("vn_nv ")))
    return path


# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

def read_noise(path, groups):
    """The noise dump: every held device's flicker and thermal contribution
    and the totals at 1 kHz. No density may be negative, and no total zero."""
    if not pathlib.Path(path).is_file():
        raise HandError(f"noise output: no file {path}")
    wanted = noise_probes(groups) + [("total", "", name) for name in TOTALS]
    found = hand_model.read_dump(path, wanted)
    for name in TOTALS:
        if not found[("total", name)] > 0:
            raise HandError(f"{path}: {name} is {found[('total', name)]}")
    if not math.isclose(found[("total", "frequency")], FREQUENCY, rel_tol=1e-6):
        raise HandError(f"{path}: noise at {found[('total', 'frequency')]:g} Hz, not {FREQUENCY:g} Hz")
    negative = [key for key, value in found.items() if value < 0]
    if negative:
        raise HandError(f"{path}: {negative[0][1]} of {negative[0][0]} is negative")
    return found


def read_figure(path):
    """vn_nv from a file of 'name = value' lines."""
    found = hand_model.read_named(path, FIGURE_LINE, ["vn_nv"], "bench figure")
    if not (math.isfinite(found["vn_nv"]) and found["vn_nv"] > 0):
        raise HandError(f"{path}: vn_nv is {found['vn_nv']}")
    return found["vn_nv"]


# ----------------------------------------------------------------------------
# Sum and comparison
# ----------------------------------------------------------------------------

def predict(groups, op, noise, stages):
    """Each group's thermal and flicker density at the input in V^2/Hz, and
    ngspice's own thermal density of the group for comparison."""

    def value(device, figure):
        return op[(device["path"], figure)]

    gain = noise[("total", "onoise")] / noise[("total", "inoise")]
    gm = {drain: sum(value(d, "gm") for d, on in groups["input"] if on == drain) for drain in ("x1", "x2")}
    for drain, total in gm.items():
        if not total > 0:
            raise HandError(f"gm of the input device on {drain.upper()} is {total:.4g} S")

    # Feed into X1 and X2 per ampere at VCMC, through M5's diode and M2, M3
    diode = sum(value(d, figure) for d, _ in groups["feed"] if d["path"].startswith(f"{CORE}.xm5_")
                for figure in FEED_DIODE)
    if not diode > 0:
        raise HandError(f"conductance of M5 at VCMC is {diode:.4g} S")
    mirror = {}
    for drain in ("x1", "x2"):
        fingers = [d for d, on in groups["mirror"] if on == drain]
        mirror[drain] = sum(value(d, "gm") + value(d, "gmbs") for d in fingers) / diode

    # Current into OUT per volt at the input, through both stages
    stage = hand_model.predict(stages[0], op, stages[1])
    forward = stage["stage1_gain"] * stage["stage2_gm"]
    transfer = {"x1": 1 / gm["x1"] ** 2, "x2": 1 / gm["x2"] ** 2,
                "vcmc": (mirror["x1"] / gm["x1"] - mirror["x2"] / gm["x2"]) ** 2,
                "out": 1 / forward ** 2, "y2": (stage["mirror_gain"] / forward) ** 2}

    model = {"gain": gain, "gm": gm, "mirror": mirror, "stage1_gain": stage["stage1_gain"],
             "gm_m9s": stage["stage2_gm"], "mirror_gain": stage["mirror_gain"], "groups": {}}
    for group, members in groups.items():
        thermal = flicker = ngspice = 0.0
        for device, drain in members:
            thermal += 2 * CHARGE * abs(value(device, "id")) * transfer[drain]
            flicker += (noise[(device["path"], "flicker")] / gain) ** 2
            ngspice += (noise[(device["path"], "thermal")] / gain) ** 2
        model["groups"][group] = {"thermal": thermal, "flicker": flicker, "ngspice_thermal": ngspice}
    model["total"] = sum(g["thermal"] + g["flicker"] for g in model["groups"].values())
    model["vn_nv"] = 1e9 * math.sqrt(model["total"])
    return model


def compare(hand_nv, bench_nv):
    """(hand, bench, disagreement, within bound)."""
    error = hand_model.disagreement(hand_nv, bench_nv)
    return hand_nv, bench_nv, error, abs(error) <= BOUND


def report(model, result):
    hand, bench, error, within = result
    lines = [f"gm_m9_us = {model['gm']['x1'] * 1e6:.4f}",
             f"gm_m10_us = {model['gm']['x2'] * 1e6:.4f}",
             f"mirror_x1 = {model['mirror']['x1']:.5f}",
             f"mirror_x2 = {model['mirror']['x2']:.5f}",
             f"stage1_gain = {model['stage1_gain']:.2f}",
             f"gm_m9s_us = {model['gm_m9s'] * 1e6:.4f}",
             f"mirror_y2 = {model['mirror_gain']:.5f}",
             f"buffer_gain = {model['gain']:.5f}"]
    for group, parts in model["groups"].items():
        share = (parts["thermal"] + parts["flicker"]) / model["total"]
        lines += [f"{group}_thermal_nv2 = {parts['thermal'] * 1e18:.4g}",
                  f"{group}_flicker_nv2 = {parts['flicker'] * 1e18:.4g}",
                  f"{group}_share_pct = {100 * share:.4g}",
                  f"{group}_ngspice_thermal_nv2 = {parts['ngspice_thermal'] * 1e18:.4g}"]
    lines += [f"vn_hand_nv = {hand:.3f}",
              f"vn_bench_nv = {bench:.3f}",
              f"disagreement_pct = {100 * error:.1f}",
              "vn: pass" if within else f"vn: MISS {100 * error:+.1f} % against {100 * BOUND:.0f} %"]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("out", type=pathlib.Path)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--figure", type=pathlib.Path)
    source.add_argument("--bench", action="store_true")
    parser.add_argument("--op", type=pathlib.Path)
    parser.add_argument("--noise", type=pathlib.Path)
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    args = parser.parse_args(argv[1:])
    if (args.op is None) != (args.noise is None):
        parser.error("--op and --noise go together")
    pdk_root = os.environ.get("PDK_ROOT", "")
    needs_kit = args.op is None or args.bench
    if needs_kit and not (pathlib.Path(pdk_root) / "sky130A/libs.tech/combined").is_dir():
        print("noise_sum.py: PDK_ROOT does not hold sky130A", file=sys.stderr)
        return 1
    try:
        text = args.netlist.read_text()
        groups = groups_of(text)
        stages = stages_of(text)
        if args.op is None:
            args.out.mkdir(parents=True, exist_ok=True)
            op_file, noise_file = run_sum(args.out, pdk_root, args.netlist)
        else:
            op_file, noise_file = args.op, args.noise
        figure_file = run_bench(args.out / "bench", pdk_root, args.netlist) if args.bench else args.figure
        op = hand_model.read_dump(op_file, op_probes(groups, stages))
        noise = read_noise(noise_file, groups)
        model = predict(groups, op, noise, stages)
        result = compare(model["vn_nv"], read_figure(figure_file))
    except (HandError, OSError) as error:
        print(f"noise_sum.py: {error}", file=sys.stderr)
        return 1
    print(report(model, result))
    return 0 if result[3] else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
