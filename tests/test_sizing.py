import json
import math
from pathlib import Path

import pytest

from pukeko_shaper import sizing

ROOT = Path(__file__).resolve().parent.parent


def test_committed_sizes_are_the_first_pass(design):
    fresh = sizing.size(design, "design/scsr_dac.toml")
    committed = json.loads((ROOT / "design" / "scsr_dac.sizes.json").read_text())
    assert json.loads(json.dumps(fresh)) == committed


# RC spread by hand from the model card

def test_rc_spread_ends(design):
    room = 1 + (-1.47e-3 - 5e-7 * 2000) * 2 + 2.7e-6 * 4
    slow = 2300 / 2000 * (1 + (-1.47e-3 - 5e-7 * 2300) * -65 + 2.7e-6 * 65 ** 2) / room
    fast = 1700 / 2000 * (1 + (-1.47e-3 - 5e-7 * 1700) * 100 + 2.7e-6 * 100 ** 2) / room
    slow *= 2.23 * 4.445 ** 2 / (2.0 * 4.35 ** 2)
    fast *= 1.78 * 4.255 ** 2 / (2.0 * 4.35 ** 2)
    points = sizing.rc_points(design)
    assert points[0] == pytest.approx(fast, abs=1e-4)
    assert points[-1] == pytest.approx(slow, abs=1e-4)
    assert 1.0 in points and len(points) == 9


def test_resistor_temperature_factor_matches_the_plan(design):
    kit = design["kit"]
    room = sizing.temperature_factor(kit, 27, 2000)
    assert sizing.temperature_factor(kit, -40, 2000) / room == pytest.approx(1.17, abs=0.01)
    assert sizing.temperature_factor(kit, 125, 2000) / room == pytest.approx(0.78, abs=0.01)


# devices by hand

def test_unit_capacitance(design):
    assert sizing.unit_capacitance_ff(design) == pytest.approx(2.0 * 4.35 ** 2)


# in-band noise by hand

def test_ktc_noise_by_hand():
    # 4kTC over 81 against (2 C VREF)^2 / 2, with C = 150 fF, VREF = 0.3 V at 300.15 K
    variance = 4 * 1.380649e-23 * 300.15 * 150e-15 / 81
    assert variance == pytest.approx(3.0699e-35, rel=1e-3)
    assert sizing.ktc_noise_dbfs(150e-15, 0.3, 81) == pytest.approx(-81.20, abs=0.01)
    # half the capacitor, 3 dB more noise
    assert sizing.ktc_noise_dbfs(75e-15, 0.3, 81) - sizing.ktc_noise_dbfs(150e-15, 0.3, 81) == pytest.approx(3.01, abs=0.01)


def test_quantization_noise_by_hand():
    # (4/12) pi^4 / (5 81^5) over 1/2, the textbook second-order figure
    assert sizing.quantization_noise_dbfs(2, 81) == pytest.approx(-84.29, abs=0.01)
    # a first-order loop gains 9 dB for each doubling of the OSR, a second-order one 15 dB
    assert sizing.quantization_noise_dbfs(1, 81) - sizing.quantization_noise_dbfs(1, 162) == pytest.approx(9.03, abs=0.01)
    assert sizing.quantization_noise_dbfs(2, 81) - sizing.quantization_noise_dbfs(2, 162) == pytest.approx(15.05, abs=0.01)


@pytest.mark.parametrize("arguments", [(0.0, 0.3, 81), (150e-15, -0.3, 81), (150e-15, 0.3, 0)])
def test_ktc_noise_refuses_a_garbled_input(arguments):
    with pytest.raises(sizing.DesignError):
        sizing.ktc_noise_dbfs(*arguments)


@pytest.mark.parametrize("arguments", [(0, 81), (2, 0)])
def test_quantization_noise_refuses_a_garbled_input(arguments):
    with pytest.raises(sizing.DesignError):
        sizing.quantization_noise_dbfs(*arguments)


def test_resistor_of_the_plan(design):
    # 10.46 kohm for w = 1.41 um, l = 7.05 um, as ngspice reads the kit's model
    assert sizing.resistor_ohm(design, 7.05) == pytest.approx(10460, rel=0.002)
    assert sizing.resistor_length_um(design, sizing.resistor_ohm(design, 7.05)) == pytest.approx(7.05)


def test_resistor_too_short(design):
    with pytest.raises(sizing.DesignError, match="shortest"):
        sizing.resistor_length_um(design, 600.0)


def test_switch_table_interpolates_and_refuses_outside(design):
    assert sizing.switch_ohm_um(design, "slow", 0.0)[0] == pytest.approx(842.5)
    assert sizing.switch_ohm_um(design, "slow", 0.025)[0] == pytest.approx((842.5 + 889.3) / 2)
    with pytest.raises(sizing.DesignError, match="outside"):
        sizing.switch_ohm_um(design, "slow", 0.61)
    with pytest.raises(sizing.DesignError, match="outside"):
        sizing.switch_ohm_um(design, "typical", -0.01)


def test_tail_meets_its_resized_time_constant(design):
    sizes = sizing.size(design)
    target = sizes["pulse"]["tau_over_t"] * sizes["timing"]["period_ns"] * design["resize"]["tail_scale"]
    assert sizes["tail_ns"] == pytest.approx(target, rel=0.01)


@pytest.mark.parametrize("scale", [0.0, 1.01])
def test_tail_scale_outside_its_range(design, scale):
    design["resize"]["tail_scale"] = scale
    with pytest.raises(sizing.DesignError, match="tail_scale"):
        sizing.check_design(design)


def test_resistor_scale_by_hand(design):
    room = 1 + (-1.47e-3 - 5e-7 * 2000) * 2 + 2.7e-6 * 4
    hot = 2300 / 2000 * (1 + (-1.47e-3 - 5e-7 * 2300) * 100 + 2.7e-6 * 100 ** 2) / room
    assert sizing.resistor_scale(design, "high", 125) == pytest.approx(hot, rel=1e-9)
    assert sizing.resistor_scale(design, "typical", 27) == pytest.approx(1.0, rel=1e-12)


def test_switches_hold_their_share_cold_and_hot(design):
    sizes = sizing.size(design)
    tail = sizes["branches"][-1]["resistor_ohm"]
    for table, temp in (("slow", -40), ("hot", 125)):
        resistor_scale = sizing.resistor_scale(design, "high", temp)
        for branch in sizes["branches"]:
            switch = sizing.switch_ohm_um(design, table, branch["source_v"])[0] / branch["switch_w_um"]
            assert switch <= 0.1 * branch["resistor_ohm"] * resistor_scale * 1.05
        for level, width in ((0.3, sizes["plate"]["ref_w_um"]), (0.0, sizes["plate"]["vss_w_um"])):
            drive = sizing.switch_ohm_um(design, table, level)[0] / width + design["switch"]["drive_wiring_ohm"]
            assert drive <= 0.05 * tail * resistor_scale * 1.01


def test_hot_switch_binds(design):
    # At ss, 125 C the switch is weaker and the resistor 35% smaller than at -40 C.
    sizes = sizing.size(design)
    branch = sizes["branches"][0]
    cold_scale, hot_scale = sizing.resistor_scale(design, "high", -40), sizing.resistor_scale(design, "high", 125)
    cold = sizing.switch_ohm_um(design, "slow", branch["source_v"])[0] / cold_scale
    hot = sizing.switch_ohm_um(design, "hot", branch["source_v"])[0] / hot_scale
    assert hot > 1.5 * cold
    # The sizing averages the switch over its window, the figure here takes it at the mean voltage.
    room = 0.1 * branch["resistor_ohm"] * hot_scale - design["switch"]["wiring_ohm"]
    assert branch["switch_w_um"] == pytest.approx(hot * hot_scale / room, rel=0.05)


def test_wiring_counts_with_the_switch(design):
    scales = [("slow", 1.0), ("hot", 0.8)]
    # hot: 1500 / (0.1 * 2000 * 0.8 - 30) = 11.54 um; slow: 1000 / (200 - 30) = 5.88 um
    assert sizing._widest({"slow": 1000.0, "hot": 1500.0}, scales, 2000.0, 0.1, 0.42, 30.0) == 11.54
    assert sizing._widest({"slow": 3000.0, "hot": 1000.0}, scales, 2000.0, 0.1, 0.42, 30.0) == 17.65
    with pytest.raises(sizing.DesignError, match="wiring alone"):
        sizing._widest({"slow": 3000.0, "hot": 1000.0}, scales, 2000.0, 0.1, 0.42, 160.0)


def test_reset_settles_by_hand(design):
    # 1.7 ns of reset window, three quarters of it for settling, 400 fF and 80 ohm of drive:
    # 6.91 time constants to 0.1%
    design["timing"]["edge_ps"] = 300.0
    allowed = 0.75 * 1.7e-9 / (math.log(1000) * 400e-15) - 80.0
    width = sizing.reset_width_um(design, 400e-15, 80.0)
    assert width == pytest.approx(2034.6 / allowed, abs=0.011)
    assert width * allowed >= 2034.6


def test_reset_window_closed(design):
    design["timing"]["gap_ps"] = 2450.0
    with pytest.raises(sizing.DesignError, match="reset window"):
        sizing.reset_width_um(design, 400e-15, 80.0)


def test_reset_left_no_room_by_the_precharge_switch(design):
    with pytest.raises(sizing.DesignError, match="precharge switch alone"):
        sizing.reset_width_um(design, 400e-15, 1000.0)


def test_sizes_settle_the_reset_with_the_drawn_parasitics(design):
    sizes = sizing.size(design)
    capacitance = (4 * sizing.unit_capacitance_ff(design, "high") + sizes["capacitor"]["parasitic_ff"]) * 1e-15
    precharge = max(sizing.switch_ohm_um(design, "hot", 0.3)[0] / sizes["precharge"]["ref_w_um"],
                    sizing.switch_ohm_um(design, "hot", 0.0)[0] / sizes["precharge"]["vss_w_um"])
    assert sizes["reset"]["w_um"] == sizing.reset_width_um(design, capacitance, precharge)
    assert sizes["precharge"]["ref_w_um"] > sizes["precharge"]["vss_w_um"]


def test_rounding_cycle_ends_with_the_wider_switches(design):
    # With the tail at the search's tau the reset and the precharge switches trade 0.01 um back
    # and forth between two states.
    design["resize"]["tail_scale"] = 1.0
    sizes = sizing.size(design)
    capacitance = (4 * sizing.unit_capacitance_ff(design, "high") + sizes["capacitor"]["parasitic_ff"]) * 1e-15
    precharge = sizing.precharge_widths_um(design, capacitance)
    assert [sizes["precharge"]["ref_w_um"], sizes["precharge"]["vss_w_um"]] >= precharge
    assert sizes["reset"]["w_um"] >= sizing.reset_width_um(design, capacitance, sizing.switch_ohm_um(design, "hot", 0.3)[0]
                                                           / sizes["precharge"]["ref_w_um"]) - 0.01


def test_precharge_switches_take_their_share_by_hand(design):
    # 1.9 ns of reset window, three quarters of it, 250 fF: 6.91 time constants to 0.1%
    share = 0.75 * 1.9e-9 / (math.log(1000) * 250e-15) * design["switch"]["precharge_share"]
    ref, vss = sizing.precharge_widths_um(design, 250e-15)
    assert ref == pytest.approx(2034.6 / share, abs=0.011)
    assert vss == pytest.approx(1392.7 / share, abs=0.011)


def test_charge_of_a_half(design):
    sizes = sizing.size(design)
    charge_fc = sizes["capacitor"]["drawn_ff"] * sizes["step_v"]
    assert charge_fc == pytest.approx(design["dac"]["capacitance_ff"] * design["dac"]["vref"], rel=0.02)


# the pulse against the rows

def test_review_six_rejected_on_the_peak_row(design):
    # the review's case starts the discharge at T/4 itself
    design["timing"]["break_ps"] = 0.0
    for segments in (4, 5):
        found = sizing.judge(design, segments, 0.15, 0.07)
        assert "peak_vs_scr" in found["missed"]
        # With 4.2 um MIM units the spread's slow end is a little faster than with 6 um ones,
        # and M = 4 reads 0.598, past the row less the search's margin.
        limit = design["rows"]["peak_ratio_max"] - design["search"]["peak_margin"]
        assert found["worst"]["peak_ratio"][0] > limit


def test_chosen_pulse_passes(design):
    found = sizing.choose_pulse(design)
    assert found["missed"] == []
    assert found["worst"]["supp_db"][0] >= 31
    assert found["worst"]["peak_ratio"][0] <= 0.59


def test_suppression_just_past_the_row(design):
    chosen = sizing.choose_pulse(design)
    design["rows"]["supp_min_db"] = chosen["worst"]["supp_db"][0] - design["search"]["supp_margin_db"] + 0.01
    found = sizing.judge(design, chosen["segments"], chosen["gamma"], chosen["tau_over_t"])
    assert "suppression" in found["missed"]


def test_peak_just_past_the_row(design):
    chosen = sizing.choose_pulse(design)
    design["rows"]["peak_ratio_max"] = chosen["worst"]["peak_ratio"][0] + design["search"]["peak_margin"] - 0.001
    found = sizing.judge(design, chosen["segments"], chosen["gamma"], chosen["tau_over_t"])
    assert "peak_vs_scr" in found["missed"]


def test_unmeetable_target(design):
    design["rows"]["supp_min_db"] = 70.0
    with pytest.raises(sizing.DesignError, match="no pulse"):
        sizing.choose_pulse(design)


# design file

@pytest.mark.parametrize("edit, words", [
    (lambda d: d.pop("kit"), "no section"),
    (lambda d: d.__setitem__("extra", {}), "unknown section"),
    (lambda d: d["dac"].__setitem__("bias", 1.0), "unknown key"),
    (lambda d: d["dac"].pop("vref"), "missing"),
    (lambda d: d["dac"].__setitem__("vref", "high"), "must be a float"),
    (lambda d: d["dac"].__setitem__("vref", -0.3), "positive"),
    (lambda d: d["dac"].__setitem__("vref", math.nan), "not finite"),
    (lambda d: d["switch"]["slow_kohm_um"].pop(), "equal lengths"),
    (lambda d: d["switch"]["hot_kohm_um"].pop(), "equal lengths"),
    (lambda d: d["switch"].__setitem__("settle_error", 1.5), "settle_error"),
    (lambda d: d["switch"]["source_v"].reverse(), "rise"),
    (lambda d: d["kit"]["sheet_ohm"].pop("high"), "low, typical and high"),
    (lambda d: d["search"].__setitem__("gamma", [0.2, 0.1, 0.01]), "first, last, step"),
    (lambda d: d["search"].__setitem__("segments", [1]), "2 or more"),
    (lambda d: d["modulator"].__setitem__("osr", 0.0), "modulator.osr"),
    (lambda d: d["modulator"].__setitem__("order", 0), "modulator.osr"),
])
def test_garbled_design(design, edit, words):
    edit(design)
    with pytest.raises(sizing.DesignError, match=words):
        sizing.check_design(design)


def test_committed_report_is_the_first_pass(design):
    from pukeko_shaper import cli
    fresh = json.loads(json.dumps(sizing.size(design, "design/scsr_dac.toml")))
    assert cli.report(fresh) == (ROOT / "design" / "scsr_dac.sizing.md").read_text()


def test_review_four_faults_on_the_committed_sizes(design):
    from pukeko_shaper import pulse
    sizes = json.loads((ROOT / "design" / "scsr_dac.sizes.json").read_text())
    period = sizes["timing"]["period_ns"]
    instants = [t / period for t in sizes["pulse"]["instants_ns"]]
    constants = [t / period for t in sizes["pulse"]["time_constants_ns"]]
    clock, rows = design["clock"], design["rows"]

    def worst(taus):
        return pulse.worst(pulse.spread(instants, taus, sizing.pulse_start(design), clock["beta"], sizing.rc_points(design),
                                        design["spread"]["tracking"], clock["clamp"], sizes["pulse"]["scr_tau_over_t"]))

    clean = worst(constants)
    assert clean["supp_db"][0] >= rows["supp_min_db"] and clean["charge"][0] >= 1 - rows["charge_tol"]
    assert clean["peak_ratio"][0] <= rows["peak_ratio_max"]
    assert worst(constants[:-1] + [2 * constants[-1]])["supp_db"][0] < rows["supp_min_db"]
    points = pulse.spread(instants, constants[:-1] + [float("inf")], sizing.pulse_start(design), clock["beta"],
                          sizing.rc_points(design), design["spread"]["tracking"], clock["clamp"], sizes["pulse"]["scr_tau_over_t"])
    assert all(figures.charge < 1 - rows["charge_tol"] for _, _, figures in points)


def test_model_puts_both_resistor_faults_past_their_limits_on_the_drawn_tail(design):
    faults = sizing.size(design)["faults"]
    rows = design["rows"]
    assert faults["clean_supp_db"]["value"] >= rows["supp_min_db"]
    assert faults["last_resistor_doubled_supp_db"]["value"] < rows["supp_min_db"]
    assert max(faults["branch_m_open_charge"]) < 1 - rows["charge_tol"]
