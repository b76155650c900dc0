#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# opcheck.py   operating-point check of the OTA at eleven corners
# ----------------------------------------------------------------------------

"""Runs opcheck.sp on the OTA's schematic netlist at every corner of its
specification, tabulates the operating point and judges it.

With --netlist tc, each corner runs the netlist whose res_xhigh_po strips are
redrawn for that corner's temperature (ota_tc0, ota_tc27, ota_tc85). The
VCMC pole is gm of M5 over the capacitance at VCMC, summed from the operating
point's capacitances with every other net held. The well share is taken on
every net that holds the gate and bulk of a PMOS, as the junction conductance
of the wells and tubs on the net over the net's own conductance.

usage: opcheck.py OUT [--netlist plain|tc] [--jobs N]
"""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
DECK = HERE / "opcheck.sp"
SPICE = ROOT / "build/spice"

# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

VCM = 0.3
RAIL_LOW = 0.05
RAIL_HIGH = 0.55

# VL trims the level shift, so it must keep room to move both ways at every
# corner, not merely stay inside the rails' window
VL_SPARE = 0.05
SHARE_BOUND = 0.01
STAGE2_BOUND = 0.5
WELL_BOUND = 0.1

# The design note sets stage 1's ratio to 0.65 at tt_27c only. Over the
# corners it must stay clear of 1, where the stage latches. At 0.9 the
# stage's gain is already ten times its gain without the pair, and 11 % more
# gm in M11, from mismatch or a corner not run, latches it.
STAGE1_BOUND = 0.9

# X gates stage 2 and M11, whose devices carry 24 /V of gm/ID, so 20 mV above
# VCM raises their current by 60 %, and stage 2 carries half of the
# quiescent current.
X_LEVEL_BOUND = 0.020

# R1 and the strings on the well nets are read as voltage over current,
# which needs a current well above ngspice's current tolerance (1 pA), so
# less fails the check.
RESISTOR_CURRENT = 100e-12

RAILS = ("vbn", "vnr", "vl")

# Each rail's own net under ota, which reaches its port through the
# isolation strips; the devices' bulks sit on it
RAIL_NETS = {"vbn": "xdut.vbni", "vnr": "xdut.vnri", "vl": "xdut.vli"}
CRITERIA = ("rails", "vl_spare", "x_level", "stage1_ratio", "stage2_ratio", "rail_share", "well_share")
TC_NETLISTS = {0: "ota_tc0.spice", 27: "ota_tc27.spice", 85: "ota_tc85.spice"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([a-z][a-z0-9_]*) = ({NUMBER})\s*$")
# When the DC operating point fails, ngspice falls back to a transient run
# and prints its end state as the operating point, so that note is a failure.
LOG_ERROR = re.compile(r"^\s*(error|.*fatal|.*aborted|.*no convergence|.*timestep too small|.*transient op)",
                       re.IGNORECASE | re.MULTILINE)

with open(ROOT / "signoff/ota.limits.toml", "rb") as handle:
    CORNERS = {c["name"]: c for c in tomllib.load(handle)["corner"]}


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corner models
# ----------------------------------------------------------------------------

def model_lines(pdk_root, corner):
    """The combined library's section, written out with the corner's own
    resistor and capacitor parameters, as the sign-off runs it."""
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    if res not in ("nom", "high", "low") or cap not in ("nom", "high", "low"):
        raise CheckError(f"{corner['name']}: unknown res '{res}' or cap '{cap}'")
    rescap = "res_{}__cap_{}".format(res.replace("nom", "typical"), cap.replace("nom", "typical"))
    kit = pathlib.Path(pdk_root) / "sky130A/libs.tech/combined"
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice",
             *(f"continuous/models_{kind}.spice"
               for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
             f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice",
             f"rescap/{rescap}__lin.spice"]
    for name in files:
        if not (kit / name).is_file():
            raise CheckError(f"{corner['name']}: the kit has no {name}")
    return [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
            ".param process_mc_factor=1", ".param mismatch_factor=1",
            *(f".include {kit / name}" for name in files),
            f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]


def netlist_of(kind, corner, spice=SPICE):
    if kind == "plain":
        path = spice / "ota.spice"
    elif kind == "tc":
        if corner["temp"] not in TC_NETLISTS:
            raise CheckError(f"{corner['name']}: no tc netlist at {corner['temp']} C")
        path = spice / TC_NETLISTS[corner["temp"]]
    else:
        raise CheckError(f"unknown netlist kind '{kind}'")
    if not path.is_file():
        raise CheckError(f"{corner['name']}: no netlist {path}; run 'make views' first")
    return path


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def logical_lines(text):
    """The lines of a netlist with each continuation line (+) joined to the
    line before it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cells(text):
    """Every subcircuit of a netlist: {name: (ports, [element words])}, all
    in lower case as ngspice reads them."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            if current is not None:
                raise CheckError(f"subcircuit {words[1]} inside {current}")
            current = words[1]
            if current in cells:
                raise CheckError(f"subcircuit {current} defined twice")
            cells[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(words)
    if current is not None:
        raise CheckError(f"subcircuit {current} has no .ends")
    return cells


def split_instance(words):
    """Nets, subcircuit and parameters of an X line."""
    params = [index for index, word in enumerate(words) if "=" in word]
    end = params[0] if params else len(words)
    if end < 3:
        raise CheckError(f"unread instance '{' '.join(words)}'")
    sizes = {}
    for word in words[end:]:
        name, value = word.split("=", 1)
        try:
            sizes[name] = float(value)
        except ValueError:
            raise CheckError(f"unread size '{word}' in '{' '.join(words)}'") from None
    return words[1:end - 1], words[end - 1], sizes


def wrapper(cells):
    """ota_opcheck: the cell ota with a 0 V source between the supply net
    and ota_core's VDDA port."""
    if "ota" not in cells or "ota_core" not in cells:
        raise CheckError("the netlist has no cell ota or ota_core")
    ports, elements = cells["ota"]
    core = [words for words in elements
            if words[0].startswith("x") and split_instance(words)[1] == "ota_core"]
    if len(core) != 1:
        raise CheckError(f"ota holds {len(core)} instances of ota_core")
    core_ports = cells["ota_core"][0]
    if "vdda" not in core_ports:
        raise CheckError("ota_core has no port VDDA")
    position = 1 + core_ports.index("vdda")
    lines = [".subckt ota_opcheck " + " ".join(ports)]
    for words in elements:
        if words is core[0]:
            supply = words[position]
            words = words[:position] + [f"{supply}_core"] + words[position + 1:]
            lines.append(f"vcore {supply} {supply}_core 0")
        lines.append(" ".join(words))
    lines.append(".ends ota_opcheck")
    return lines


def flatten(cells, top, nets, path):
    """Every kit device under a subcircuit instance, as dicts of path,
    model, terminal nets and sizes, with nets named as ngspice names them."""
    ports, elements = cells[top]
    if len(ports) != len(nets):
        raise CheckError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {top}")
    local = dict(zip(ports, nets))

    def net(name):
        if name == "0":
            return "0"
        return local.get(name, f"{path}.{name}")

    devices = []
    for words in elements:
        if not words[0].startswith("x"):
            continue
        inner, cell, sizes = split_instance(words)
        here = f"{path}.{words[0]}"
        if cell.startswith("sky130_fd_pr__"):
            terminals = ("d", "g", "s", "b") if "fet" in cell else tuple(f"t{i}" for i in range(len(inner)))
            if len(inner) != len(terminals):
                raise CheckError(f"{here}: {len(inner)} nets for {cell}")
            devices.append({"path": here, "model": cell, "nets": dict(zip(terminals, map(net, inner))),
                            "sizes": sizes})
        elif cell in cells:
            devices += flatten(cells, cell, [net(name) for name in inner], here)
        else:
            raise CheckError(f"{here}: no subcircuit {cell}")
    return devices


# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------

TOP_NETS = ["vdd", "0", "inp", "inn", "out", "en", "iref", "vbn", "vnr", "vl"]
CORE = "xdut.xcore"


def fingers(devices, pair, side):
    """Fingers of one side of a pair instance of ota_core."""
    prefix = f"{CORE}.{pair}.x{side}"
    found = [d for d in devices if d["path"].startswith(prefix) and d["path"][len(prefix):].isdigit()]
    if not found:
        raise CheckError(f"no fingers {side.upper()} under {CORE}.{pair}")
    return found


def rows(devices, name):
    prefix = f"{CORE}.{name}_"
    found = [d for d in devices if d["path"].startswith(prefix) and d["path"][len(prefix):].isdigit()]
    if not found:
        raise CheckError(f"no rows {CORE}.{name}_N")
    return found


def on(group, terminal, net, label):
    for device in group:
        if device["nets"][terminal] != net:
            found = device["nets"][terminal]
            raise CheckError(f"{label}: {device['path']} has {terminal} on {found}, not {net}")
    return group


def groups_of(devices):
    """The devices behind each figure, taken from the netlist by instance
    name and checked against the nets they must sit on."""
    x1, x2, out, y2 = f"{CORE}.x1", f"{CORE}.x2", "out", f"{CORE}.y2"
    nmos = [d for d in devices if d["model"].startswith("sky130_fd_pr__nfet")]
    groups = {
        "m9": fingers(devices, "xm9", "a") + fingers(devices, "xm9", "b"),
        "m2": fingers(devices, "xm2", "a") + fingers(devices, "xm2", "b"),
        "m1": on(fingers(devices, "xm1", "a"), "d", x1, "M1"),
        "m5": on(rows(devices, "xm5"), "g", f"{CORE}.vcmc", "M5"),
        "m7": on(fingers(devices, "xm7", "a") + fingers(devices, "xm7", "b"), "d", f"{CORE}.vcmc", "M7"),
        # Stage 1 at X1: gm of M11 against gds of M9, M1, M2 and M11 and 1/R1.
        # Junction conductances and the pull-down, which is off, are left out.
        "stage1_neg": on(on(fingers(devices, "xm11", "a"), "d", x1, "M11"), "g", x2, "M11"),
        "stage1_pos": [on(fingers(devices, name, "a"), "d", x1, name.upper()[1:])
                       for name in ("xm9", "xm1", "xm2", "xm11")],
        # Stage 2 mirror and bulk-driven pair
        "m9s": on(on(fingers(devices, "xm9s", "a"), "d", out, "M9S"), "g", x1, "M9S"),
        "m10s": on(on(fingers(devices, "xm9s", "b"), "d", y2, "M10S"), "g", x2, "M10S"),
        "m1s": on(on(on(fingers(devices, "xm1s", "a"), "d", out, "M1S"), "g", y2, "M1S"), "b", y2, "M1S"),
        "m4s": on(on(on(fingers(devices, "xm1s", "b"), "d", y2, "M4S"), "g", y2, "M4S"), "b", y2, "M4S"),
        "m11s": on(on(on(rows(devices, "xm11s"), "d", out, "M11S"), "g", x1, "M11S"), "b", y2, "M11S"),
        "m12s": on(on(on(rows(devices, "xm12s"), "d", y2, "M12S"), "g", x2, "M12S"), "b", out, "M12S"),
    }
    vcmc = f"{CORE}.vcmc"
    groups["vcmc"] = [d for d in devices if "fet" in d["model"] and vcmc in d["nets"].values()]
    for required in ("m5", "m7"):
        if not all(d in groups["vcmc"] for d in groups[required]):
            raise CheckError(f"{required.upper()} is not on VCMC")
    for rail in RAILS:
        group = [d for d in nmos if d["nets"]["b"] == RAIL_NETS[rail]]
        if not group:
            raise CheckError(f"no NMOS with its bulk on {RAIL_NETS[rail]}")
        groups[rail] = group
    groups["stage1_pos"] = [d for group in groups["stage1_pos"] for d in group]
    return groups


def source_area(device):
    """n+ area in um2 on the ground net, the NPN's emitter."""
    area = 0.0
    for terminal, size in (("s", "as"), ("d", "ad")):
        if device["nets"][terminal] == "0":
            if size not in device["sizes"]:
                raise CheckError(f"{device['path']}: no {size}")
            area += device["sizes"][size]
    return area


# ----------------------------------------------------------------------------
# Strings of strips
# ----------------------------------------------------------------------------

STRIP = "sky130_fd_pr__res_xhigh_po"


def chains_on(devices, net):
    """Every string of res_xhigh_po strips with one end on net, followed
    through the nodes that join two strips and nothing else, as dicts of
    near net, far net and strips from near to far."""
    attached = {}
    ends = {}
    for device in devices:
        for terminal, name in device["nets"].items():
            attached[name] = attached.get(name, 0) + 1
            if device["model"].startswith(STRIP) and terminal in ("t0", "t1"):
                ends.setdefault(name, []).append(device)

    def far_end(strip, here):
        return strip["nets"]["t1" if strip["nets"]["t0"] == here else "t0"]

    chains = []
    for strip in ends.get(net, []):
        if strip["nets"]["t0"] == strip["nets"]["t1"]:
            continue
        strips = [strip]
        here = far_end(strip, net)
        while here != net and attached[here] == 2 and len(ends.get(here, [])) == 2:
            strips.append(next(s for s in ends[here] if s is not strips[-1]))
            here = far_end(strips[-1], here)
        if here != net:
            chains.append({"near": net, "far": here, "strips": strips})
    return chains


def r1_chain(devices):
    """R1's string from X1 to VX."""
    found = [c for c in chains_on(devices, f"{CORE}.x1")
             if all(s["path"].startswith(f"{CORE}.xr1.") for s in c["strips"])]
    if len(found) != 1 or found[0]["far"] != f"{CORE}.vx":
        raise CheckError(f"{len(found)} strings of R1 run from X1 to VX")
    return found[0]


# ----------------------------------------------------------------------------
# Well nets
# ----------------------------------------------------------------------------

WELL_NETS = (f"{CORE}.vx", f"{CORE}.vcmc", f"{CORE}.y2")


def well_nets(devices):
    """Every net that holds both the gate and the bulk of a PMOS, in the
    order of the netlist."""
    nets = []
    for device in devices:
        terminals = device["nets"]
        if "pfet" in device["model"] and terminals["g"] == terminals["b"] and terminals["b"] not in nets:
            nets.append(terminals["b"])
    for net in WELL_NETS:
        if net not in nets:
            raise CheckError(f"no PMOS with its gate and bulk on {net}")
    return nets


def label_of(net, nets):
    """Short name of a net, its whole path where two short names clash."""
    short = net.split(".")[-1].upper()
    if sum(other.split(".")[-1].upper() == short for other in nets) > 1:
        return net.removeprefix("xdut.").upper()
    return short


def wells_of(devices):
    """For each well net, the devices whose bulk is on it, the FETs whose
    drain or source is on it, and its strings of strips."""
    nets = well_nets(devices)
    fets = [d for d in devices if "fet" in d["model"]]
    wells = {}
    for net in nets:
        wells[net] = {
            "label": label_of(net, nets),
            "bulk": [d for d in fets if d["nets"]["b"] == net],
            "load": [d for d in fets if net in (d["nets"]["d"], d["nets"]["s"])],
            "chains": chains_on(devices, net),
        }
    return wells


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

PROBES = {
    "m9": ("id",), "m2": ("id",), "m1": ("id",), "m5": ("gm",), "m7": ("gm",),
    "stage1_neg": ("gm",), "stage1_pos": ("gds",),
    "m9s": ("gds",), "m10s": ("gds",), "m1s": ("gm", "gmbs", "gds"), "m4s": ("gm", "gmbs", "gds"),
    "m11s": ("gmbs", "gds"), "m12s": ("gmbs", "gds"),
    "vbn": ("id", "ibs", "ibd"), "vnr": ("id", "ibs", "ibd"), "vl": ("id", "ibs", "ibd"),
    "vcmc": (*(f"c{i}{j}" for i in "gdsb" for j in "gdsb"), "cgso", "cgdo", "cgbo", "capbd", "capbs"),
}
WELL_PROBES = {"bulk": ("gbs", "gbd"), "load": ("gm", "gds", "gmbs")}

# Capacitances between two terminals outside the intrinsic matrix
OUTER = {"cgso": "gs", "cgdo": "gd", "cgbo": "gb", "capbd": "bd", "capbs": "bs"}


class Design:
    """The devices of one netlist, their probes and the wrapper cell."""

    def __init__(self, text):
        self.cells = read_cells(text)
        self.wrapper = wrapper(self.cells)
        cells = dict(self.cells)
        cells.update(read_cells("\n".join(self.wrapper)))
        self.devices = flatten(cells, "ota_opcheck", TOP_NETS, "xdut")
        self.groups = groups_of(self.devices)
        self.wells = wells_of(self.devices)

        self.chains = {"r1": dict(r1_chain(self.devices), label="R1")}
        for well in self.wells.values():
            well["chains"] = [self.add_chain(chain) for chain in well["chains"]]
        self.voltages = {}
        for chain in self.chains.values():
            for net in (chain["near"], chain["far"]):
                self.voltages.setdefault(net, f"n{len(self.voltages)}")

        self.probes = {}
        sets = [(self.groups[group], figures) for group, figures in PROBES.items()]
        sets += [(well[part], figures) for well in self.wells.values() for part, figures in WELL_PROBES.items()]
        for devices, figures in sets:
            for device in devices:
                for figure in figures:
                    key = (device["path"], figure)
                    if key not in self.probes:
                        self.probes[key] = f"p{len(self.probes)}"

    def add_chain(self, chain):
        name = f"s{len(self.chains) - 1}"
        self.chains[name] = dict(chain, label=f"the string from {chain['near']} to {chain['far']}")
        return name

    def probe_lines(self):
        lines = []
        for (path, figure), name in self.probes.items():
            model = next(d["model"] for d in self.devices if d["path"] == path)
            lines.append(f"let {name} = @m.{path}.m{model}[{figure}]")
            lines.append(f"print {name}")
        for name, chain in self.chains.items():
            # The kit's res_xhigh_po holds its head resistor rend1 on the
            # strip's first terminal, a plain resistor whose current is a probe
            lines.append(f"let i_{name} = @r.{chain['strips'][0]['path']}.x0.rend1[i]")
            lines.append(f"print i_{name}")
        for net, name in self.voltages.items():
            lines.append(f"let {name} = v({net})")
            lines.append(f"print {name}")
        return lines

    def deck(self, pdk_root, corner, netlist):
        lines = DECK.read_text().splitlines()
        body = []
        for line in lines[1:]:
            body += self.probe_lines() if line.strip() == "@probes@" else [line]
        return "\n".join([f"{lines[0]} at {corner['name']}", *model_lines(pdk_root, corner),
                          f".include {netlist}", *self.wrapper, *body]) + "\n"

    def expected(self):
        """Every figure the deck prints, with what it stands for."""
        expected = {name: name for name in PORT_FIGURES}
        expected.update({name: f"{figure} of {path}" for (path, figure), name in self.probes.items()})
        expected.update({f"i_{name}": f"current of {chain['strips'][0]['path']}"
                         for name, chain in self.chains.items()})
        expected.update({name: f"voltage of {net}" for net, name in self.voltages.items()})
        return expected


PORT_FIGURES = ("i_vdd", "i_ref", "i_core", "v_vbn", "v_vnr", "v_vl", "v_x1", "v_x2", "v_vx",
                "v_out", "v_y2", "npn_vbn", "npn_vnr", "npn_vl")


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def parse(text, expected, label):
    """Every expected 'name = value' line of a run, once each; expected
    maps each name to what it stands for."""
    match = LOG_ERROR.search(text)
    if match:
        line = text[match.start():].splitlines()[0].strip()
        raise CheckError(f"{label}: ngspice reported '{line}'")
    found = {}
    wanted = set(expected)
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) < 2 or words[0] not in wanted or words[1] != "=":
            continue
        figure = FIGURE.match(line.strip())
        if not figure:
            raise CheckError(f"{label}, line {number}: garbled line '{line.strip()}'")
        name, value = figure.groups()
        if name in found:
            raise CheckError(f"{label}, line {number}: {name} printed twice")
        found[name] = float(value)
        if not math.isfinite(found[name]):
            raise CheckError(f"{label}, line {number}: {name} is {value}")
    missing = [expected[name] for name in expected if name not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise CheckError(f"{label}: {shown} missing from the run")
    return found


def node_capacitance(device, net, value):
    """Capacitance of one device at a net, with every other net held: the
    intrinsic matrix over the terminals on the net, and the overlap and
    junction capacitances that join them to a terminal off it."""
    inside = [terminal for terminal, name in device["nets"].items() if name == net]
    capacitance = sum(value(f"c{i}{j}") for i in inside for j in inside)
    for figure, (first, second) in OUTER.items():
        if (first in inside) != (second in inside):
            capacitance += value(figure)
    return capacitance


def node_conductance(device, net, value):
    """Conductance of one FET at a net, with every other net held. Drain
    current is gm vgs + gds vds + gmbs vbs, and the net's own entry is its
    change with the net's voltage, counted at the drain and the source."""
    on = {terminal: int(name == net) for terminal, name in device["nets"].items()}
    inward = on["d"] - on["s"]
    return inward * (value("gm") * (on["g"] - on["s"]) + value("gds") * inward
                     + value("gmbs") * (on["b"] - on["s"]))


def junction_conductance(device, net, value):
    """Conductance of the junctions from a bulk on net to a source or drain
    off it; a junction with both ends on the net carries no signal."""
    return sum(value(figure) for terminal, figure in (("s", "gbs"), ("d", "gbd"))
               if device["nets"][terminal] != net)


def figures_of(design, raw):
    """The operating-point figures of one corner from its raw values."""

    def value(device, figure):
        return raw[design.probes[(device["path"], figure)]]

    def total(group, figure, absolute=False):
        values = [value(d, figure) for d in design.groups[group]]
        return sum(abs(v) for v in values) if absolute else sum(values)

    def ratio(numerator, denominator, what):
        if denominator == 0:
            raise CheckError(f"{what}: zero denominator")
        return numerator / denominator

    def resistance(name):
        chain = design.chains[name]
        strip = chain["strips"][0]
        current = raw[f"i_{name}"] if strip["nets"]["t0"] == chain["near"] else -raw[f"i_{name}"]
        if not abs(current) >= RESISTOR_CURRENT:
            raise CheckError(f"{current:.3g} A through {chain['label']}, too little to measure it")
        ohms = (raw[design.voltages[chain["near"]]] - raw[design.voltages[chain["far"]]]) / current
        if not ohms > 0:
            raise CheckError(f"{chain['label']} reads {ohms:.4g} Ohm")
        return ohms

    figures = {
        "vbn": raw["v_vbn"], "vnr": raw["v_vnr"], "vl": raw["v_vl"],
        "x_level": (raw["v_x1"] + raw["v_x2"]) / 2,
        "y2": raw["v_y2"],
        "cancel": ratio(total("m2", "id", True), total("m9", "id", True), "I(M2)/I(M9)"),
        "i_m1": total("m1", "id", True),
        "iq": raw["i_vdd"] + raw["i_ref"],
        "i_core": raw["i_core"],
        "i_bias": raw["i_vdd"] - raw["i_core"],
        "i_ref": raw["i_ref"],
    }

    # Stage 1 at X1
    figures["r1"] = resistance("r1")
    figures["stage1_gneg"] = total("stage1_neg", "gm")
    figures["stage1_gpos"] = total("stage1_pos", "gds") + 1 / figures["r1"]
    figures["stage1_ratio"] = ratio(figures["stage1_gneg"], figures["stage1_gpos"], "stage1")

    # Stage 2 at OUT through the mirror
    # OUT moves M12S's bulk, M12S moves Y2 by gmbs12/g_Y2 of OUT's swing, and
    # Y2 returns to OUT through M1S and through M11S's bulk. M1S and M4S have
    # their bulks on their gates, so each acts with gm + gmbs. The wells'
    # junctions and the pull-downs are left out of g_Y2 and g_OUT.
    figures["g_y2"] = (total("m4s", "gm") + total("m4s", "gmbs") + total("m4s", "gds")
                       + total("m10s", "gds") + total("m12s", "gds"))
    figures["mirror"] = ratio(total("m1s", "gm") + total("m1s", "gmbs"), figures["g_y2"], "mirror gain")
    figures["y2_share"] = ratio(total("m12s", "gmbs"), figures["g_y2"], "Y2 share")
    figures["stage2_gneg"] = (total("m12s", "gmbs") * figures["mirror"]
                              + total("m11s", "gmbs") * figures["y2_share"])
    figures["stage2_gpos"] = total("m9s", "gds") + total("m1s", "gds") + total("m11s", "gds")
    figures["stage2_ratio"] = ratio(figures["stage2_gneg"], figures["stage2_gpos"], "stage2")

    # Rail currents
    for rail in RAILS:
        drain = total(rail, "id", True)
        junction = total(rail, "ibs") + total(rail, "ibd")
        area = sum(source_area(d) for d in design.groups[rail])
        figures[f"{rail}_junction"] = ratio(junction, drain, f"{rail} junction share")
        figures[f"{rail}_npn"] = ratio(raw[f"npn_{rail}"] * area, drain, f"{rail} NPN share")
        figures[f"{rail}_share"] = figures[f"{rail}_junction"] + figures[f"{rail}_npn"]

    # Well junctions over the net's own conductance
    # The net's conductance is the sum over its FETs of node_conductance (gds
    # where the drain is on it, gm + gds of a diode, gmbs where the bulk is
    # on it too), plus 1/R of each string of strips from it to the next net.
    # The junctions take every well and tub on the net, NMOS ones included.
    figures["wells"] = {}
    for net, well in design.wells.items():
        junction = sum(junction_conductance(d, net, lambda figure, d=d: value(d, figure)) for d in well["bulk"])
        load = sum(node_conductance(d, net, lambda figure, d=d: value(d, figure)) for d in well["load"])
        load += sum(1 / resistance(name) for name in well["chains"])
        figures["wells"][well["label"]] = ratio(junction, load, f"{well['label']} well share")

    # VCMC pole from the operating point's capacitances, every other net held
    figures["c_vcmc"] = sum(node_capacitance(d, f"{CORE}.vcmc", lambda figure, d=d: value(d, figure))
                            for d in design.groups["vcmc"])
    figures["gm5"] = total("m5", "gm")
    figures["f_vcmc"] = ratio(figures["gm5"], 2 * math.pi * figures["c_vcmc"], "VCMC pole")
    return figures


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def extreme(values, largest=True):
    """Corner and value of the largest (or least) of {corner: value}; a
    value that is not a number is taken as the worst."""
    if not values:
        raise CheckError("no corners")
    for corner, value in values.items():
        if not math.isfinite(value):
            return corner, value
    pick = max if largest else min
    corner = pick(values, key=values.get)
    return corner, values[corner]


def misses(results, criterion):
    """Every figure past its bound under one criterion, by corner."""
    found = []
    if criterion == "rails":
        for rail in RAILS:
            values = {corner: figures[rail] for corner, figures in results.items()}
            for corner, value in dict([extreme(values, False), extreme(values, True)]).items():
                if not RAIL_LOW <= value <= RAIL_HIGH:
                    found.append(f"{rail.upper()} {value:.4f} V at {corner}, "
                                 f"outside {RAIL_LOW} to {RAIL_HIGH} V")
    elif criterion == "vl_spare":
        low, high = RAIL_LOW + VL_SPARE, RAIL_HIGH - VL_SPARE
        values = {corner: figures["vl"] for corner, figures in results.items()}
        for corner, value in dict([extreme(values, False), extreme(values, True)]).items():
            if not low <= value <= high:
                found.append(f"VL {value:.4f} V at {corner}, outside {low:.2f} to {high:.2f} V")
    elif criterion == "x_level":
        for corner, figures in results.items():
            offset = figures["x_level"] - VCM
            if not abs(offset) <= X_LEVEL_BOUND:
                found.append(f"X level {figures['x_level']:.4f} V at {corner}, "
                             f"{1000 * offset:+.1f} mV from {VCM} V against {1000 * X_LEVEL_BOUND:.0f} mV")
    elif criterion == "stage1_ratio":
        for corner, figures in results.items():
            if not figures["stage1_ratio"] <= STAGE1_BOUND:
                found.append(f"stage 1 ratio {figures['stage1_ratio']:.3f} at {corner}, over {STAGE1_BOUND}")
    elif criterion == "stage2_ratio":
        corner, value = extreme({c: f["stage2_ratio"] for c, f in results.items()})
        if not value <= STAGE2_BOUND:
            found.append(f"stage 2 ratio {value:.3f} at its strongest corner {corner}, over {STAGE2_BOUND}")
    elif criterion == "rail_share":
        for rail in RAILS:
            for corner, figures in results.items():
                if not figures[f"{rail}_share"] <= SHARE_BOUND:
                    found.append(f"{rail.upper()} share {100 * figures[f'{rail}_share']:.2f} % at {corner} "
                                 f"(junction {100 * figures[f'{rail}_junction']:.2f} %, "
                                 f"NPN {100 * figures[f'{rail}_npn']:.3f} %), over {100 * SHARE_BOUND:g} %")
    elif criterion == "well_share":
        for corner, figures in results.items():
            if not figures["wells"]:
                raise CheckError(f"no well nets at {corner}")
            for net, value in figures["wells"].items():
                if not value <= WELL_BOUND:
                    found.append(f"{net} well share {100 * value:.2f} % at {corner}, over {100 * WELL_BOUND:g} %")
    else:
        raise CheckError(f"unknown criterion '{criterion}'")
    return found


def worst_well(figures):
    """Net and value of the greatest well share of one corner."""
    if not figures["wells"]:
        raise CheckError("no well nets")
    return extreme(figures["wells"])


def judge(results):
    if set(results) != set(CORNERS):
        absent = sorted(set(CORNERS) - set(results))
        raise CheckError(f"no results at {', '.join(absent)}")
    return {criterion: misses(results, criterion) for criterion in CRITERIA}


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def percent(value):
    return f"{100 * value:.3f}"


TABLES = (
    ("Levels and currents", (
        ("`VBN` (V)", lambda f: f"{f['vbn']:.3f}"),
        ("`VNR` (V)", lambda f: f"{f['vnr']:.3f}"),
        ("`VL` (V)", lambda f: f"{f['vl']:.3f}"),
        ("X level (mV)", lambda f: f"{1000 * (f['x_level'] - VCM):+.1f}"),
        ("Y2 (V)", lambda f: f"{f['y2']:.3f}"),
        ("I(M2)/I(M9)", lambda f: f"{f['cancel']:.3f}"),
        ("I(M1) (nA)", lambda f: f"{1e9 * f['i_m1']:.1f}"),
        ("Iq (uA)", lambda f: f"{1e6 * f['iq']:.2f}"),
        ("Core (uA)", lambda f: f"{1e6 * f['i_core']:.2f}"),
        ("Bias from `VDD` (uA)", lambda f: f"{1e6 * f['i_bias']:.2f}"),
        ("`IREF` (uA)", lambda f: f"{1e6 * f['i_ref']:.3f}"),
    )),
    ("Conductances at the outputs and the VCMC pole", (
        ("R1 (MOhm)", lambda f: f"{1e-6 * f['r1']:.3f}"),
        ("gm M11 (nS)", lambda f: f"{1e9 * f['stage1_gneg']:.1f}"),
        ("g at X1 (nS)", lambda f: f"{1e9 * f['stage1_gpos']:.1f}"),
        ("Stage 1 ratio", lambda f: f"{f['stage1_ratio']:.3f}"),
        ("g at Y2 (nS)", lambda f: f"{1e9 * f['g_y2']:.1f}"),
        ("Mirror gain", lambda f: f"{f['mirror']:.3f}"),
        ("Y2 per `OUT`", lambda f: f"{f['y2_share']:.4f}"),
        ("g neg at `OUT` (nS)", lambda f: f"{1e9 * f['stage2_gneg']:.2f}"),
        ("g at `OUT` (nS)", lambda f: f"{1e9 * f['stage2_gpos']:.1f}"),
        ("Stage 2 ratio", lambda f: f"{f['stage2_ratio']:.3f}"),
        ("Worst well", lambda f: worst_well(f)[0]),
        ("Well share (%)", lambda f: f"{100 * worst_well(f)[1]:.2f}"),
        ("gm M5 (uS)", lambda f: f"{1e6 * f['gm5']:.2f}"),
        ("C at VCMC (fF)", lambda f: f"{1e15 * f['c_vcmc']:.0f}"),
        ("VCMC pole (MHz)", lambda f: f"{1e-6 * f['f_vcmc']:.2f}"),
    )),
    ("Bulk current over drain current, in per cent", tuple(
        (f"`{rail.upper()}` {part}", lambda f, key=f"{rail}_{part.lower()}": percent(f[key]))
        for rail in RAILS for part in ("Junction", "NPN", "Share"))),
)


def well_columns(results):
    """A column per well net, in the order the runs found them."""
    nets = []
    for figures in results.values():
        nets += [net for net in figures["wells"] if net not in nets]
    return tuple((net, lambda f, net=net: percent(f["wells"][net]) if net in f["wells"] else "-")
                 for net in nets)


def table(results):
    """One markdown table per group of figures, a row per corner."""
    blocks = []
    wells = ("Well junction conductance over the net's conductance, in per cent", well_columns(results))
    for title, columns in (*TABLES, wells):
        lines = [f"{title}:", "", "| Corner | " + " | ".join(name for name, _ in columns) + " |",
                 "|---" * (len(columns) + 1) + "|"]
        for corner in CORNERS:
            if corner in results:
                cells = [cell(results[corner]) for _, cell in columns]
                lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        blocks.append("\n".join(lines) + "\n")
    return "\n".join(blocks)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_corner(out, pdk_root, kind, name, spice=SPICE):
    corner = CORNERS[name]
    netlist = netlist_of(kind, corner, spice)
    design = Design(netlist.read_text())
    folder = out / kind / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "opcheck.sp").write_text(design.deck(pdk_root, corner, netlist.resolve()))
    run = subprocess.run(["ngspice", "-b", "opcheck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise CheckError(f"{kind} {name}: ngspice exited with {run.returncode}")
    raw = parse(run.stdout + run.stderr, design.expected(), f"{kind} {name}")
    return figures_of(design, raw)


def run_all(out, pdk_root, kind, jobs=2, spice=SPICE):
    """Every corner of one netlist kind, at most jobs ngspice runs at once."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_corner, out, pdk_root, kind, name, spice) for name in CORNERS}
        return {name: future.result() for name, future in futures.items()}


def report(kind, results, verdict):
    lines = [f"Operating point, {kind} netlist", "", table(results)]
    for criterion, found in verdict.items():
        lines.append(f"{criterion}: " + ("pass" if not found else "MISS " + "; ".join(found)))
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--netlist", choices=("plain", "tc"), default="plain")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv[1:])
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not (pathlib.Path(pdk_root) / "sky130A/libs.tech/combined").is_dir():
        print("opcheck.py: PDK_ROOT does not hold sky130A", file=sys.stderr)
        return 1
    try:
        results = run_all(args.out, pdk_root, args.netlist, args.jobs)
        verdict = judge(results)
    except CheckError as error:
        print(f"opcheck.py: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / f"{args.netlist}.json").write_text(json.dumps(results, indent=1) + "\n")
    print(report(args.netlist, results, verdict))
    return 1 if any(verdict.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
