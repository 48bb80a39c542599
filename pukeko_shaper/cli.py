"""The pukeko-shaper command line."""

import argparse
import json
import sys
from pathlib import Path

from . import bench, budget, netlist, sizing


def report(sizes):
    pulse, model = sizes["pulse"], sizes["model"]
    lines = [
        "# Sizing report of scsr_dac",
        "",
        f"Made by {sizes['generator']}.",
        "",
        f"The search chose M = {pulse['segments']}, gamma = {pulse['gamma']} and tau/T = {pulse['tau_over_t']}"
        f" (ripple {pulse['ripple']:.4f}). The SCR reference has tau/T = {pulse['scr_tau_over_t']} at tt.",
        "",
        "| worst over the spread | value | RC | tracking |",
        "|---|---|---|---|",
    ]
    lines += [f"| {name} | {entry['value']} | {entry['rc']} | {entry['tracking']} |" for name, entry in pulse["worst"].items()]
    lines += ["", "| branch | switch W (um) | resistor L (um) | branch (ohm) | switch at tt (ohm) | mean source (V) |",
              "|---|---|---|---|---|---|"]
    lines += [f"| {index} | {branch['switch_w_um']} | {branch['resistor_l_um']} | {branch['branch_ohm']} | "
              f"{branch['switch_ohm']} | {branch['source_v']} |" for index, branch in enumerate(sizes["branches"], 1)]
    capacitor = sizes["capacitor"]
    lines += ["", f"Each half has {capacitor['units_per_half']} MIM units of {capacitor['unit_ff']} fF and an estimated "
              f"{capacitor['parasitic_ff']} fF on its top plate. The tail's time constant is {sizes['tail_ns']} ns, and the "
              f"pulse model gives {model['supp_db']} dB and a peak of {model['peak_tq']} Q/T at tt for these sizes.", ""]
    noise = sizes["noise"]
    lines += [f"At an OSR of {noise['osr']:g} the capacitor's kT/C noise reads {noise['ktc_dbfs']} dBFS in band at 27 C, "
              f"beside {noise['quantization_dbfs']} dBFS of quantization noise from the modulator's 1-bit loop of order "
              f"{noise['order']}.", ""]
    faults = sizes["faults"]
    doubled, clean = faults["last_resistor_doubled_supp_db"], faults["clean_supp_db"]
    lines += ["Over the spread the pulse model gives the drawn tail "
              f"{clean['value']} dB at worst (RC {clean['rc']}, tracking {clean['tracking']}). With branch M's "
              f"resistor doubled, a tail of {faults['doubled_tail_ns']} ns, it gives {doubled['value']} dB at worst "
              f"(RC {doubled['rc']}, tracking {doubled['tracking']}), and with branch M open a charge of "
              f"{faults['branch_m_open_charge'][0]} to {faults['branch_m_open_charge'][1]}.", ""]
    ctrl = sizes["ctrl"]
    lines += ["The delay line of scsr_ctrl puts each tap after a pair of stages, at the nominal delay after the start of "
              "the discharge times the line's typical speed.", "",
              "| tap | target (ns) | expected by the model (ns) | resistor L of its pair (um) | MIM side (um) |",
              "|---|---|---|---|---|"]
    lines += [f"| {index} | {tap['target_ns']} | {tap['expected_ns']} | {stage['resistor_l_um']} | {stage['mim_um']} |"
              for index, (tap, stage) in enumerate(zip(ctrl["line"]["taps"], ctrl["line"]["stages"][::2]), 2)]
    lines += ["", f"Each segment gate is driven through a res_xhigh_po_1p41 for a fall of {ctrl['edge_ps']:g} ps at tt; "
              f"the greatest edge that the shortest segment allows at ss, 1.62 V, is {ctrl['edge_max_ps']:g} ps.", "",
              "| gate | driver nfet W/L (um) | driver pfet W (um) | resistor L (um) |", "|---|---|---|---|"]
    lines += [f"| G{index} | {gate['driver_n_um']}/{gate['driver_n_l_um']} | {gate['driver_p_um']} | {gate['resistor_l_um']} |"
              for index, gate in enumerate(ctrl["gates"], 1)]
    plates = ctrl["plates"]
    precharge, switches = sizes["precharge"], plates["precharge_switches"]
    lines += ["", f"Each bottom plate precharges through small switches of {precharge['ref_w_um']} um to VREF and "
              f"{precharge['vss_w_um']} um to VSS, and its wide drives of {sizes['plate']['ref_w_um']} and "
              f"{sizes['plate']['vss_w_um']} um serve the discharge alone. The reset is {sizes['reset']['w_um']} um.", "",
              "The reset, the drives and the precharge switches are tapered from the switch gates that they drive. "
              "Branch M's gate falls through two nfets in series as wide as its driver nfet above.", "",
              "| stage | nfet W (um) | pfet W (um) |", "|---|---|---|",
              f"| reset NOR | {ctrl['reset']['n_um']} | {ctrl['reset']['p_um']} |",
              f"| VREF drive inverter | {plates['ref']['n_um']} | {plates['ref']['p_um']} |",
              f"| VSS drive inverter | {plates['vss']['n_um']} | {plates['vss']['p_um']} |",
              f"| VREF precharge inverter | {switches['ref']['n_um']} | {switches['ref']['p_um']} |",
              f"| VSS precharge inverter | {switches['vss']['n_um']} | {switches['vss']['p_um']} |",
              f"| precharge select | {plates['precharge']['n_um']} | {plates['precharge']['p_um']} |",
              f"| discharge select | {plates['discharge']['n_um']} | {plates['discharge']['p_um']} |",
              f"| last held-back inverter of {ctrl['hold_inverters']} | {ctrl['hold_last_n_um']} | {ctrl['hold_last_p_um']} |",
              "", f"The reset and the precharge wait for CK0 through one RC stage (resistor L {ctrl['late']['resistor_l_um']} um, "
              f"MIM {ctrl['late']['mim_um']} um), and branch 1 through a second (resistor L {ctrl['kick']['resistor_l_um']} um, "
              f"MIM {ctrl['kick']['mim_um']} um). The core's gates and these drives take {ctrl['driver_budget_ua']} uA by the "
              "design's budget."]
    lines.append("")
    return "\n".join(lines)


def size(arguments):
    design = sizing.load_design(arguments.design)
    sizes = sizing.size(design, arguments.design)
    text = json.dumps(sizes, indent=2) + "\n"
    core = netlist.core_netlist(sizes, arguments.sizes)
    sizes_path, netlist_path = Path(arguments.sizes), Path(arguments.netlist)
    sizes_path.parent.mkdir(parents=True, exist_ok=True)
    netlist_path.parent.mkdir(parents=True, exist_ok=True)
    sizes_path.write_text(text)
    sizes_path.with_name(sizes_path.name.replace(".sizes.json", ".sizing.md")).write_text(report(sizes))
    netlist_path.write_text(core)
    print(f"M = {sizes['pulse']['segments']}, gamma = {sizes['pulse']['gamma']}, tau/T = {sizes['pulse']['tau_over_t']}; "
          f"wrote {sizes_path} and {netlist_path}")


def couplings(arguments):
    sizes = netlist.read_sizes(arguments.sizes)
    segments = len(sizes["branches"])
    text = Path(arguments.netlist).read_text()
    gates = [f"g{k}" for k in range(1, segments + 1)] + ["rst", "brefp", "bssp", "brefn", "bssn"]
    lines = ["| gate | to the P side (fF) | to the N side (fF) | N less P (fF) |", "|---|---|---|---|"]
    for gate in gates:
        found = bench.side_coupling_f(text, gate, segments)
        lines.append(f"| {gate.upper()} | {found['p'] * 1e15:.3f} | {found['n'] * 1e15:.3f} | "
                     f"{(found['n'] - found['p']) * 1e15:+.3f} |")
    capacitor = sizes["capacitor"]
    overcount = bench.overcount_f(Path(arguments.unit).read_text())
    pct = bench.coupling_pct(bench.plate_coupling_f(text, segments), overcount, capacitor["units_per_half"],
                             capacitor["unit_ff"] * 1e-15)
    top = {half: bench.net_capacitance_f(text, f"top{half}") * 1e15 for half in netlist.HALVES}
    lines += ["", f"TOPP {top['p']:.2f} fF, TOPN {top['n']:.2f} fF; a lone MIM unit's overcount {overcount * 1e15:.3f} fF; "
              f"coupling_pct {pct:.3f} %"]
    print("\n".join(lines))


def supply_budget(arguments):
    if arguments.frequency is None:
        frequency = 1e9 / sizing.load_design(arguments.design)["clock"]["period_ns"]
    else:
        frequency = arguments.frequency * 1e6
    allowance = None
    if arguments.allowance is not None:
        try:
            allowance = tuple(float(value) for value in arguments.allowance.split(","))
        except ValueError:
            allowance = ()
        if len(allowance) != 2:
            raise budget.BudgetError(f"--allowance takes LOGIC,SHARED in fF, not {arguments.allowance!r}")
    print(budget.report(arguments.netlists, arguments.process, arguments.temp, arguments.vdd, frequency,
                        arguments.extracted, allowance))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pukeko-shaper")
    verbs = parser.add_subparsers(dest="verb", required=True)
    verb = verbs.add_parser("size", help="size the DAC from its design targets (analytic first pass)")
    verb.add_argument("--design", default="design/scsr_dac.toml")
    verb.add_argument("--sizes", default="design/scsr_dac.sizes.json")
    verb.add_argument("--netlist", default="build/netlist/scsr_core.spice")
    verb = verbs.add_parser("couplings", help="the gate lines' and plates' couplings to each half of an extracted core")
    verb.add_argument("netlist", nargs="?", default="build/extracted/scsr_core.spice")
    verb.add_argument("--sizes", default="design/scsr_dac.sizes.json")
    verb.add_argument("--unit", default="build/layout/mim_unit.spice")
    verb = verbs.add_parser("budget", help="the supply current that VDD spends each period, by net group")
    verb.add_argument("--extracted", help="a flat extraction of scsr_dac, for the wiring")
    verb.add_argument("--allowance", metavar="LOGIC,SHARED",
                      help="wiring in fF on each inner net of the phase cell and on each net to the core, for a paper budget")
    verb.add_argument("--netlists", default="build/netlist")
    verb.add_argument("--design", default="design/scsr_dac.toml")
    verb.add_argument("--process", default="tt")
    verb.add_argument("--temp", type=float, default=27.0)
    verb.add_argument("--vdd", type=float, default=1.8)
    verb.add_argument("--frequency", type=float, help="clock frequency in MHz; the design's clock period by default")
    arguments = parser.parse_args(argv)
    try:
        {"size": size, "couplings": couplings, "budget": supply_budget}[arguments.verb](arguments)
    except (ValueError, OSError, bench.BenchError) as error:
        print(f"pukeko-shaper: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
