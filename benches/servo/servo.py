#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# servo.py   loop gain of the bias cell's servo loops
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import importlib.util
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
DECK = HERE / "servo.sp"
NETLIST = ROOT / "build/spice/ota.spice"

# ----------------------------------------------------------------------------
# Break points
# ----------------------------------------------------------------------------

# Each loop is broken at its error amplifier. Every row PREFIX_<n> of
# ota_bias has the named terminal moved to the new net break_<loop>.
BREAKS = (
    # loop   rows      terminal
    ("vbn",  "XMR9",   "bulk"),
    ("vnr",  "XMR11",  "bulk"),
    ("vl",   "XME",    "gate"),
)
TERMINALS = {"drain": 0, "gate": 1, "source": 2, "bulk": 3}

# ----------------------------------------------------------------------------
# Bounds and sweep
# ----------------------------------------------------------------------------

PM_BOUND     = 60.0

# An unloaded rail keeps its capacitor at 1e-18 F, so that both cases are
# altered on the same elements within one run.
LOADS        = {"none": "1e-18", "10pF": "10p"}
LOAD_CAPS    = ("cvbn", "cvnr", "cvl")
POINTS       = 50
START        = 1.0
STOP         = 100e6
FREQUENCY    = START * 10 ** (np.arange(round(POINTS * math.log10(STOP / START)) + 1) / POINTS)
COLUMNS      = ["frequency", "tv", "tv", "ti", "ti"]

SPICEINIT    = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# A hung process is a failure. The deck bounds its own work by counts, so
# this limit is far above any corner's run time.
HANG_SECONDS = 1800

# Control-line errors fail the run as well as the solver's, because every
# vector of every run is needed.
LOG_ERROR = re.compile(r"^\s*(error|.*fatal|.*aborted|.*no convergence|.*timestep too small|.*transient op"
                       r"|.*singular matrix)", re.IGNORECASE | re.MULTILINE)

# Corners and model lines
_spec = importlib.util.spec_from_file_location("opcheck", ROOT / "benches/opcheck/opcheck.py")
opcheck = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(opcheck)
CORNERS = opcheck.CORNERS


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Broken netlist
# ----------------------------------------------------------------------------

def dut_nets(deck_text):
    """Nets of the deck's xdut line, in the order of the ports of ota."""
    found = [line.split() for line in deck_text.splitlines() if line.lower().startswith("xdut ")]
    if len(found) != 1:
        raise CheckError(f"the deck holds {len(found)} lines xdut")
    return [word.lower() for word in found[0][1:-1]]


def bias_instance(cells):
    """The words of the one instance of ota_bias in ota."""
    bias = [words for words in cells["ota"][1] if words[0].startswith("x") and words[-1] == "ota_bias"]
    if len(bias) != 1:
        raise CheckError(f"ota holds {len(bias)} instances of ota_bias")
    return bias[0]


def flat_net(cells, net, top_nets):
    """A net of ota_bias as ngspice names it in the deck."""
    if net == "0":
        return "0"
    ota_ports = cells["ota"][0]
    instance = bias_instance(cells)
    ports = cells["ota_bias"][0]
    if net not in ports:
        return f"xdut.{instance[0]}.{net}"
    outer = instance[1 + ports.index(net)]
    if outer not in ota_ports:
        return f"xdut.{outer}"
    if len(top_nets) != len(ota_ports):
        raise CheckError(f"xdut has {len(top_nets)} nets for the {len(ota_ports)} ports of ota")
    return top_nets[ota_ports.index(outer)]


def bias_cells(text):
    """The netlist's cells, which must hold ota and ota_bias."""
    try:
        cells = opcheck.read_cells(text)
    except opcheck.CheckError as error:
        raise CheckError(str(error)) from None
    if "ota_bias" not in cells or "ota" not in cells:
        raise CheckError("the netlist has no cell ota or ota_bias")
    return cells


def break_loops(text, top_nets, breaks=BREAKS):
    """The netlist with every loop of breaks opened by a Tian probe inside
    ota_bias, and the flat names the deck needs for each loop."""
    cells = bias_cells(text)
    ports, elements = cells["ota_bias"]
    used = set(ports)
    for words in elements:
        used.update(words[1:])

    # Rows of each loop
    moves = {}
    probes = {}
    for loop, prefix, terminal in breaks:
        position = 1 + TERMINALS[terminal]
        pattern = re.compile(rf"{re.escape(prefix.lower())}_\d+")
        rows = [words for words in elements if pattern.fullmatch(words[0])]
        if not rows:
            raise CheckError(f"{loop}: no row {prefix}_<n> in ota_bias")
        nets = {}
        for words in rows:
            try:
                inner = opcheck.split_instance(words)[0]
            except opcheck.CheckError as error:
                raise CheckError(f"{loop}: {error}") from None
            if len(inner) < position:
                raise CheckError(f"{loop}: {words[0]} has no {terminal} terminal")
            nets.setdefault(inner[position - 1], []).append(words[0])
        if len(nets) != 1:
            found = ", ".join(f"{net} on {' '.join(names)}" for net, names in nets.items())
            raise CheckError(f"{loop}: the rows {prefix}_<n> disagree on their {terminal} ({found})")
        old = next(iter(nets))
        new = f"break_{loop}"
        if new in used:
            raise CheckError(f"{loop}: ota_bias already holds a net {new}")
        for words in rows:
            if words[0] in moves:
                raise CheckError(f"{loop}: {words[0]} is broken by two loops")
            moves[words[0]] = (position, new)
        new_flat = flat_net(cells, new, top_nets)
        bias_path = new_flat.rsplit(".", 1)[0]
        probes[loop] = {"old": flat_net(cells, old, top_nets), "new": new_flat,
                        "vprobe": f"v.{bias_path}.vprobe_{loop}", "iprobe": f"i.{bias_path}.iprobe_{loop}",
                        "lines": [f"vprobe_{loop} {new} {old} dc 0 ac 0", f"iprobe_{loop} 0 {old} dc 0 ac 0"]}

    added = [probe for loop in probes for probe in probes[loop]["lines"]]
    return rewrite_bias(text, moves, added), probes


def rewrite_bias(text, moves, added):
    """The netlist with terminals of ota_bias rows moved, moves mapping a
    row to its word position and new net, and the added lines put in front
    of the cell's .ends."""
    lines = []
    inside = False
    for line in opcheck.logical_lines(text):
        words = line.split()
        head = [word.lower() for word in words[:2]]
        if head[:1] == [".subckt"]:
            inside = head[1:] == ["ota_bias"]
        elif head[:1] == [".ends"] and inside:
            lines += added
            inside = False
        elif inside and words and words[0].lower() in moves:
            position, new = moves[words[0].lower()]
            words[position] = new
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def loop_runs(load, loop, probe):
    """Both injections of one loop, written to {load}_{loop}.data."""
    sweep = f"ac dec {POINTS} {START:g} {STOP:g}"
    return [f"* {loop} loop, {load}, voltage injection",
            f"alter @{probe['vprobe']}[acmag] = 1",
            sweep,
            f"let tv = -v({probe['old']}) / v({probe['new']})",
            "set run_v = $curplot",
            "",
            f"* {loop} loop, {load}, current injection",
            f"alter @{probe['vprobe']}[acmag] = 0",
            f"alter @{probe['iprobe']}[acmag] = 1",
            sweep,
            f"let probe_current = -i({probe['vprobe']})",
            "let ti = (1 - probe_current) / probe_current",
            "let tv = {$run_v}.tv",
            f"wrdata {load}_{loop}.data tv ti",
            f"alter @{probe['iprobe']}[acmag] = 0",
            "destroy all",
            ""]


def deck_text(template, pdk_root, corner, netlist, probes):
    runs = []
    for load, value in LOADS.items():
        runs += ["", f"* Rail loads {load}", *(f"alter {cap} = {value}" for cap in LOAD_CAPS), ""]
        for loop, probe in probes.items():
            runs += loop_runs(load, loop, probe)
    return assemble(template, pdk_root, corner, netlist, runs)


def assemble(template, pdk_root, corner, netlist, runs):
    """The deck with the corner's models and the netlist in front and the
    control lines runs in place of @runs@."""
    lines = template.splitlines()
    if sum(line.strip() == "@runs@" for line in lines) != 1:
        raise CheckError(f"{DECK.name} must hold exactly one line @runs@")
    for cap in LOAD_CAPS:
        if not any(line.lower().split()[:1] == [cap] for line in lines):
            raise CheckError(f"{DECK.name} holds no load {cap}")
    try:
        models = opcheck.model_lines(pdk_root, corner)
    except opcheck.CheckError as error:
        raise CheckError(str(error)) from None
    body = []
    for line in lines[1:]:
        body += runs if line.strip() == "@runs@" else [line]
    return "\n".join([f"{lines[0]} at {corner['name']}", *models, f".include {netlist}", *body]) + "\n"


# ----------------------------------------------------------------------------
# Output of a run
# ----------------------------------------------------------------------------

def check_log(text, returncode, label):
    if returncode != 0:
        raise CheckError(f"{label}: ngspice exited with {returncode}")
    error = LOG_ERROR.search(text)
    if error:
        raise CheckError(f"{label}: ngspice reported '{error.group(0).strip()}'")


def parse_data(text, label):
    """Frequency, Tv and Ti of one wrdata file, on exactly the sweep's grid."""
    lines = text.splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise CheckError(f"{label}: header {lines[0].split() if lines else []}, not {COLUMNS}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS) or not all(map(math.isfinite, values)):
            raise CheckError(f"{label}, line {number}: garbled line '{line.strip()}'")
        rows.append(values)
    if len(rows) != len(FREQUENCY):
        raise CheckError(f"{label}: {len(rows)} points, not {len(FREQUENCY)}")
    data = np.array(rows)
    if not np.allclose(data[:, 0], FREQUENCY, rtol=1e-6, atol=0):
        raise CheckError(f"{label}: frequencies off the sweep's grid")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def read_data(path, label):
    if not path.is_file():
        raise CheckError(f"{label}: no {path.name}")
    return parse_data(path.read_text(), label)


# ----------------------------------------------------------------------------
# Loop gain and margins
# ----------------------------------------------------------------------------

def loop_gain(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def hertz(value):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:.4g} {unit}"
    return f"{value:.4g} Hz"


def margins(frequency, loop):
    """DC gain, worst crossing and verdict of one loop gain. The phase
    margin is taken at every downward crossing of 0 dB and wrapped into
    -180 to 180 deg. The phase of the VL loop rises through 180 deg at its
    resonance, and unwrapped it would read a margin near 270 deg."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or loop.shape != frequency.shape:
        raise CheckError(f"{len(loop)} loop gains for {len(frequency)} frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop)) and np.all(np.diff(frequency) > 0)):
        raise CheckError("loop gain or frequency not finite, or frequencies not rising")
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # Downward crossings, interpolated in dB over log frequency
    crossings = []
    for index in np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0)):
        share = level[index] / (level[index] - level[index + 1])
        low, high = np.log10(frequency[index:index + 2])
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((10 ** (low + share * (high - low)), (margin + 180) % 360 - 180))

    figures = {"gain_db": math.copysign(1.0, loop[0].real) * level[0], "ugf_hz": math.nan, "pm_deg": math.nan,
               "crossings": len(crossings), "miss": None}
    if crossings:
        figures["ugf_hz"], figures["pm_deg"] = min(crossings, key=lambda crossing: crossing[1])
    if not loop[0].real > 0:
        figures["miss"] = f"Re T negative at {hertz(frequency[0])}"
    elif level[0] < 0:
        figures["miss"] = f"under 0 dB at {hertz(frequency[0])}"
    elif not crossings:
        figures["miss"] = f"no 0 dB crossing from {hertz(frequency[0])} to {hertz(frequency[-1])}"
    elif level[-1] >= 0:
        figures["miss"] = f"still above 0 dB at {hertz(frequency[-1])}"
    elif figures["pm_deg"] < PM_BOUND:
        figures["miss"] = (f"PM {figures['pm_deg']:.1f} deg at {hertz(figures['ugf_hz'])}, "
                           f"under {PM_BOUND:g} deg")
    return figures


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_corner(out, pdk_root, name, netlist=NETLIST):
    """Every loop and load case of one corner in one ngspice run:
    {(loop, load): figures}."""
    if name not in CORNERS:
        raise CheckError(f"no corner {name}")
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"no netlist {netlist}; run 'make views' first")
    folder = pathlib.Path(out) / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.data"):
        stale.unlink()

    template = DECK.read_text()
    text, probes = break_loops(netlist.read_text(), dut_nets(template))
    copy = folder / "ota_servo.spice"
    copy.write_text(text)
    (folder / "servo.sp").write_text(deck_text(template, pdk_root, CORNERS[name], copy.resolve(), probes))
    run_deck(folder, "servo.sp", name)

    results = {}
    for load in LOADS:
        for loop in probes:
            label = f"{name} {load} {loop}"
            frequency, tv, ti = read_data(folder / f"{load}_{loop}.data", label)
            try:
                results[(loop, load)] = margins(frequency, loop_gain(tv, ti))
            except CheckError as error:
                raise CheckError(f"{label}: {error}") from None
    return results


def run_deck(folder, deck, label):
    """One ngspice run in folder, its log kept as run.log and returned."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                             timeout=HANG_SECONDS)
    except FileNotFoundError:
        raise CheckError(f"{label}: no ngspice on the path") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"{label}: ngspice still running after {HANG_SECONDS} s") from None
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    check_log(log, run.returncode, label)
    return log


def run_all(out, pdk_root, names, jobs=2, netlist=NETLIST):
    """Figures, errors and run time of every corner, at most jobs ngspice
    runs at once."""
    def timed(name):
        start = time.monotonic()
        try:
            return run_corner(out, pdk_root, name, netlist), None, time.monotonic() - start
        except CheckError as error:
            return None, str(error), time.monotonic() - start

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        done = dict(zip(names, pool.map(timed, names)))
    results = {name: run[0] for name, run in done.items() if run[1] is None}
    errors = {name: run[1] for name, run in done.items() if run[1] is not None}
    seconds = {name: run[2] for name, run in done.items()}
    return results, errors, seconds


# ----------------------------------------------------------------------------
# Plant of the VL loop
# ----------------------------------------------------------------------------

MIM_MODEL    = "sky130_fd_pr__cap_mim_m3_1"
MIM_CA       = 2e-15
MIM_DW       = 0.15
PLANT_HERTZ  = 1.0

# The open run must bias the replica as the closed loop does, or A_p is
# taken at another operating point.
X_TOLERANCE  = 1e-3


def mim_farads(words):
    """Capacitance of one MiM row, as the kit's model computes it."""
    try:
        _, model, sizes = opcheck.split_instance(words)
    except opcheck.CheckError as error:
        raise CheckError(str(error)) from None
    if model != MIM_MODEL or set(sizes) != {"w", "l"}:
        raise CheckError(f"{words[0]} is not a plain {MIM_MODEL} of W and L")
    return MIM_CA * (sizes["w"] + MIM_DW) * (sizes["l"] + MIM_DW)


def vl_plant_names(text, top_nets):
    """The row of the error amplifier XME, its flat nets and gm probe, and
    the capacitance of the MiM rows XCVL_<n> on its drain."""
    cells = bias_cells(text)
    elements = cells["ota_bias"][1]
    amplifiers = [words for words in elements if re.fullmatch(r"xme_\d+", words[0])]
    if len(amplifiers) != 1:
        raise CheckError(f"ota_bias holds {len(amplifiers)} rows XME_<n>, not one")
    row = amplifiers[0]
    try:
        nets, model, _ = opcheck.split_instance(row)
    except opcheck.CheckError as error:
        raise CheckError(str(error)) from None
    drain, gate = nets[:2]

    capacitors = [words for words in elements if re.fullmatch(r"xcvl_\d+", words[0])]
    if not capacitors:
        raise CheckError("ota_bias holds no row XCVL_<n>")
    for words in capacitors:
        if words[1] != drain:
            raise CheckError(f"{words[0]} has its top plate on {words[1]}, not on {drain}")

    return {"row": row[0], "drain": drain, "vl": flat_net(cells, drain, top_nets),
            "xr": flat_net(cells, gate, top_nets),
            "gm": f"@m.xdut.{bias_instance(cells)[0]}.{row[0]}.m{model}[gm]",
            "units": len(capacitors), "c_vl": sum(mim_farads(words) for words in capacitors)}


def open_vl_loop(text, names, volts):
    """The netlist with XME's drain held at volts on a net of its own and
    VL driven at the same DC voltage with an AC magnitude of 1."""
    if "open_vl" in {word for words in opcheck.read_cells(text)["ota_bias"][1] for word in words[1:]}:
        raise CheckError("ota_bias already holds a net open_vl")
    added = [f"vhold_vl open_vl 0 dc {volts:.12g}",
             f"vdrive_vl {names['drain']} 0 dc {volts:.12g} ac 1"]
    return rewrite_bias(text, {names["row"]: (1, "open_vl")}, added)


def read_figures(log, names, label):
    try:
        return opcheck.parse(log, {name: name for name in names}, label)
    except opcheck.CheckError as error:
        raise CheckError(str(error)) from None


def vl_plant(out, pdk_root, name="tt_27c", netlist=NETLIST):
    """gm of XME and VL at the closed loop's operating point, and the DC
    gain A_p from VL to the replica's X with XME's drain cut off VL."""
    if name not in CORNERS:
        raise CheckError(f"no corner {name}")
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"no netlist {netlist}; run 'make views' first")
    text = netlist.read_text()
    template = DECK.read_text()
    names = vl_plant_names(text, dut_nets(template))
    corner = CORNERS[name]

    # Closed loop
    closed = pathlib.Path(out) / f"plant_{name}" / "closed"
    closed.mkdir(parents=True, exist_ok=True)
    runs = ["op",
            f"let gm_me = {names['gm']}",
            f"let v_vl = v({names['vl']})",
            f"let v_xr = v({names['xr']})",
            "print gm_me", "print v_vl", "print v_xr"]
    (closed / "plant.sp").write_text(assemble(template, pdk_root, corner, netlist.resolve(), runs))
    figures = read_figures(run_deck(closed, "plant.sp", f"{name} closed"), ("gm_me", "v_vl", "v_xr"),
                           f"{name} closed")

    # VL driven, XME's drain held
    opened = pathlib.Path(out) / f"plant_{name}" / "open"
    opened.mkdir(parents=True, exist_ok=True)
    copy = opened / "ota_plant.spice"
    copy.write_text(open_vl_loop(text, names, figures["v_vl"]))
    runs = ["op",
            f"let x_open = v({names['xr']})",
            "print x_open",
            f"ac lin 1 {PLANT_HERTZ:g} {PLANT_HERTZ:g}",
            f"let a_p = real(v({names['xr']}) / v({names['vl']}))",
            "print a_p"]
    (opened / "plant.sp").write_text(assemble(template, pdk_root, corner, copy.resolve(), runs))
    figures.update(read_figures(run_deck(opened, "plant.sp", f"{name} open"), ("x_open", "a_p"), f"{name} open"))

    if abs(figures["x_open"] - figures["v_xr"]) > X_TOLERANCE:
        raise CheckError(f"{name}: X at {figures['x_open']:.4f} V with VL driven, "
                         f"{figures['v_xr']:.4f} V in the closed loop")
    return dict(figures, units=names["units"], c_vl=names["c_vl"])


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def number(value, digits):
    return f"{value:.{digits}f}" if math.isfinite(value) else "-"


def table(results):
    header = f"{'loop':5} {'load':5} {'corner':7} {'gain dB':>8} {'UGF kHz':>9} {'PM deg':>7} {'crossings':>9}"
    lines = [header]
    for loop, _, _ in BREAKS:
        for load in LOADS:
            for corner, figures in results.items():
                entry = figures.get((loop, load))
                if entry is None:
                    continue
                lines.append(f"{loop:5} {load:5} {corner:7} {number(entry['gain_db'], 2):>8} "
                             f"{number(entry['ugf_hz'] / 1e3, 2):>9} {number(entry['pm_deg'], 1):>7} "
                             f"{entry['crossings']:>9}")
    return "\n".join(lines)


def verdict(results, errors):
    """The last line of the report."""
    found = [f"{corner} error: {message}" for corner, message in errors.items()]
    for loop, _, _ in BREAKS:
        for load in LOADS:
            for corner, figures in results.items():
                entry = figures.get((loop, load))
                if entry is None:
                    found.append(f"{loop} {load} {corner}: no figures")
                elif entry["miss"]:
                    found.append(f"{loop} {load} {corner}: {entry['miss']}")
    return "servo: pass" if not found else "servo: MISS " + "; ".join(found)


def main(argv):
    parser = argparse.ArgumentParser(description="loop gain of the bias cell's three servo loops")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    args = parser.parse_args(argv[1:])
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not (pathlib.Path(pdk_root) / "sky130A/libs.tech/combined").is_dir():
        print("servo.py: PDK_ROOT does not hold sky130A", file=sys.stderr)
        return 1
    if args.jobs < 1:
        print("servo.py: --jobs must be at least 1", file=sys.stderr)
        return 1
    names = list(dict.fromkeys(args.corner or CORNERS))
    results, errors, seconds = run_all(args.out, pdk_root, names, args.jobs, args.netlist)
    for corner, message in errors.items():
        print(f"servo.py: {message}", file=sys.stderr)
    print(table(results))
    print("run time: " + ", ".join(f"{corner} {seconds[corner]:.1f} s" for corner in names))
    line = verdict(results, errors)
    print(line)
    return 0 if line == "servo: pass" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
