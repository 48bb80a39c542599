"""Command benches that signoff runs on an extracted cell, with the resistor coefficient restored.

signoff runs the command once for each corner point and sample, with SIGNOFF_* set. The script
takes an xschem deck, puts the point's header and the extracted netlist, every res_xhigh_po
lengthened or shortened for the point's temperature, in place of the deck's hand-run model and
cell lines, runs ngspice on one thread in the point's folder and prints the bench's figures.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import netlist, sizing, spice

ROOT = Path.cwd()
DESIGN = Path("design/scsr_dac.toml")
SIZES = Path("design/scsr_dac.sizes.json")
MIM_UNIT = Path("build/layout/mim_unit.spice")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
CORNERS = {"low": "low", "typ": "typical", "typical": "typical", "high": "high"}
HAND_RUN = re.compile(r"(?im)^\s*(\.lib\s.*|\.include\s+\S*/build/netlist/\S+)\s*$")
XHIGH = re.compile(r"(?im)^x\S*\s.*\bsky130_fd_pr__res_xhigh_po\w*")
ERROR = re.compile(r"(?im)^\s*error\b.*$|^.*\bmeasure\b.*\bfailed\b.*$|^.*\bmeas\b.*\bfailed\b.*$")
OPERATING_POINT = re.compile(r"(?m)^Initial Transient Solution\s*$")
OVERFLOW = re.compile(r"(?i)^\s*error:\s*[-+0-9.e]+, [-+0-9.e]+ out of range for \^\s*$")
CAPACITOR = re.compile(r"(?im)^c\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([a-z]*)\s*$")
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
# KLU took a quarter of the time of ngspice's default solver on the extracted phase cell, with
# the same measures to the last printed digit.
SOLVER = ".options klu"
# KLU can stop at the first time point of a transient from an operating point that it found
# through gmin stepping; the extracted DAC did so at ff_1v98, 125 C and in one mismatch sample,
# where ngspice's own solver ran the same deck through. Such a run goes once more on that solver.
FALLBACK = ".options sparse"
FIRST_STEP = re.compile(r"(?i)timestep too small; initial timepoint")
# conduction gaps are picked farthest from the middle of their 0 to 100 ps window
GAP_CENTRE = 50e-12
# the halves at t_M, by the way that their top plates move
HALVES_AT_T_M = ("rising", "falling")


class BenchError(RuntimeError):
    """A bench that can't run or can't be read: never a pass."""


# the point

def point(environ):
    names = ("DIR", "HEADER", "NETLIST", "TEMP", "RES", "CAP")
    missing = [f"SIGNOFF_{name}" for name in names if not environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    found = {name.lower(): environ[f"SIGNOFF_{name}"] for name in names}
    try:
        found["temp"] = float(found["temp"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {found['temp']!r}") from None
    for key in ("res", "cap"):
        if found[key].lower() not in CORNERS:
            raise BenchError(f"SIGNOFF_{key.upper()} is {found[key]!r}, not low, typical or high")
        found[key] = CORNERS[found[key].lower()]
    return found


# the deck

def restore(text, design, temp, corner):
    """The netlist with every res_xhigh_po_1p41 restored to temp; any other res_xhigh_po is an error."""
    total = len(XHIGH.findall(text))
    if total == 0:
        raise BenchError("the netlist has no res_xhigh_po, so there is no coefficient to restore")
    restored, count = spice.restore_temperature(text, design, temp, corner)
    if count != total:
        raise BenchError(f"{total - count} of {total} res_xhigh_po lines could not be restored")
    return restored


def assemble(deck, header, cells, root):
    """The deck with the header and the cells after its title, its hand-run lines out, and the header's
    parameters stated again at the end so that they override the deck's defaults."""
    lines = deck.splitlines()
    if not lines or lines[0].lstrip().startswith("."):
        raise BenchError("the deck has no title line")
    body = HAND_RUN.sub("* dropped by the bench script", "\n".join(lines[1:])).replace("$ROOT", str(root))
    ending = re.search(r"(?im)^\s*\.end\s*$", body)
    if not ending:
        raise BenchError("the deck has no .end line")
    params = "\n".join(line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param"))
    return (f"{lines[0]}\n.include {header}\n.include {cells}\n{SOLVER}\n{body[:ending.start()]}"
            f"* header parameters again, after the deck's defaults\n{params}\n.end\n")


def settled(log):
    """The log without the overflows of the operating point's rejected steps.

    With KLU, ngspice's first Newton steps or gmin steps can take a node far enough that the
    kit's voltage coefficient of a res_xhigh_po body overflows; it then tries the next way,
    and a log that goes on to the initial transient solution has a converged operating point.
    Every other error, and every error after that solution, stays.
    """
    solved = OPERATING_POINT.search(log)
    if not solved:
        return log
    before = "\n".join(line for line in log[:solved.start()].splitlines() if not OVERFLOW.match(line))
    return before + log[solved.start():]


def ngspice(folder, deck, name):
    log_path = folder / f"{name}.log"
    log_path.unlink(missing_ok=True)
    (folder / f"{name}.spice").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.spice"], cwd=folder,
                              capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise BenchError("ngspice is not on the path") from None
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    return done, log + done.stdout + done.stderr


def run(folder, deck, name="bench", optional=()):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    done, log = ngspice(folder, deck, name)
    if done.returncode and FIRST_STEP.search(log) and SOLVER in deck:
        (folder / f"{name}.klu.log").write_text(log)
        done, log = ngspice(folder, deck.replace(SOLVER, FALLBACK), name)
    errors = [line for line in ERROR.findall(settled(log)) if not any(re.search(rf"\b{name}\b", line) for name in optional)]
    if done.returncode or errors:
        raise BenchError(f"ngspice failed (exit {done.returncode}): {errors[0].strip() if errors else log[-400:]}")
    return log


def measures(log, names):
    try:
        return spice.values(log, names)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None


# picks

def farthest(values, centre):
    """The value farthest from centre; the first of a tie."""
    if not values:
        raise BenchError("nothing to pick from")
    return max(values, key=lambda value: abs(value - centre))


def greatest(values):
    if not values:
        raise BenchError("nothing to pick from")
    return max(values)


def least(values):
    if not values:
        raise BenchError("nothing to pick from")
    return min(values)


# core bench

def core_names(segments):
    names = ["qref"]
    for bit in netlist.MEASURED:
        tag = f"b{bit}"
        names += [f"ireset_{tag}", f"peak_{tag}", f"tpeak_{tag}", f"start_{tag}", f"tail_start_{tag}",
                  f"tail_end_{tag}", f"tail_from_{tag}", f"tail_to_{tag}", f"plate_{tag}_drive"]
        names += [f"{name}_{half}_{tag}" for half in netlist.HALVES for name in ("q", "settle")]
        for k in range(1, segments + 1):
            names += [f"sw{k}_{tag}_switch", f"sw{k}_{tag}_resistor", f"seg{k}_{tag}_volts", f"seg{k}_{tag}_amps"]
    return names


def segment_networks(sizes):
    """Each segment's network from top plate to output, from the drawn resistors and the switches at tt."""
    branches = [branch["resistor_ohm"] + branch["switch_ohm"] for branch in sizes["branches"]]
    networks = [1 / sum(1 / ohms for ohms in branches[:k]) for k in range(1, len(branches))]
    return networks + [branches[-1]]


def core_figures(values, sizes):
    """The core bench's figures from its measures: each period's, and the worst of both periods and halves."""
    period = sizes["timing"]["period_ns"] * 1e-9
    units, step = sizes["capacitor"]["units_per_half"], sizes["step_v"]
    segments = len(sizes["branches"])
    qref = abs(values["qref"])
    if qref == 0:
        raise BenchError("the reference unit took no charge")
    networks = segment_networks(sizes)
    figures, each = {}, {key: [] for key in ("charge", "supp", "settle", "switch", "plate", "segment", "peak", "tail")}
    for bit in netlist.MEASURED:
        tag = f"b{bit}"
        sign = -1.0 if bit else 1.0
        charge = {half: values[f"q_{half}_{tag}"] for half in netlist.HALVES}
        q = charge["p"] - charge["n"]
        figures[f"charge_ratio_{tag}"] = sign * q / (2 * units * qref)
        figures[f"charge_p_{tag}"] = sign * charge["p"] / (units * qref)
        figures[f"charge_n_{tag}"] = -sign * charge["n"] / (units * qref)
        if values[f"ireset_{tag}"] == 0:
            raise BenchError(f"no current at the reset edge in the period of bit {bit}")
        figures[f"supp_db_{tag}"] = 20 * math.log10(2 * abs(q) / (period * abs(values[f"ireset_{tag}"])))
        each["charge"].append(figures[f"charge_ratio_{tag}"])
        each["supp"].append(figures[f"supp_db_{tag}"])
        each["peak"].append((abs(values[f"peak_{tag}"]), values[f"tpeak_{tag}"] - values[f"start_{tag}"], abs(q)))
        ratio = values[f"tail_start_{tag}"] / values[f"tail_end_{tag}"]
        if ratio <= 1:
            raise BenchError(f"the tail does not decay in the period of bit {bit}")
        each["tail"].append((values[f"tail_to_{tag}"] - values[f"tail_from_{tag}"]) / math.log(ratio))
        for half in netlist.HALVES:
            figures[f"settle_{half}_{tag}"] = values[f"settle_{half}_{tag}"] / step
            each["settle"].append(abs(figures[f"settle_{half}_{tag}"]))

        # the rising half's switches, drive and segment networks
        resistors, measured = [], []
        for k in range(1, segments + 1):
            resistor = abs(values[f"sw{k}_{tag}_resistor"])
            amps = values[f"seg{k}_{tag}_amps"]
            if resistor == 0 or amps == 0:
                raise BenchError(f"no current in branch or segment {k} in the period of bit {bit}")
            resistors.append(resistor)
            each["switch"].append(abs(values[f"sw{k}_{tag}_switch"]) / resistor)
            measured.append(values[f"seg{k}_{tag}_volts"] / amps)
        each["plate"].append(abs(values[f"plate_{tag}_drive"]) / resistors[-1])
        for k in range(2, segments + 1):
            each["segment"].append(abs(measured[k - 1] / measured[0] / (networks[k - 1] / networks[0]) - 1))

    peak, time, charge = max(each["peak"], key=lambda entry: entry[0])
    figures.update({
        "charge_ratio": farthest(each["charge"], 1.0),
        "supp_db": least(each["supp"]),
        "supp_err_db": greatest([abs(value - sizes["model"]["supp_db"]) for value in each["supp"]]),
        "settle_error": greatest(each["settle"]),
        "switch_ratio": greatest(each["switch"]),
        "plate_ratio": greatest(each["plate"]),
        "segment_error": greatest(each["segment"]),
        "peak_ua": peak * 1e6,
        "peak_tq": peak * period / charge,
        "tpeak_ns": time * 1e9,
        "tail_ns": greatest(each["tail"]) * 1e9,
    })
    return figures


# coupling of the bottom plates to the top-plate side

def _farads(number, unit):
    unit = unit.lower()
    if unit not in SCALE:
        raise BenchError(f"a capacitor value ends in {unit!r}")
    return float(number) * SCALE[unit]


def _net(node):
    name = node.lower().split("__")[0]
    return name.rsplit(".", 1)[-1]


def side(net, segments):
    """The half whose top-plate side (top plate, branch nodes, output) a net is on, or None."""
    for half in netlist.HALVES:
        if net in {f"top{half}", f"out{half}", *(f"m{half}{k}" for k in range(1, segments + 1))}:
            return half
    return None


def side_coupling_f(text, net, segments):
    """Parasitic capacitance from every piece of one net to each half's top-plate side: {half: farads}."""
    found = {half: 0.0 for half in netlist.HALVES}
    for a, b, number, unit in CAPACITOR.findall(text):
        for one, other in ((_net(a), _net(b)), (_net(b), _net(a))):
            half = side(other, segments)
            if one == net and half:
                found[half] += _farads(number, unit)
    return found


def plate_coupling_f(text, segments):
    """Parasitic capacitance from each half's bottom plate to each half's top-plate side, summed over
    every piece of every net: {(bottom half, side half): farads}."""
    if not CAPACITOR.search(text):
        raise BenchError("the netlist has no parasitic capacitors")
    return {(bottom, half): farads for bottom in netlist.HALVES
            for half, farads in side_coupling_f(text, f"bot{bottom}", segments).items()}


def net_capacitance_f(text, net):
    """All parasitic capacitance on every piece of one net."""
    return sum(_farads(number, unit) for a, b, number, unit in CAPACITOR.findall(text) if net in (_net(a), _net(b)))


def overcount_f(text):
    """Magic's capacitance between the plates of one drawn MIM unit, as a lone unit extracts."""
    values = [_farads(number, unit) for a, b, number, unit in CAPACITOR.findall(text)
              if {_net(a), _net(b)} == {"top", "bot"}]
    if not values:
        raise BenchError("the lone MIM unit's extraction has no capacitor between its plates")
    return sum(values)


def coupling_pct(coupling, overcount, units, unit_f):
    """Extra differential charge from the bottom plates' coupling beyond the MIM, in percent of C."""
    own = coupling[("p", "p")] + coupling[("n", "n")]
    cross = coupling[("p", "n")] + coupling[("n", "p")]
    return 100 * ((own - cross) / 2 - units * overcount) / (units * unit_f)


# entry

BENCH_INCLUDE = re.compile(r"(?im)^(\s*\.include\s+)(\S*/build/bench/(\S+))\s*$")


def restore_includes(deck, design, where, references):
    """The deck with each bench file that it includes copied into the run's folder with its
    res_xhigh_po restored; the count of restored resistors in the deck and those files."""
    total = 0

    def copy(match):
        nonlocal total
        text = Path(match[2]).read_text()
        restored, count = spice.restore_temperature(text, design, where["temp"], where["res"])
        if count != len(XHIGH.findall(text)):
            raise BenchError(f"{match[2]}: a res_xhigh_po could not be restored")
        total += count
        target = Path(where["dir"]) / f"restored.{match[3]}"
        target.write_text(restored)
        return f"{match[1]}{target}"

    deck = BENCH_INCLUDE.sub(copy, deck)
    deck, count = spice.restore_temperature(deck, design, where["temp"], where["res"])
    return deck, total + count


RESISTOR_ENDS = re.compile(r"(?im)^x\S*\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po\w*")


# the lines of a bench file that need the core's inner nets by name
INNER = re.compile(rf"{re.escape(netlist.CORE)}\.|\bacross_")


def branch_ends(cells):
    """The far end of every res_xhigh_po whose other end is on OUTP or OUTN: the branch nodes,
    found by what they connect to, so that an extraction that lost the schematic's names has them."""
    found = set()
    for a, b in RESISTOR_ENDS.findall(cells):
        for one, other in ((a, b), (b, a)):
            if _net(one) in ("outp", "outn") and _net(other) not in ("outp", "outn"):
                found.add(other)
    return sorted(found)


def flatten_probes(deck, where, cells, level):
    """The deck with each bench file that it includes copied into the run's folder, for a flat
    extraction. Its probes of the core's inner nets are renamed as the extraction flattens them
    (xcore/TOPP becomes xcore_topp). An extraction that lost those names, as that of a layout
    fault does, keeps only the figures of the top cell's ports and labels, and every branch node
    starts at level."""
    if re.search(r"(?im)^\.subckt\s+scsr_core\b", cells):
        return deck
    named = bool(re.search(r"(?im)\bxcore_top[pn](?:__|\b)", cells))
    ends = branch_ends(cells)
    if not ends:
        raise BenchError("the netlist holds neither the core's subcircuit nor a resistor on OUTP or OUTN")

    def copy(match):
        text = Path(match[2]).read_text()
        if named:
            text = text.replace(f"{netlist.CORE}.", f"{netlist.CORE}_")
        else:
            text = "\n".join(line for line in text.splitlines() if not INNER.search(line)) + "\n"
        starts = "".join(f".ic v(xdut.{node})={level}\n" for node in ends)
        target = Path(where["dir"]) / f"flat.{match[3]}"
        target.write_text(f"* branch nodes at the operating point\n{starts}{text}")
        return f"{match[1]}{target}"

    return BENCH_INCLUDE.sub(copy, deck)


def simulate(deck_path, where, design, name, references=0, optional=(), inner=None):
    """One run of a deck at the point, on the point's netlist with the coefficient restored; the log.

    A deck that carries its own res_xhigh_po references has them restored as well, and must
    hold exactly that many. A deck that probes the core inside the top cell (inner, the
    branch nodes' starting level) has its probes named as the netlist names them.
    """
    cells = Path(where["netlist"]).read_text()
    restored = Path(where["dir"]) / "cells.restored.spice"
    restored.write_text(restore(cells, design, where["temp"], where["res"]))
    deck = assemble(Path(deck_path).read_text(), where["header"], restored, ROOT)
    if references:
        deck, count = restore_includes(deck, design, where, references)
        if count != references:
            raise BenchError(f"the bench holds {count} res_xhigh_po references, not {references}")
    if inner is not None:
        deck = flatten_probes(deck, where, cells, inner)
    return run(where["dir"], deck, name, optional)


def core(deck_path, environ):
    where = point(environ)
    design = sizing.load_design(DESIGN)
    sizes = netlist.read_sizes(SIZES)
    if not MIM_UNIT.exists():
        raise BenchError(f"{MIM_UNIT} is not built; run make layout")
    log = simulate(deck_path, where, design, "core")
    figures = core_figures(measures(log, core_names(len(sizes["branches"]))), sizes)
    coupling = plate_coupling_f(Path(where["netlist"]).read_text(), len(sizes["branches"]))
    capacitor = sizes["capacitor"]
    figures["coupling_pct"] = coupling_pct(coupling, overcount_f(MIM_UNIT.read_text()), capacitor["units_per_half"],
                                           capacitor["unit_ff"] * 1e-15)
    return figures


# phases bench

PHASES_NAMES = ["ref_amps", "ref_charge", "idd"] + [f"vx_{level}" for level in netlist.THRESHOLDS]


def _period_values(values, tag):
    return {key[: -len(tag) - 1]: value for key, value in values.items() if key.endswith(f"_{tag}")}


def conduction_gaps(got, segments, bench, tag):
    """A period's conduction gaps at T/4 and T, and at t_M for either half: {key: [seconds]}."""
    group = lambda prefix: [value for key, value in got.items() if key.startswith(prefix)]
    gaps = {}
    for key, off, on in (("t4", "off4_", "on4_"), ("t", "offt_", "ont_")):
        offs, ons = group(off), group(on)
        if not offs or not ons:
            raise BenchError(f"the {bench} bench printed no conduction instants {off}* or {on}* for {tag}")
        gaps[key] = [least(ons) - greatest(offs)]
    for half in HALVES_AT_T_M:
        if f"onm_g{segments}_{half}" not in got:
            raise BenchError(f"the {bench} bench printed no onm_g{segments}_{half}_{tag}")
        offs = [got[f"offm_g{k}_{half}"] for k in range(1, segments) if f"offm_g{k}_{half}" in got]
        gaps[f"tm_{half}"] = [got[f"onm_g{segments}_{half}"] - greatest(offs)]
    gaps["tm"] = gaps["tm_rising"] + gaps["tm_falling"]
    return gaps


def gap_figures(each):
    """The gaps' figures: each window's farthest from its middle, each half's at t_M, and the least at t_M."""
    return {"gap_t4_ps": farthest(each["t4"], GAP_CENTRE) * 1e12, "gap_tm_ps": farthest(each["tm"], GAP_CENTRE) * 1e12,
            "gap_tm_rising_ps": farthest(each["tm_rising"], GAP_CENTRE) * 1e12,
            "gap_tm_falling_ps": farthest(each["tm_falling"], GAP_CENTRE) * 1e12,
            "gap_tm_min_ps": least(each["tm"]) * 1e12, "gap_t_ps": farthest(each["t"], GAP_CENTRE) * 1e12}


def phases_figures(values, sizes, design, vdd):
    """The phases bench's figures from its measures, each the worst of the two measured periods."""
    segments = len(sizes["branches"])
    period = sizes["timing"]["period_ns"] * 1e-9
    instants = [t * 1e-9 for t in sizes["pulse"]["instants_ns"]]
    nominal = [instant - instants[0] for instant in instants[1:]]
    charge, amps = abs(values["ref_charge"]), abs(values["ref_amps"])
    if charge == 0 or amps == 0:
        raise BenchError("the RC reference took no charge or no current")
    reference = sizing.resistor_ohm(design, sizes["branches"][0]["resistor_l_um"])
    unit = sizes["capacitor"]["unit_ff"] * 1e-15
    rc_ratio = (0.3 / amps) * (charge / sizes["step_v"]) / (reference * unit)
    levels = {level: values[f"vx_{level}"] for level in netlist.THRESHOLDS}
    each = {key: [] for key in ("tracking", "edge", "lag", "t4", "tm", "tm_rising", "tm_falling", "t", "hold", "full",
                                "break", "branch1")}
    for index in netlist.PHASE_MEASURED:
        tag = f"p{index}"
        got = _period_values(values, tag)

        def need(name):
            if name not in got:
                raise BenchError(f"the phases bench printed no {name}_{tag}")
            return got[name]

        start = need("start")
        for k in range(2, segments + 1):
            each["tracking"].append((need(f"tap{k}") - start) / (nominal[k - 2] * rc_ratio))
        for k in range(1, segments + 1):
            # A branch whose tap comes after CK180 is skipped by the clamp at T/2 and never
            # rises. A gate that never reaches 90% has no whole edge, and the full-on figure
            # holds it. Its 90% crossings, if any, come from the next period, after its fall.
            if f"g{k}_rise10" not in got:
                if k == 1 or k == segments:
                    raise BenchError(f"gate {k} never rose in {tag}")
                continue
            if got.get(f"g{k}_rise90", math.inf) < need(f"g{k}_fall10"):
                each["edge"].append(got[f"g{k}_rise90"] - got[f"g{k}_rise10"])
                each["edge"].append(need(f"g{k}_fall10") - need(f"g{k}_fall90"))
            each["full"].append(need(f"g{k}_peak") / vdd)
        each["lag"].append(need("lag") - need("ck180"))
        group = lambda prefix: [value for key, value in got.items() if key.startswith(prefix)]
        # The pulse starts once every discharge drive and branch 1 conduct.
        if group("on4_"):
            each["break"].append(max(greatest(group("on4_")), need("ong1")) - need("ck270"))
        each["branch1"].append(need("ong1") - need("ck270") + period / 4)
        for key, gaps in conduction_gaps(got, segments, "phases", tag).items():
            each[key] += gaps
        held_on, held_off = group("heldon_"), group("heldoff_")
        if bool(held_on) != bool(held_off):
            raise BenchError(f"the phases bench printed only part of the held drive levels for {tag}")
        if held_on:
            each["hold"].append(1.0 if least(held_on) > 0.9 * vdd and greatest(held_off) < levels["zero"] else 0.0)
    return {
        "tracking_min": least(each["tracking"]), "tracking_max": greatest(each["tracking"]),
        "edge_min_ps": least(each["edge"]) * 1e12, "edge_max_ps": greatest(each["edge"]) * 1e12,
        "full_on": least(each["full"]), "lag_ps": greatest(each["lag"]) * 1e12, **gap_figures(each),
        "d_hold": least(each["hold"]), "idd_ua": -values["idd"] * 1e6, "break_ps": greatest(each["break"]) * 1e12,
        "branch1_ns": greatest(each["branch1"]) * 1e9, "rc_ratio": rc_ratio,
    }


def supply(environ):
    try:
        return float(environ.get("SIGNOFF_VDD", ""))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {environ.get('SIGNOFF_VDD')!r}") from None


def phases(deck_path, environ):
    where = point(environ)
    vdd = supply(environ)
    design = sizing.load_design(DESIGN)
    sizes = netlist.read_sizes(SIZES)
    segments = len(sizes["branches"])
    optional = [f"{name}_p{index}" for k in range(2, segments) for index in netlist.PHASE_MEASURED
                for name in (f"g{k}_rise10", f"g{k}_rise50", f"g{k}_fall10", f"g{k}_fall50",
                             f"offm_g{k}_rising", f"offm_g{k}_falling")]
    optional += [f"g{k}_{edge}90_p{index}" for k in range(1, segments) for index in netlist.PHASE_MEASURED
                 for edge in ("rise", "fall")]
    log = simulate(deck_path, where, design, "phases", references=1, optional=optional)
    values = {key.lower(): value for key, value in spice.VALUE.findall(log)}
    values = {key: float(value) for key, value in values.items()}
    missing = [name for name in PHASES_NAMES if name not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return phases_figures(values, sizes, design, vdd)


# pulse bench

PULSE_NAMES = ["qref", "idd"] + [f"vx_{level}" for level in netlist.THRESHOLDS]


def limits(environ):
    """The sample's pass limits, from the locked corner parameters."""
    found = {}
    for key in ("supp_min_db", "charge_tol"):
        text = environ.get(f"SIGNOFF_{key.upper()}", "")
        try:
            found[key] = float(text)
        except ValueError:
            raise BenchError(f"SIGNOFF_{key.upper()} is not a number: {text!r}") from None
    return found


def pulse_figures(values, sizes, limit):
    """The pulse bench's figures: each measured period's, and the worst of them.

    Q is the differential charge of a period, and the nominal charge twice the reference
    capacitor's charge from the same step. A gate that never passes mid-supply in a period
    (a branch skipped by the clamp at T/2) has no switch figure there.
    """
    period = sizes["timing"]["period_ns"] * 1e-9
    segments = len(sizes["branches"])
    qref = abs(values["qref"])
    if qref == 0:
        raise BenchError("the reference capacitor took no charge")
    vdd = values["vdd"]
    figures, each = {}, {key: [] for key in ("charge", "supp", "peak", "lag", "t4", "tm", "tm_rising", "tm_falling", "t",
                                             "switch", "tail")}
    for index in netlist.PULSE_MEASURED:
        tag = f"p{index}"
        bit = netlist.PULSE_BITS[index]
        got = _period_values(values, tag)

        def need(name):
            if name not in got:
                raise BenchError(f"the pulse bench printed no {name}_{tag}")
            return got[name]

        start = netlist.pulse_period_start(index, period)
        sign = -1.0 if bit else 1.0
        q = need("q_p") - need("q_n")
        figures[f"charge_ratio_{tag}"] = sign * q / (2 * qref)
        figures[f"charge_p_{tag}"] = sign * need("q_p") / qref
        figures[f"charge_n_{tag}"] = -sign * need("q_n") / qref
        if need("ireset") == 0:
            raise BenchError(f"no current at the reset edge in {tag}")
        figures[f"supp_db_{tag}"] = 20 * math.log10(2 * abs(q) / (period * abs(need("ireset"))))
        each["charge"].append(figures[f"charge_ratio_{tag}"])
        each["supp"].append(figures[f"supp_db_{tag}"])
        each["peak"].append((abs(need("peak")), need("tpeak") - start, abs(q)))
        each["lag"].append(need("lag") - (start + period))
        # A tail that has fallen to the floor of leakage and numerical noise has no time constant.
        ratio = need("tail_early") / need("tail_late") if need("tail_late") else 0.0
        if ratio > 1:
            each["tail"].append((netlist.PULSE_TAIL[0] - netlist.PULSE_TAIL[1]) / math.log(ratio))

        for key, gaps in conduction_gaps(got, segments, "pulse", tag).items():
            each[key] += gaps

        for k in range(1, segments + 1):
            if need(f"g{k}_peak") < vdd / 2:
                if k == 1 or k == segments:
                    raise BenchError(f"gate {k} never rose in {tag}")
                continue
            if f"sw{k}_resistor" not in got and f"sw{k}_switch" not in got:
                continue
            resistor = need(f"sw{k}_resistor")
            if resistor == 0:
                raise BenchError(f"no voltage across resistor {k} in {tag}")
            figures[f"switch_ratio_{k}_{tag}"] = need(f"sw{k}_switch") / resistor
            each["switch"].append(abs(figures[f"switch_ratio_{k}_{tag}"]))

    peak, time, charge = max(each["peak"], key=lambda entry: entry[0])
    supp, ratio = least(each["supp"]), farthest(each["charge"], 1.0)
    figures.update({
        "supp_db": supp, "charge_ratio": ratio, "idd_ua": -values["idd"] * 1e6,
        "mc_pass": 1.0 if supp >= limit["supp_min_db"] and abs(ratio - 1) <= limit["charge_tol"] else 0.0,
        "peak_ua": peak * 1e6, "peak_tq": peak * period / charge, "tpeak_ns": time * 1e9,
        "lag_ps": greatest(each["lag"]) * 1e12, **gap_figures(each),
    })
    if each["switch"]:
        figures["switch_ratio"] = greatest(each["switch"])
    if each["tail"]:
        figures["tail_ns"] = greatest(each["tail"]) * 1e9
    return figures


def pulse(deck_path, environ):
    where = point(environ)
    limit = limits(environ)
    vdd = supply(environ)
    design = sizing.load_design(DESIGN)
    sizes = netlist.read_sizes(SIZES)
    segments = len(sizes["branches"])
    optional = [f"{name}_p{index}" for k in range(2, segments) for index in netlist.PULSE_MEASURED
                for name in (f"offm_g{k}_rising", f"offm_g{k}_falling")]
    log = simulate(deck_path, where, design, "pulse", optional=optional, inner=sizes["step_v"])
    values = {key.lower(): float(value) for key, value in spice.VALUE.findall(log)}
    missing = [name for name in PULSE_NAMES if name not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    values["vdd"] = vdd
    return pulse_figures(values, sizes, limit)


BENCHES = {"core": core, "phases": phases, "pulse": pulse}


def main(argv=None, environ=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in BENCHES:
        print(f"usage: python -m pukeko_shaper.bench {{{','.join(BENCHES)}}} DECK", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](argv[1], os.environ if environ is None else environ)
    except (BenchError, ValueError, OSError) as error:
        print(f"bench {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
