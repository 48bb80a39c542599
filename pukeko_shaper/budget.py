"""The supply current that VDD spends each period on the phase cell's nets, by net group.

Every net of scsr_ctrl and every gate line it drives into the core is charged to VDD once for
each of its rises. A net's charge is its gates, junctions, MIM area and resistor length, each
times a charge per unit that one ngspice run measures at the point, plus its wiring from an
extraction when one is given.
"""

import fnmatch
import re
from dataclasses import dataclass
from pathlib import Path

from . import bench, spice

TOP, CTRL, CORE = "scsr_dac", "scsr_ctrl", "scsr_core"
NETLISTS = Path("build/netlist")
SUPPLIES = ("vdd", "vss")

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
RESISTOR, MIM = "sky130_fd_pr__res_xhigh_po_1p41", "sky130_fd_pr__cap_mim_m3_1"
# nodes and sizes of each device that the budget counts
MODELS = {NFET: (4, ("w", "l")), PFET: (4, ("w", "l")), RESISTOR: (3, ("l",)), MIM: (2, ("w", "l"))}
RESISTOR_WIDTH_UM = 1.41
SHORT_UM = 0.15
SIZE = re.compile(r"(\w+)\s*=\s*(\S+)")

# Nets that rise once every two periods, as the pulse bench's bits alternate: the bit, each
# wide drive and precharge switch with its select. Every other net rises once a period.
ACTIVITY = (("bit*", 0.5), ("held*", 0.5), ("*_pre", 0.5), ("*_pre_*", 0.5), ("*_dis", 0.5), ("*_dis_*", 0.5),
            ("bref?", 0.5), ("bss?", 0.5), ("pref?", 0.5), ("pss?", 0.5))

GROUPS = ("switch gates", "drivers", "delay line and slew resistors", "logic", "wiring")

# the measured loads, each stepped from 0 to VDD over 50 ps
GATE_UM = 10.0
INVERTER_UM = (1.0, 2.0)
MIM_SIDE_UM = 2.0
BODY_UM = 10.0
THRESHOLD_UA = round(0.1 / 0.15, 4)
STEP = "pulse(0 {vdd} 1n 50p 50p 4n 10n)"
FALL = "pulse({vdd} 0 1n 50p 50p 4n 10n)"
UNIT_DECK = f"""* a core switch, its channel at VCM
vgate gate 0 {STEP}
vchannel channel 0 0.3
xswitch channel gate channel 0 {NFET} w={GATE_UM} l=0.15
* a logic input
vinput input 0 {STEP}
vinputsupply inputsupply 0 {{vdd}}
xinputn inputout input 0 0 {NFET} w={INVERTER_UM[0]} l=0.15
xinputp inputout input inputsupply inputsupply {PFET} w={INVERTER_UM[1]} l=0.15
* an unloaded driver whose output rises: its own junctions and its short-circuit current
vdriverinput driverinput 0 {FALL}
vdriver driversupply 0 {{vdd}}
xdrivern driverout driverinput 0 0 {NFET} w={INVERTER_UM[0]} l=0.15
xdriverp driverout driverinput driversupply driversupply {PFET} w={INVERTER_UM[1]} l=0.15
* a MIM on VSS and a resistor's body
vplate plate 0 {STEP}
xplate plate 0 {MIM} w={MIM_SIDE_UM} l={MIM_SIDE_UM}
vbody body 0 {STEP}
xbody body body 0 {RESISTOR} l={BODY_UM}
* each polarity's threshold, diode-connected at 100 nA times W/L
ithn 0 thn {THRESHOLD_UA}u
xthn thn thn 0 0 {NFET} w=1 l=0.15
vthsupply thsupply 0 {{vdd}}
ithp thp 0 {THRESHOLD_UA}u
xthp thp thp thsupply thsupply {PFET} w=1 l=0.15
.control
set num_threads=1
tran 5p 4n
meas tran q_gate integ i(vgate) from=0.9n to=3n
meas tran q_input integ i(vinput) from=0.9n to=3n
meas tran q_driver integ i(vdriver) from=0.9n to=3n
meas tran q_plate integ i(vplate) from=0.9n to=3n
meas tran q_body integ i(vbody) from=0.9n to=3n
meas tran v_thn find v(thn) at=0.9n
meas tran v_thp find v(thp) at=0.9n
.endc
.end
"""
# each charge per unit: its measure, the measured size and the unit
UNITS = {
    "switch gate": ("q_gate", GATE_UM, "fC/um"),
    "logic input": ("q_input", sum(INVERTER_UM), "fC/um"),
    "driver": ("q_driver", sum(INVERTER_UM), "fC/um"),
    "MIM": ("q_plate", MIM_SIDE_UM ** 2, "fC/um2"),
    "resistor": ("q_body", BODY_UM, "fC/um"),
}


class BudgetError(ValueError):
    """Netlists, an extraction or a run that the budget can't count from."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    width_um: float
    length_um: float


@dataclass
class Net:
    name: str
    flat: str
    shared: bool
    switch_gate_um: float = 0.0
    gate_um: float = 0.0
    junction_um: float = 0.0
    mim_um2: float = 0.0
    resistor_um: float = 0.0
    wiring_f: float = 0.0
    stack: str = ""

    @property
    def activity(self):
        return activity(self.name)


def activity(name):
    for pattern, rises in ACTIVITY:
        if fnmatch.fnmatchcase(name.lower(), pattern):
            return rises
    return 1.0


# netlists

def device(line, source):
    name, *tokens = line.split()
    found = [index for index, token in enumerate(tokens) if token.lower() in MODELS]
    if not found:
        raise BudgetError(f"{source}: {name} is no device that the budget counts")
    index = found[0]
    model, nodes = tokens[index].lower(), tuple(node.lower() for node in tokens[:index])
    count, keys = MODELS[model]
    if len(nodes) != count:
        raise BudgetError(f"{source}: {name} has {len(nodes)} nodes, not {count}")
    given = {key.lower(): value for key, value in SIZE.findall(" ".join(tokens[index + 1:]))}
    sizes = {}
    for key in keys:
        if key not in given:
            raise BudgetError(f"{source}: {name} has no {key.upper()}")
        try:
            sizes[key] = float(given[key])
        except ValueError:
            raise BudgetError(f"{source}: {name} has {key.upper()}={given[key]}, which does not parse") from None
    return Device(name, model, nodes, sizes.get("w", RESISTOR_WIDTH_UM), sizes["l"])


def subcircuits(path):
    """{name: (ports, lines)} of every subcircuit in a netlist, its names and ports in lower case."""
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"{path} does not exist; make netlists writes it")
    found, name = {}, None
    for line in path.read_text().splitlines():
        tokens = line.lower().split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0] == ".subckt" and len(tokens) > 1:
            name = tokens[1]
            found[name] = (tokens[2:], [])
        elif tokens[0] == ".ends":
            name = None
        elif name and not tokens[0].startswith("."):
            found[name][1].append(line)
    return found


def read_netlists(folder=NETLISTS):
    """The top cell's instances and the devices of the phase cell and the core."""
    cells = {}
    for cell in (TOP, CTRL, CORE):
        path = Path(folder) / f"{cell}.spice"
        found = subcircuits(path)
        if cell not in found:
            raise BudgetError(f"{path} holds no subcircuit {cell}")
        ports, lines = found[cell]
        if cell == TOP:
            instances = [line.lower().split() for line in lines]
            cells[cell] = (ports, {tokens[-1]: (tokens[0], tokens[1:-1]) for tokens in instances})
        else:
            cells[cell] = (ports, [device(line, path) for line in lines])
    top = Path(folder) / f"{TOP}.spice"
    for cell in (CTRL, CORE):
        if cell not in cells[TOP][1]:
            raise BudgetError(f"{top} holds no instance of {cell}")
        nodes, ports = cells[TOP][1][cell][1], cells[cell][0]
        if len(nodes) != len(ports):
            raise BudgetError(f"{top}: the instance of {cell} has {len(nodes)} nodes for {len(ports)} ports")
    return cells


def charged_nets(cells):
    """Every net of the phase cell that VDD charges, by its name inside the cell: {name: Net}.

    The shared nets are the top cell's inner nets from the phase cell to the core, so that the
    supplies, clocks and references, all ports of the top cell, are not charged. Their names
    inside the phase cell are its port names, and in a flat extraction the top cell's.
    """
    top_ports, instances = cells[TOP]
    instance, outside = instances[CTRL]
    ports, devices = cells[CTRL]
    core_ports, core_devices = cells[CORE]
    shared = (set(outside) & set(instances[CORE][1])) - set(top_ports)
    above = dict(zip(ports, outside))
    nets = {port: Net(port, above[port], True) for port in ports if above[port] in shared}
    for each in devices:
        for node in each.nodes:
            if node not in above and node not in SUPPLIES and node not in nets:
                nets[node] = Net(node, f"{instance}_{node}", False)

    # phase cell
    for each in devices:
        if each.model in (NFET, PFET):
            drain, gate, source, _ = each.nodes
            # A long channel takes its area's share of a short one's gate charge.
            if gate in nets:
                nets[gate].gate_um += each.width_um * each.length_um / SHORT_UM
            for node in {drain, source} & set(nets):
                nets[node].junction_um += each.width_um
        elif each.model == RESISTOR:
            for node in each.nodes[:2]:
                if node in nets:
                    nets[node].resistor_um += each.length_um / 2
        elif each.model == MIM and each.nodes[0] in nets:
            nets[each.nodes[0]].mim_um2 += each.width_um * each.length_um

    # A node inside a stack of one polarity swings a threshold short of the far rail.
    polarity, gated = {}, set()
    for each in devices:
        if each.model in (NFET, PFET):
            drain, gate, source, _ = each.nodes
            gated.add(gate)
            for node in (drain, source):
                polarity.setdefault(node, set()).add(each.model)
    for name, net in nets.items():
        if not net.shared and name not in gated and not net.mim_um2 and not net.resistor_um \
                and len(polarity.get(name, ())) == 1:
            net.stack = polarity[name].pop()

    # core switch gates
    inside = {net.flat: net for net in nets.values() if net.shared}
    core_above = dict(zip(core_ports, instances[CORE][1]))
    for each in core_devices:
        if each.model in (NFET, PFET) and core_above.get(each.nodes[1]) in inside:
            inside[core_above[each.nodes[1]]].switch_gate_um += each.width_um
    return nets


def feeding(nets, cells):
    """The nets on the gates of the phase cell's transistors that drive a shared net."""
    shared = {name for name, net in nets.items() if net.shared}
    found = {each.nodes[1] for each in cells[CTRL][1]
             if each.model in (NFET, PFET) and {each.nodes[0], each.nodes[2]} & shared}
    return (found & set(nets)) - shared


# extraction

def wiring_f(path):
    """Parasitic capacitance on each net of a flat extraction, every capacitor counted once on
    each net it touches: {net: farads}."""
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"{path} does not exist; signoff extract signoff/scsr_dac.toml scsr_dac writes it")
    found = {}
    for a, b, number, unit in bench.CAPACITOR.findall(path.read_text()):
        farads = bench._farads(number, unit)
        for net in {bench._net(a), bench._net(b)}:
            found[net] = found.get(net, 0.0) + farads
    if not found:
        raise BudgetError(f"{path} holds no parasitic capacitor")
    return found


def allow_wiring(nets, logic_ff, shared_ff):
    """An allowance in place of an extraction: logic_ff on every net inside the phase cell and
    shared_ff on each net that runs to the core; the count of nets that it covers."""
    if not (logic_ff >= 0 and shared_ff >= 0):
        raise BudgetError(f"a wiring allowance of {logic_ff} and {shared_ff} fF is no capacitance")
    for net in nets.values():
        net.wiring_f = (shared_ff if net.shared else logic_ff) * 1e-15
    return len(nets)


def add_wiring(nets, wiring):
    """Each charged net's wiring from the extraction; the count of nets that it holds."""
    count = 0
    for net in nets.values():
        if net.flat in wiring:
            net.wiring_f = wiring[net.flat]
            count += 1
    return count


# charge a period

def unit_charges(process, temp, vdd):
    """Charge per unit of each load at the point, from one ngspice run: {name: fC}."""
    try:
        log = spice.run(spice.header(process, temp, vdd) + UNIT_DECK)
        found = spice.values(log, [measure for measure, _, _ in UNITS.values()] + ["v_thn", "v_thp"])
    except spice.SimulationError as error:
        raise BudgetError(str(error)) from None
    charges = {}
    for name, (measure, size, _) in UNITS.items():
        # a source that delivers charge reads a negative current in ngspice
        charges[name] = -found[measure] * 1e15 / size
        if charges[name] <= 0:
            raise BudgetError(f"ngspice measured no charge on the {name}: {measure} = {found[measure]:.4g}")
    charges[NFET], charges[PFET] = found["v_thn"], vdd - found["v_thp"]
    for model in (NFET, PFET):
        if not 0 < charges[model] < vdd:
            raise BudgetError(f"ngspice measured a threshold of {charges[model]:.4g} V for {model} at {vdd} V")
    return charges


def group_charges(nets, feeds, unit, vdd, wiring=True):
    """Charge a period of each group, in fC; wiring only when an extraction was read. The
    unit charges also hold each polarity's threshold (V) under its model's name."""
    charges = {group: 0.0 for group in GROUPS if wiring or group != "wiring"}
    for net in nets.values():
        swing = (vdd - unit[net.stack]) / vdd if net.stack else 1.0
        own = (net.gate_um * unit["logic input"] + net.junction_um * unit["driver"] + net.mim_um2 * unit["MIM"]
               + net.resistor_um * unit["resistor"]) * swing
        if net.shared or net.name in feeds:
            group = "drivers"
        elif net.mim_um2 or net.resistor_um:
            group = "delay line and slew resistors"
        else:
            group = "logic"
        charges["switch gates"] += net.switch_gate_um * unit["switch gate"] * net.activity
        charges[group] += own * net.activity
        if wiring:
            charges["wiring"] += net.wiring_f * 1e15 * vdd * net.activity * swing
    return charges


def table(charges, frequency):
    """The groups' charges a period and currents, as a Markdown table with the total."""
    rows = list(charges.items()) + [("total", sum(charges.values()))]
    lines = ["| group | fC a period | uA |", "|---|---|---|"]
    lines += [f"| {group} | {fc:.1f} | {fc * 1e-15 * frequency * 1e6:.2f} |" for group, fc in rows]
    return "\n".join(lines)


def units_line(unit, process, temp, vdd):
    given = ", ".join(f"{name} {unit[name]:.3f} {UNITS[name][2]}" for name in UNITS)
    return (f"Charge per unit at {process}, {temp:g} C, {vdd:g} V: {given}. Nodes inside a stack swing "
            f"{vdd - unit[NFET]:.2f} V (nfets) or {vdd - unit[PFET]:.2f} V (pfets).")


def report(folder, process, temp, vdd, frequency, extracted=None, allowance=None):
    """The verb's printout: the groups' table, where the wiring came from and the charges per unit.
    The wiring comes from an extraction or from an allowance of (logic, shared) fF a net, not both."""
    if extracted and allowance:
        raise BudgetError("the wiring comes from an extraction or from an allowance, not from both")
    cells = read_netlists(folder)
    nets = charged_nets(cells)
    wiring = wiring_f(extracted) if extracted else None
    unit = unit_charges(process, temp, vdd)
    if allowance:
        count = allow_wiring(nets, *allowance)
        shared = sum(net.shared for net in nets.values())
        source = (f"The wiring is an allowance of {allowance[0]:g} fF on each of the phase cell's {count - shared} inner nets "
                  f"and {allowance[1]:g} fF on each of the {shared} nets to the core.")
    elif wiring is None:
        source = "There is no wiring group, as no extraction was given."
    else:
        source = f"The wiring is from {extracted}, which holds {add_wiring(nets, wiring)} of the {len(nets)} charged nets."
    charges = group_charges(nets, feeding(nets, cells), unit, vdd, wiring is not None or bool(allowance))
    heading = f"VDD's charge a period and its current at {process}, {temp:g} C, {vdd:g} V and {frequency / 1e6:g} MHz"
    return "\n".join([heading, "", table(charges, frequency), "", source, units_line(unit, process, temp, vdd)])
