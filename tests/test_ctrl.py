import json
import math
import re
from pathlib import Path

import pytest

from pukeko_shaper import bench, netlist, sizing, spice
from test_bench import header

ROOT = Path(__file__).resolve().parent.parent
SIZES = json.loads((ROOT / "design" / "scsr_dac.sizes.json").read_text())


# delay line sizing

def test_line_lands_each_tap_on_its_target():
    for tap in SIZES["ctrl"]["line"]["taps"]:
        assert tap["expected_ns"] == pytest.approx(tap["target_ns"], abs=0.002)


def test_tap_delay_by_hand(design):
    design["line"].update(mim_um=[2.0, 2.0], driver_n_um=[1.0, 2.0], threshold=0.5, slow_input_ps=40.0, offset_ps=100.0,
                          wiring_ff=3.0)
    gate = design["line"]["gate_ff_per_um"]
    mim = 2.0 * 2.15 ** 2 + 3.0
    # each node carries the driver that reads it, a pair's last node also the tap's sense inverter
    first = (mim + gate * 1.0 * 3) * 1e-15
    second = (mim + gate * 2.0 * 3 + gate * 0.42 * 3) * 1e-15
    third = (mim + gate * 2.0 * 3) * 1e-15
    last = (mim + gate * 0.42 * 3) * 1e-15
    taps = sizing.tap_delays(design, [10e3, 5e3])
    by_hand_first = 100e-12 + 40e-12 + 10e3 * math.log(2) * (first + second)
    by_hand_second = by_hand_first + 2 * 40e-12 + 5e3 * math.log(2) * (third + last)
    assert taps[0] == pytest.approx(by_hand_first, rel=1e-6)
    assert taps[1] == pytest.approx(by_hand_second, rel=1e-6)


def test_falling_and_rising_nodes_take_their_own_threshold(design):
    design["line"]["threshold"] = 0.4
    fall, rise = sizing.stage_factors(design)
    assert fall == pytest.approx(math.log(2.5)) and rise == pytest.approx(math.log(1 / 0.6))


def test_tap_before_the_fixed_delays_refused(design):
    design["line"]["offset_ps"] = 900.0
    with pytest.raises(sizing.DesignError, match="fixed delays"):
        sizing.size(design)


def test_gate_driver_by_hand(design):
    devices = {"branches": [{"switch_w_um": 5.0}, {"switch_w_um": 20.0}]}
    gates = sizing.size_drivers(design, devices)
    drivers = design["drivers"]
    product = design["switch"]["typical_kohm_um"][0] * 1e3 * drivers["saturation"]
    total = drivers["edge_ps"] * 1e-12 / (2.2 * 10.0 * drivers["gate_ff_per_um"] * 1e-15)
    length = max(0.15, round(drivers["driver_share"] * total * 0.42 / product * 0.15, 2))
    resistor = total - product * length / 0.15 / 0.42
    assert gates[0]["driver_n_l_um"] == pytest.approx(length)
    assert sizing.resistor_ohm(design, gates[0]["resistor_l_um"]) == pytest.approx(resistor, rel=0.01)
    # branch M's two nfets in series, each its load and wiring over the taper
    width = (40.0 + drivers["wiring_um"]) / drivers["last_taper"]
    assert gates[1]["driver_n_um"] == pytest.approx(width, abs=0.01)
    last = total * drivers["last_edge_ps"] / drivers["edge_ps"] / 4 - 2 * product / width
    assert sizing.resistor_ohm(design, gates[1]["resistor_l_um"]) == pytest.approx(last, rel=0.01)


@pytest.mark.parametrize("key, gate", [("edge_ps", "gate 1"), ("last_edge_ps", "gate 2")])
def test_driver_slower_than_its_edge_refused(design, key, gate):
    design["drivers"][key] = 5.0
    with pytest.raises(sizing.DesignError, match=f"{gate} alone is slower than the edge"):
        sizing.size_drivers(design, {"branches": [{"switch_w_um": 5.0}, {"switch_w_um": 20.0}]})


@pytest.mark.parametrize("section, key, value, words", [
    ("drivers", "hold_inverters", 3, "even count"),
    ("drivers", "hold_taper", 0.0, "must be positive"),
    ("drivers", "plate_taper", 0.0, "must be positive"),
    ("line", "mim_um", [2.0], "one entry for each pair"),
    ("line", "threshold", 1.0, "between 0 and 1"),
    ("drivers", "edge_max_ps", 100.0, "must not lie under"),
    ("line", "driver_n_um", "wide", "must be a list"),
])
def test_garbled_control_targets(design, section, key, value, words):
    design[section][key] = value
    with pytest.raises(sizing.DesignError, match=words):
        sizing.check_design(design)


def shortest_edge_max(design):
    """The greatest edge that the committed pulse's shortest segment allows at ss."""
    instants = [t / SIZES["timing"]["period_ns"] for t in SIZES["pulse"]["instants_ns"]]
    shortest = min(b - a for a, b in zip(instants, instants[1:])) * SIZES["timing"]["period_ns"] * 1e3
    return shortest * sizing.least_slow_rc(design) * min(design["spread"]["tracking"]) / design["drivers"]["full_on_share"]


def test_pulse_kept_just_under_its_edge_limit(design):
    design["drivers"]["edge_max_ps"] = shortest_edge_max(design) - 1
    choice = sizing.choose_pulse(design)
    assert (choice["segments"], choice["gamma"]) == (SIZES["pulse"]["segments"], SIZES["pulse"]["gamma"])


def test_pulse_dropped_just_past_its_edge_limit(design):
    design["drivers"]["edge_max_ps"] = shortest_edge_max(design) + 1
    choice = sizing.choose_pulse(design)
    assert (choice["segments"], choice["gamma"], choice["tau_over_t"]) != (
        SIZES["pulse"]["segments"], SIZES["pulse"]["gamma"], SIZES["pulse"]["tau_over_t"])


# one delay stage against a hand calculation with the inverter's threshold

STAGE = """* one delay stage of the line
vdd vdd 0 1.8
vin in 0 pulse(0 1.8 0.2n 20p 20p 4n 10n)
xpa drive in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
xna drive in 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xr drive node 0 sky130_fd_pr__res_xhigh_po_1p41 l={length}
xc node 0 sky130_fd_pr__cap_mim_m3_1 w={mim} l={mim}
xpb next node vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l=0.15
xnb next node 0 0 sky130_fd_pr__nfet_01v8 w={wn2} l=0.15
vsweep sweep 0 0
xps swept sweep vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l=0.15
xns swept sweep 0 0 sky130_fd_pr__nfet_01v8 w={wn2} l=0.15
.control
set num_threads=1
dc vsweep 0 1.8 0.002
meas dc switching when v(swept)=v(sweep)
set level = $&switching
tran 1p 3n
meas tran delay trig v(in) val=0.9 rise=1 targ v(node) val=$level fall=1
echo "switching = $level"
print delay
.endc
.end
"""


def test_stage_delay_against_hand_calculation(tmp_path, design):
    """A stage's delay to the next inverter's switching point, from the kit's models at tt,
    27 C, against (R + driver) C ln(VDD / V_M) for the falling node, V_M from the same deck."""
    stages = SIZES["ctrl"]["line"]["stages"]
    first, second = stages[0], stages[1]
    text = header(tmp_path, 27).read_text() + STAGE.format(
        wp=first["driver_p_um"], wn=first["driver_n_um"], length=first["resistor_l_um"], mim=first["mim_um"],
        wp2=second["driver_p_um"], wn2=second["driver_n_um"])
    found = spice.values(spice.run(text, tmp_path / "stage"), ["switching", "delay"])
    resistance = sizing.resistor_ohm(design, first["resistor_l_um"])
    driver = design["switch"]["typical_kohm_um"][0] * 1e3 / first["driver_n_um"]
    load = sizing.mim_ff(design, first["mim_um"]) + design["line"]["gate_ff_per_um"] * (
        second["driver_n_um"] + second["driver_p_um"])
    by_hand = (resistance + driver) * load * 1e-15 * math.log(1.8 / found["switching"])
    assert found["delay"] == pytest.approx(by_hand, rel=0.25)


# netlists

def ctrl_text():
    return netlist.ctrl_netlist(SIZES, "sizes")


def test_ctrl_ports_follow_the_symbol():
    ports = re.search(r"(?m)^\.subckt scsr_ctrl (.*)$", ctrl_text())[1].split()
    symbol = re.findall(r"(?m)^B 5 .*\{name=(\w+) ", (ROOT / "xschem" / "scsr_ctrl.sym").read_text())
    assert ports == symbol


def test_ctrl_holds_kit_devices_only():
    lines = [line for line in ctrl_text().splitlines() if line.startswith("X")]
    segments = len(SIZES["branches"])
    models = [line.split()[-3] if "cap_mim" in line else line.split()[5] if "fet" in line else line.split()[4] for line in lines]
    assert set(models) <= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_xhigh_po_1p41",
                           "sky130_fd_pr__cap_mim_m3_1"}
    # the line's stages, the segment gates' slew resistors, and the two held-back clock edges
    assert models.count("sky130_fd_pr__res_xhigh_po_1p41") == 2 * (segments - 1) + segments + 2
    assert models.count("sky130_fd_pr__cap_mim_m3_1") == 2 * (segments - 1) + 2
    assert not any(re.search(r"\bm\s*=", line, re.I) for line in lines)
    names = [line.split()[0] for line in lines]
    assert len(names) == len(set(names))


def test_ctrl_refuses_sizes_of_other_branches():
    sizes = json.loads(json.dumps(SIZES))
    sizes["ctrl"]["gates"] = sizes["ctrl"]["gates"][:-1]
    with pytest.raises(ValueError, match="do not match"):
        netlist.ctrl_netlist(sizes, "sizes")


def test_phases_periods_change_bit_then_repeat_it():
    text = netlist.phases_bench(SIZES, "sizes")
    first, second = netlist.PHASE_MEASURED
    assert netlist.PHASE_BITS[first + 1] != netlist.PHASE_BITS[first]
    assert netlist.PHASE_BITS[second + 1] == netlist.PHASE_BITS[second]
    assert f"heldon_brefp_p{first}" in text and f"heldon_brefp_p{second}" not in text
    # a 0 before a 1 keeps the other drives and the next period's precharge switches off to T
    assert all(f"heldoff_{gate}_p{first}" in text for gate in ("bssp", "brefn", "prefp", "pssn"))
    # a 1 before a 1: its discharge drives let go at T and its own precharge switches come back
    assert f"ont_prefp_p{second}" in text and f"offt_bssp_p{second}" in text
    assert f"on4_bssp_p{second}" in text and f"off4_prefp_p{second}" in text and f"off4_bssp_p{second}" not in text


def test_fall_from_90_percent_is_the_last_crossing_before_the_next_period():
    # A coupling dip of branch M's gate at T/2 crosses 90% on its way back up, long before the fall.
    text = netlist.phases_bench(SIZES, "sizes")
    period = SIZES["timing"]["period_ns"] * 1e-9
    first = netlist.period_start(netlist.PHASE_MEASURED[0], period, netlist.PHASE_LEAD)
    assert f"g4_fall90_p{netlist.PHASE_MEASURED[0]} when v(G4)='vdd*0.9' fall=LAST from={first + period / 4:.6e} " \
        f"to={first + 1.125 * period:.6e}" in text
    assert f"g4_fall10_p{netlist.PHASE_MEASURED[0]} when v(G4)='vdd*0.1' fall=1 " in text


# the phases bench's figures

def period(start, shift=0.0, clamp=False):
    """Measures of one period by hand: taps 0.7, 1.32 and 1.6 ns after a start at T/4 + 0.25 ns."""
    quarter = start + 2.5e-9
    go = quarter + 0.25e-9
    values = {"start": go, "ck270": quarter, "ck180": start + 10e-9, "lag": start + 10e-9 + 40e-12 + shift}
    for k, delay in zip((2, 3, 4), (0.7e-9, 1.32e-9, 1.6e-9)):
        values[f"tap{k}"] = go + delay
    for k, rise in zip((1, 2, 3, 4), (go, go + 0.7e-9, go + 1.2e-9, go + 1.6e-9)):
        if clamp and k == 3:
            continue
        values.update({f"g{k}_rise10": rise, f"g{k}_rise50": rise + 0.1e-9, f"g{k}_rise90": rise + 0.3e-9,
                       f"g{k}_fall90": go + 1.7e-9, f"g{k}_fall10": go + 2.05e-9, f"g{k}_peak": 1.8})
    values["g1_rise50"] = go + 0.1e-9
    values.update({"off4_rst": quarter + 0.1e-9, "off4_bssp": quarter + 0.12e-9, "on4_brefp": quarter + 0.15e-9,
                   "on4_bssn": quarter + 0.15e-9, "ong1": start + 1.1e-9, "offt_g4": start + 10.2e-9,
                   "ont_rst": start + 10.26e-9})
    for half, gap in (("rising", 80e-12), ("falling", 20e-12)):
        for k in (1, 2, 3):
            if not (clamp and k == 3):
                values[f"offm_g{k}_{half}"] = go + 1.75e-9
        values[f"onm_g4_{half}"] = go + 1.75e-9 + gap + shift
    return values


def figure_values(shift=(0.0, 0.0), held=True, clamp=False):
    values = {"ref_amps": 0.3 / 5189.1, "ref_charge": 0.3 * 75.645e-15, "idd": -120e-6,
              "vx_zero": 0.64, "vx_mid": 0.99, "vx_rising": 1.1, "vx_falling": 0.86}
    for (index, offset), step in zip(((2, 20e-9), (3, 30e-9)), shift):
        for key, value in period(offset, step, clamp).items():
            values[f"{key}_p{index}"] = value
    if held:
        values.update({"heldon_brefp_p2": 1.79, "heldon_bssn_p2": 1.78, "heldoff_bssp_p2": 0.01, "heldoff_brefn_p2": 0.02})
    return values


def phases_sizes():
    sizes = json.loads(json.dumps(SIZES))
    sizes["pulse"]["instants_ns"] = [2.65, 3.35, 3.85, 4.25]
    sizes["branches"][0]["resistor_l_um"] = SIZES["branches"][0]["resistor_l_um"]
    return sizes


def test_phases_figures_by_hand(design):
    sizes = phases_sizes()
    values = figure_values()
    reference = sizing.resistor_ohm(design, sizes["branches"][0]["resistor_l_um"])
    values["ref_amps"] = 0.3 / reference
    values["ref_charge"] = 0.3 * sizes["capacitor"]["unit_ff"] * 1e-15 * 1.1
    found = bench.phases_figures(values, sizes, design, 1.8)
    assert found["rc_ratio"] == pytest.approx(1.1)
    assert found["tracking_min"] == pytest.approx(1 / 1.1) and found["tracking_max"] == pytest.approx(1.32 / 1.2 / 1.1)
    assert found["edge_min_ps"] == pytest.approx(300) and found["edge_max_ps"] == pytest.approx(350)
    assert found["lag_ps"] == pytest.approx(40) and found["gap_t4_ps"] == pytest.approx(30)
    assert found["gap_tm_ps"] == pytest.approx(80) and found["gap_t_ps"] == pytest.approx(60)
    assert found["d_hold"] == 1 and found["idd_ua"] == pytest.approx(120) and found["break_ps"] == pytest.approx(150)
    assert found["gap_tm_rising_ps"] == pytest.approx(80) and found["gap_tm_falling_ps"] == pytest.approx(20)
    assert found["gap_tm_min_ps"] == pytest.approx(20) and found["branch1_ns"] == pytest.approx(1.1)


@pytest.mark.parametrize("late", [0.18e-9, 0.3e-9])
def test_break_waits_for_branch_1_when_it_comes_last(design, late):
    values = figure_values()
    for index, start in ((2, 20e-9), (3, 30e-9)):
        values[f"ong1_p{index}"] = start + 2.5e-9 + late
    found = bench.phases_figures(values, phases_sizes(), design, 1.8)
    assert found["break_ps"] == pytest.approx(late * 1e12)


@pytest.mark.parametrize("order", [(-30e-12, 20e-12), (20e-12, -30e-12)])
def test_least_gap_at_t_m_in_either_half(design, order):
    values = figure_values()
    for half, gap in zip(("rising", "falling"), order):
        values[f"onm_g4_{half}_p3"] = 30e-9 + 2.75e-9 + 1.75e-9 + gap
    assert bench.phases_figures(values, phases_sizes(), design, 1.8)["gap_tm_min_ps"] == pytest.approx(-30)


@pytest.mark.parametrize("shift", [(0.0, 90e-12), (90e-12, 0.0)])
def test_phases_pick_the_worse_period_either_way(design, shift):
    found = bench.phases_figures(figure_values(shift), phases_sizes(), design, 1.8)
    assert found["gap_tm_ps"] == pytest.approx(170) and found["lag_ps"] == pytest.approx(130)


@pytest.mark.parametrize("order", [(20e-12, 160e-12), (160e-12, 20e-12)])
def test_gap_farthest_from_its_window_either_way(order):
    assert bench.farthest(list(order), bench.GAP_CENTRE) == 160e-12
    assert bench.farthest([-30e-12, 100e-12], bench.GAP_CENTRE) == -30e-12


def test_branch_skipped_by_the_clamp(design):
    found = bench.phases_figures(figure_values(clamp=True), phases_sizes(), design, 1.8)
    assert found["full_on"] == pytest.approx(1.0)


def test_gate_short_of_90_percent_has_no_edge(design):
    values = figure_values()
    values.update({"g2_rise90_p2": 30e-9 + 3.25e-9, "g2_fall90_p2": 30e-9 + 4.95e-9, "g2_peak_p2": 1.5})
    found = bench.phases_figures(values, phases_sizes(), design, 1.8)
    assert found["edge_min_ps"] == pytest.approx(300) and found["edge_max_ps"] == pytest.approx(350)
    assert found["full_on"] == pytest.approx(1.5 / 1.8)


def test_first_gate_that_never_rises_fails(design):
    values = figure_values()
    del values["g1_rise10_p2"]
    with pytest.raises(bench.BenchError, match="never rose"):
        bench.phases_figures(values, phases_sizes(), design, 1.8)


def test_missing_measure_fails(design):
    values = figure_values()
    del values["tap3_p3"]
    with pytest.raises(bench.BenchError, match="tap3_p3"):
        bench.phases_figures(values, phases_sizes(), design, 1.8)


def test_drive_level_lost_before_t(design):
    values = figure_values()
    values["heldoff_bssp_p2"] = 0.7
    assert bench.phases_figures(values, phases_sizes(), design, 1.8)["d_hold"] == 0


def test_drive_level_just_kept(design):
    values = figure_values()
    values["heldoff_bssp_p2"] = 0.63
    values["heldon_brefp_p2"] = 1.63
    assert bench.phases_figures(values, phases_sizes(), design, 1.8)["d_hold"] == 1


def test_half_the_held_levels_fails(design):
    values = figure_values()
    del values["heldoff_bssp_p2"], values["heldoff_brefn_p2"]
    with pytest.raises(bench.BenchError, match="only part"):
        bench.phases_figures(values, phases_sizes(), design, 1.8)


def test_reference_without_charge_fails(design):
    values = figure_values()
    values["ref_charge"] = 0.0
    with pytest.raises(bench.BenchError, match="no charge"):
        bench.phases_figures(values, phases_sizes(), design, 1.8)


# the bench script's handling of its own references and measures

def test_bench_include_restored_in_the_run_folder(tmp_path, design):
    (tmp_path / "build" / "bench").mkdir(parents=True)
    include = tmp_path / "build" / "bench" / "stimuli.spice"
    include.write_text("xref a VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L=3.48\n")
    where = {"dir": str(tmp_path), "temp": 125.0, "res": "typical"}
    deck, count = bench.restore_includes(f"* deck\n.include {include}\n.end\n", design, where, 1)
    assert count == 1 and str(include) not in deck
    copied = (tmp_path / "restored.stimuli.spice").read_text()
    assert f"L={spice.restored_length(design, 3.48, 125):.5f}" in copied


FAILING = """* a measure that cannot be met
v1 a 0 1
r1 a 0 1k
.control
op
tran 1n 10n
meas tran never when v(a)=5 rise=1
meas tran level find v(a) at=5n
print level
.endc
.end
"""


def test_listed_measure_may_fail(tmp_path):
    assert "level" in bench.run(tmp_path, FAILING, "deck", optional=["never"])


def test_unlisted_measure_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="never"):
        bench.run(tmp_path, FAILING, "deck")


# the cell itself, on its schematic netlist

def test_drive_levels_hold_through_a_change_of_the_bit(tmp_path):
    """The phases bench on the schematic netlist at tt, 27 C: the period whose D changes at 3T/4
    keeps its drive levels, and the planted fault with both latches open must fail here."""
    deck = ROOT / "build" / "xschem" / "phases_tb.spice"
    if not deck.exists():
        pytest.fail(f"{deck} is not built; run make benches")
    cells = tmp_path / "scsr_ctrl.spice"
    cells.write_text(netlist.ctrl_netlist(SIZES, "sizes"))
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header(tmp_path, 27)), "SIGNOFF_NETLIST": str(cells),
               "SIGNOFF_TEMP": "27", "SIGNOFF_RES": "typical", "SIGNOFF_CAP": "typical", "SIGNOFF_VDD": "1.8"}
    found = bench.phases(deck, environ)
    assert found["d_hold"] == 1


# drives of the core's other gates

def test_plate_drives_by_hand(design):
    devices = {"reset": {"w_um": 5.0}, "plate": {"ref_w_um": 40.0, "vss_w_um": 20.0},
               "precharge": {"ref_w_um": 8.0, "vss_w_um": 4.0}}
    found = sizing.size_plates(design, devices)
    drivers = design["drivers"]
    wiring, select = drivers["wiring_um"], drivers["select_wiring_um"]
    ref = (40.0 + wiring) / drivers["plate_taper"]
    assert found["plates"]["ref"]["p_um"] == pytest.approx(ref, abs=0.01)
    assert found["plates"]["ref"]["n_um"] == pytest.approx(ref / 2, abs=0.01)
    assert found["plates"]["vss"]["p_um"] == pytest.approx((20.0 + wiring) / drivers["plate_taper"], abs=0.01)
    precharge = (8.0 + wiring) / drivers["plate_taper"]
    switches = found["plates"]["precharge_switches"]
    assert switches["ref"]["n_um"] == pytest.approx(precharge, abs=0.01)
    assert switches["ref"]["p_um"] == pytest.approx(drivers["precharge_p_share"] * precharge, abs=0.02)
    assert switches["vss"]["n_um"] == pytest.approx((4.0 + wiring) / drivers["plate_taper"], abs=0.01)
    # the selects drive the wider inverter's inputs and their own wiring
    assert found["plates"]["discharge"]["n_um"] == pytest.approx((1.5 * ref + select) / drivers["discharge_taper"] / 2,
                                                                 abs=0.02)
    assert found["plates"]["precharge"]["p_um"] == pytest.approx(
        ((1 + drivers["precharge_p_share"]) * precharge + select) / drivers["select_taper"], abs=0.03)
    assert found["reset"]["n_um"] == pytest.approx((10.0 + wiring) / drivers["reset_taper"], abs=0.01)


def test_drives_just_within_and_past_their_budget(design):
    budget = SIZES["ctrl"]["driver_budget_ua"]
    design["drivers"]["budget_ua"] = budget + 0.5
    assert sizing.size(design)["ctrl"]["driver_budget_ua"] == pytest.approx(budget, abs=0.1)
    design["drivers"]["budget_ua"] = budget - 0.5
    with pytest.raises(sizing.DesignError, match="over the budget"):
        sizing.size(design)


def test_last_held_back_inverter_by_hand(design):
    last = {"driver_p_um": 12.0}
    found = sizing.size_hold(design, last)
    n_um = 12.0 / (3 * design["drivers"]["hold_taper"])
    assert found["hold_last_n_um"] == pytest.approx(n_um, abs=0.01)
    assert found["hold_last_p_um"] == pytest.approx(2 * n_um, abs=0.02)
    assert found["hold_inverters"] == design["drivers"]["hold_inverters"]


def test_held_back_edge_by_hand(design):
    logic, line = design["logic"], design["line"]
    found = sizing.size_delay(design, "kick")
    load = (sizing.mim_ff(design, logic["kick_mim_um"]) + line["wiring_ff"] + line["gate_ff_per_um"] * 3.0) * 1e-15
    ohms = (logic["kick_ps"] - logic["kick_fixed_ps"]) * 1e-12 / (math.log(1 / line["threshold"]) * load)
    assert sizing.resistor_ohm(design, found["resistor_l_um"]) == pytest.approx(ohms, rel=0.01)


@pytest.mark.parametrize("key, value, words", [
    ("late_ps", 100.0, "must exceed"),
    ("kick_mim_um", 0.0, "must exceed"),
])
def test_garbled_held_back_edges(design, key, value, words):
    design["logic"][key] = value
    with pytest.raises(sizing.DesignError, match=words):
        sizing.check_design(design)
