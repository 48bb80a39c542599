import json
import math
from pathlib import Path

import pytest

from pukeko_shaper import bench, netlist, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
SIZES = json.loads((ROOT / "design" / "scsr_dac.sizes.json").read_text())
LIMITS = {"supp_min_db": 30.0, "charge_tol": 0.02}
PERIOD = SIZES["timing"]["period_ns"] * 1e-9
SEGMENTS = len(SIZES["branches"])
TAGS = [f"p{index}" for index in netlist.PULSE_MEASURED]


# pulse figures by hand

def measured(**changes):
    """Measures of a clean DAC at tt: each half takes C times the step, the tail decays with
    0.75 ns, the gates make and break on time, and every switch is a twentieth of its branch."""
    qref = SIZES["capacitor"]["units_per_half"] * SIZES["capacitor"]["unit_ff"] * 1e-15 * SIZES["step_v"]
    values = {"qref": qref, "idd": -150e-6, "vdd": 1.8}
    for index, tag in zip(netlist.PULSE_MEASURED, TAGS):
        bit, start = netlist.PULSE_BITS[index], netlist.pulse_period_start(index, PERIOD)
        sign = -1 if bit else 1
        late = sign * 2e-9
        values.update({f"q_p_{tag}": sign * qref, f"q_n_{tag}": -sign * qref, f"ireset_{tag}": late,
                       f"tail_late_{tag}": late * math.exp(0.5 / 0.75), f"tail_early_{tag}": late * math.exp(1.5 / 0.75),
                       f"peak_{tag}": sign * 90e-6, f"tpeak_{tag}": start + 3.4e-9, f"lag_{tag}": start + PERIOD + 30e-12,
                       f"off4_rst_{tag}": start + 2.60e-9, f"on4_bssp_{tag}": start + 2.65e-9,
                       f"offt_g{SEGMENTS}_{tag}": start + 10.05e-9, f"ont_rst_{tag}": start + 10.10e-9})
        for half in ("rising", "falling"):
            values.update({f"offm_g{k}_{half}_{tag}": start + 4.25e-9 for k in range(1, SEGMENTS)})
            values[f"onm_g{SEGMENTS}_{half}_{tag}"] = start + 4.30e-9
        for k in range(1, SEGMENTS + 1):
            values.update({f"g{k}_peak_{tag}": 1.8, f"sw{k}_switch_{tag}": 0.002, f"sw{k}_resistor_{tag}": 0.04})
    values.update(changes)
    return values


def test_clean_pulse_figures():
    figures = bench.pulse_figures(measured(), SIZES, LIMITS)
    qref = SIZES["capacitor"]["units_per_half"] * SIZES["capacitor"]["unit_ff"] * 1e-15 * SIZES["step_v"]
    assert figures["charge_ratio"] == pytest.approx(1.0)
    assert figures["supp_db"] == pytest.approx(20 * math.log10(2 * 2 * qref / (PERIOD * 2e-9)))
    assert figures["tail_ns"] == pytest.approx(0.75)
    assert figures["idd_ua"] == pytest.approx(150.0)
    assert figures["mc_pass"] == 1.0
    assert figures["lag_ps"] == pytest.approx(30.0)
    assert figures["gap_t4_ps"] == pytest.approx(50.0)
    assert figures["gap_tm_ps"] == pytest.approx(50.0)
    assert figures["gap_t_ps"] == pytest.approx(50.0)
    assert figures["switch_ratio"] == pytest.approx(0.05)
    assert figures["tpeak_ns"] == pytest.approx(3.4)
    for tag in TAGS:
        assert figures[f"charge_p_{tag}"] == pytest.approx(1.0) and figures[f"charge_n_{tag}"] == pytest.approx(1.0)


@pytest.mark.parametrize("worse, better", [TAGS, TAGS[::-1]])
def test_suppression_takes_the_worse_period(worse, better):
    values = measured()
    values[f"ireset_{worse}"] *= 2
    figures = bench.pulse_figures(values, SIZES, LIMITS)
    assert figures["supp_db"] == pytest.approx(figures[f"supp_db_{worse}"])
    assert figures[f"supp_db_{better}"] - figures["supp_db"] == pytest.approx(20 * math.log10(2))


@pytest.mark.parametrize("worse, better", [TAGS, TAGS[::-1]])
def test_charge_takes_the_period_farther_from_one(worse, better):
    values = measured()
    for half in ("p", "n"):
        values[f"q_{half}_{worse}"] *= 0.97
        values[f"q_{half}_{better}"] *= 1.01
    assert bench.pulse_figures(values, SIZES, LIMITS)["charge_ratio"] == pytest.approx(0.97)


@pytest.mark.parametrize("higher", TAGS)
def test_peak_and_lag_take_the_greater_period(higher):
    values = measured(**{f"peak_{higher}": measured()[f"peak_{higher}"] * 1.1})
    values[f"lag_{higher}"] += 40e-12
    figures = bench.pulse_figures(values, SIZES, LIMITS)
    assert figures["peak_ua"] == pytest.approx(99.0)
    assert figures["lag_ps"] == pytest.approx(70.0)


@pytest.mark.parametrize("supp_scale, charge_scale, passed", [
    (1.0, 1.0, 1.0),
    (10 ** (-(bench.pulse_figures(measured(), SIZES, LIMITS)["supp_db"] - 30.01) / 20), 1.0, 1.0),
    (10 ** (-(bench.pulse_figures(measured(), SIZES, LIMITS)["supp_db"] - 29.99) / 20), 1.0, 0.0),
    (1.0, 1.0199, 1.0), (1.0, 1.0201, 0.0), (1.0, 0.9801, 1.0), (1.0, 0.9799, 0.0),
])
def test_sample_passes_only_inside_both_limits(supp_scale, charge_scale, passed):
    values = measured()
    for tag in TAGS:
        values[f"ireset_{tag}"] /= supp_scale
        values[f"q_p_{tag}"] *= charge_scale
        values[f"q_n_{tag}"] *= charge_scale
    assert bench.pulse_figures(values, SIZES, LIMITS)["mc_pass"] == passed


def test_limits_from_the_corner_parameters():
    assert bench.limits({"SIGNOFF_SUPP_MIN_DB": "30", "SIGNOFF_CHARGE_TOL": "0.02"}) == LIMITS
    with pytest.raises(bench.BenchError, match="SUPP_MIN_DB"):
        bench.limits({"SIGNOFF_CHARGE_TOL": "0.02"})
    with pytest.raises(bench.BenchError, match="CHARGE_TOL"):
        bench.limits({"SIGNOFF_SUPP_MIN_DB": "30", "SIGNOFF_CHARGE_TOL": "two percent"})


@pytest.mark.parametrize("name", ["qref", f"ireset_{TAGS[0]}", f"sw1_resistor_{TAGS[1]}"])
def test_zero_that_no_figure_can_divide_by(name):
    with pytest.raises(bench.BenchError):
        bench.pulse_figures(measured(**{name: 0.0}), SIZES, LIMITS)


@pytest.mark.parametrize("name", [f"q_n_{TAGS[0]}", f"lag_{TAGS[1]}", f"onm_g{SEGMENTS}_falling_{TAGS[0]}",
                                  f"ont_rst_{TAGS[1]}", f"tail_early_{TAGS[0]}"])
def test_missing_measure_fails(name):
    values = measured()
    del values[name]
    with pytest.raises(bench.BenchError):
        bench.pulse_figures(values, SIZES, LIMITS)


def test_tail_at_the_floor_has_no_time_constant():
    values = measured()
    values[f"tail_early_{TAGS[1]}"] = values[f"tail_late_{TAGS[1]}"]
    assert bench.pulse_figures(values, SIZES, LIMITS)["tail_ns"] == pytest.approx(0.75)
    values[f"tail_early_{TAGS[0]}"] = -values[f"tail_late_{TAGS[0]}"]
    assert "tail_ns" not in bench.pulse_figures(values, SIZES, LIMITS)


@pytest.mark.parametrize("longer", TAGS)
def test_tail_takes_the_longer_period(longer):
    values = measured()
    values[f"tail_early_{longer}"] = values[f"tail_late_{longer}"] * math.e
    assert bench.pulse_figures(values, SIZES, LIMITS)["tail_ns"] == pytest.approx(1.0)


def test_middle_gate_skipped_by_the_clamp_has_no_switch_figure():
    values = measured(**{f"g2_peak_{TAGS[0]}": 0.3, f"sw2_switch_{TAGS[0]}": 0.3})
    assert bench.pulse_figures(values, SIZES, LIMITS)["switch_ratio"] == pytest.approx(0.05)


@pytest.mark.parametrize("gate", [1, SEGMENTS])
def test_first_or_last_gate_that_never_rises_fails(gate):
    with pytest.raises(bench.BenchError, match="never rose"):
        bench.pulse_figures(measured(**{f"g{gate}_peak_{TAGS[1]}": 0.2}), SIZES, LIMITS)


# probes of the core inside the top cell

BENCH_FILE = """.ic v(xdut.xcore.topp)=0.3
meas tran g1_peak_p1 max v(xdut.G1) from=1 to=2
let across_switch = v(xdut.xcore.topp) - v(xdut.xcore.mp1)
meas tran sw1_switch_p1 find across_switch at=1
"""
FLAT = """X1 xcore_topp__a_1_2t0 g1 xcore_mp1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 xcore_mp1__a_3_4t0 OUTP__label12xt1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.3
"""
# a layout fault: the extraction names the inner nets by place
FAULTED = """X1 net_1_2 g1 net_5_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 OUTN__label13xt2 net_7_8 VSS sky130_fd_pr__res_xhigh_po_1p41 l=0.62
"""


def flattened(tmp_path, cells):
    (tmp_path / "build" / "bench").mkdir(parents=True, exist_ok=True)
    (tmp_path / "build" / "bench" / "pulse_bench.spice").write_text(BENCH_FILE)
    deck = bench.flatten_probes(f".include {tmp_path}/build/bench/pulse_bench.spice\n", {"dir": tmp_path}, cells, 0.3)
    assert "flat.pulse_bench.spice" in deck
    return (tmp_path / "flat.pulse_bench.spice").read_text()


def test_probes_keep_the_schematic_names(tmp_path):
    deck = f".include {tmp_path}/build/bench/pulse_bench.spice\n"
    assert bench.flatten_probes(deck, {"dir": tmp_path}, ".subckt scsr_core OUTP OUTN\n.ends\n", 0.3) == deck


def test_probes_follow_the_flattened_extraction(tmp_path):
    text = flattened(tmp_path, FLAT)
    assert ".ic v(xdut.xcore_topp)=0.3" in text and "v(xdut.xcore_mp1)" in text
    assert ".ic v(xdut.xcore_mp1__a_3_4t0)=0.3" in text


def test_extraction_that_lost_the_inner_names_keeps_the_port_figures(tmp_path):
    text = flattened(tmp_path, FAULTED)
    assert "xcore" not in text and "across_" not in text
    assert "meas tran g1_peak_p1" in text
    assert ".ic v(xdut.net_7_8)=0.3" in text


def test_probes_into_a_netlist_without_the_core_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="neither"):
        bench.flatten_probes(".include x/build/bench/pulse_bench.spice\n", {"dir": tmp_path}, "X1 a b c d nfet\n", 0.3)


def test_branch_ends_in_either_order():
    cells = FAULTED + "X3 net_9 OUTP__label12xt0 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3\n"
    cells += "X4 net_10 net_11 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3\n"
    assert bench.branch_ends(cells) == ["net_7_8", "net_9"]


def test_switch_figures_left_out_together_only():
    values = measured()
    for tag in TAGS:
        for k in range(1, SEGMENTS + 1):
            del values[f"sw{k}_switch_{tag}"], values[f"sw{k}_resistor_{tag}"]
    assert "switch_ratio" not in bench.pulse_figures(values, SIZES, LIMITS)
    values = measured()
    del values[f"sw2_switch_{TAGS[0]}"]
    with pytest.raises(bench.BenchError):
        bench.pulse_figures(values, SIZES, LIMITS)


# the bench's stimuli

def test_measured_periods_follow_a_change_of_the_bit():
    for index in netlist.PULSE_MEASURED:
        assert netlist.PULSE_BITS[index] != netlist.PULSE_BITS[index - 1]


def test_tail_points_lie_after_the_clamp_and_before_the_reset_edge():
    assert PERIOD / 2 + 1e-9 < PERIOD - netlist.PULSE_TAIL[0] < PERIOD - netlist.PULSE_TAIL[1] < PERIOD


# the whole DAC on its schematic netlists, against a second simulation and a hand calculation

def schematic_point(folder):
    """The slow point, ss_1v62 at -40 C, where the suppression lies nearest its row. At tt the
    schematic reads 96 to 99 dB, where the reset edge's current of about a nanoamp is so small
    that the pulse bench's tolerance of 3e-4 moved the bench and the hand figure 3 dB apart."""
    from test_bench import header
    folder.mkdir()
    cells = folder / "cells.spice"
    cells.write_text(netlist.dac_netlist(SIZES, "sizes") + netlist.ctrl_netlist(SIZES, "sizes") + netlist.core_netlist(SIZES, "sizes"))
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header(folder, -40, "ss", "high", 1.62)),
            "SIGNOFF_NETLIST": str(cells), "SIGNOFF_TEMP": "-40", "SIGNOFF_RES": "high", "SIGNOFF_CAP": "high",
            "SIGNOFF_VDD": "1.62", "SIGNOFF_SUPP_MIN_DB": "30", "SIGNOFF_CHARGE_TOL": "0.02"}


def test_charge_and_suppression_at_the_slow_point_by_a_second_run_and_by_hand(tmp_path):
    """At ss_1v62, -40 C: the charge ratio against the core bench's with ideal phases, and the
    suppression against the tail's two points carried to the reset edge by hand."""
    decks = {name: ROOT / "build" / "xschem" / f"{name}_tb.spice" for name in ("pulse", "core")}
    for deck in decks.values():
        if not deck.exists():
            pytest.fail(f"{deck} is not built; run make benches")
    environ = schematic_point(tmp_path / "pulse")
    figures = bench.pulse(decks["pulse"], environ)
    raw = {key.lower(): float(value) for key, value in spice.VALUE.findall((tmp_path / "pulse" / "pulse.log").read_text())}

    # second run: the core bench on the core's schematic, its phases ideal
    where = bench.point(schematic_point(tmp_path / "core"))
    where["netlist"] = str(tmp_path / "core" / "core.cells.spice")
    Path(where["netlist"]).write_text(netlist.core_netlist(SIZES, "sizes"))
    design = sizing.load_design(ROOT / "design" / "scsr_dac.toml")
    log = bench.simulate(decks["core"], where, design, "core")
    core = bench.core_figures(bench.measures(log, bench.core_names(SEGMENTS)), SIZES)
    assert figures["charge_ratio"] == pytest.approx(core["charge_ratio"], abs=0.01)

    # by hand: the tail's exponential from two points, carried to the start of the fall of CK180
    early, late = netlist.PULSE_TAIL
    for tag in TAGS:
        tau = (early - late) / math.log(raw[f"tail_early_{tag}"] / raw[f"tail_late_{tag}"])
        current = raw[f"tail_late_{tag}"] * math.exp(-(late - netlist.CLOCK_EDGE / 2) / tau)
        charge = raw[f"q_p_{tag}"] - raw[f"q_n_{tag}"]
        hand = 20 * math.log10(2 * abs(charge) / (PERIOD * abs(current)))
        assert figures[f"supp_db_{tag}"] == pytest.approx(hand, abs=1.0)
