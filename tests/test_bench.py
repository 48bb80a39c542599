import json
import math
import subprocess
from pathlib import Path

import pytest

from pukeko_shaper import bench, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BRANCH = CASES / "extracted_branch.spice"
BRANCH_DECK = CASES / "branch_tb.spice"
SIZES = json.loads((ROOT / "design" / "scsr_dac.sizes.json").read_text())


def header(folder, temp, process="tt", rescap="typical", vdd=1.8):
    """A header as signoff writes it for one corner point, from the kit's combined library."""
    kit = spice.kit_library().parent
    parameters = {"typical": "nom"}.get(rescap, rescap)
    lines = [f"* {process} at {temp} C", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit}/continuous/parameters_{name}.spice"
              for name in (f"fet_{process}", f"res_{parameters}", f"cap_{parameters}")]
    lines += [f".include {kit}/continuous/models_{name}.spice"
              for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{process}.spice", f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {kit}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              ".option seed=1 reltol=1e-4", f".temp {temp}", f".param vdd={vdd}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def environment(folder, temp, netlist_path=BRANCH, res="typical"):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header(folder, temp)), "SIGNOFF_NETLIST": str(netlist_path),
            "SIGNOFF_TEMP": str(temp), "SIGNOFF_RES": res, "SIGNOFF_CAP": res}


def branch_ohm(folder, temp, design, netlist_path=BRANCH):
    where = bench.point(environment(folder, temp, netlist_path))
    found = bench.measures(bench.simulate(BRANCH_DECK, where, design, "branch"), ["volts", "amps"])
    return found["volts"] / found["amps"]


# the point

def test_point_reads_signoff_names(tmp_path):
    found = bench.point(environment(tmp_path, -40, res="typ"))
    assert found["temp"] == -40.0 and found["res"] == "typical"


@pytest.mark.parametrize("key, value, words", [
    ("SIGNOFF_HEADER", "", "unset"),
    ("SIGNOFF_TEMP", "cold", "not a number"),
    ("SIGNOFF_RES", "nokit", "not low, typical or high"),
])
def test_point_refuses(tmp_path, key, value, words):
    where = environment(tmp_path, 27)
    where[key] = value
    with pytest.raises(bench.BenchError, match=words):
        bench.point(where)


# the extracted netlist, restored

def test_extracted_branch_follows_the_model_card_cold_and_hot(tmp_path, design):
    room = branch_ohm(tmp_path, 27, design)
    assert room == pytest.approx(spice.resistor_ohm(design, 7.05, 27), rel=0.005)
    assert branch_ohm(tmp_path, -40, design) / room == pytest.approx(1.17, rel=0.02)
    assert branch_ohm(tmp_path, 125, design) / room == pytest.approx(0.78, rel=0.02)


def test_restored_lengths_in_the_extracted_branch(design):
    text = BRANCH.read_text()
    cold = bench.restore(text, design, -40, "typical")
    assert f"l={spice.restored_length(design, 7.05, -40):.5f}" in cold
    assert "w=2 l=0.15" in cold


def test_netlist_without_resistor(tmp_path, design):
    bare = tmp_path / "bare.spice"
    bare.write_text("".join(line for line in BRANCH.read_text().splitlines(keepends=True) if "res_xhigh_po" not in line))
    where = bench.point(environment(tmp_path, 125, bare))
    with pytest.raises(bench.BenchError, match="no res_xhigh_po"):
        bench.simulate(BRANCH_DECK, where, design, "branch")
    assert not (tmp_path / "branch.log").exists()


def test_resistor_the_script_cannot_restore(design):
    text = BRANCH.read_text().replace("res_xhigh_po_1p41 l=7.05", "res_xhigh_po_0p35 l=7.05")
    with pytest.raises(bench.BenchError, match="1 of 1 res_xhigh_po lines could not be restored"):
        bench.restore(text, design, 125, "typical")


def test_garbled_netlist_fails_the_run(tmp_path, design):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(BRANCH.read_text().replace(".ends branch\n", ""))
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        branch_ohm(tmp_path, 27, design, garbled)


def test_deck_without_title_or_end():
    with pytest.raises(bench.BenchError, match="title"):
        bench.assemble(".param a=1\n.end\n", "h.spice", "c.spice", ROOT)
    with pytest.raises(bench.BenchError, match=r"\.end"):
        bench.assemble("* title\n.param a=1\n", "h.spice", "c.spice", ROOT)


def test_assembled_deck_drops_hand_run_lines_and_restates_the_header(tmp_path):
    path = header(tmp_path, -40)
    text = bench.assemble(BRANCH_DECK.read_text(), path, "cells.spice", ROOT)
    assert ".lib " not in text and "build/netlist" not in text
    assert text.splitlines()[1:3] == [f".include {path}", ".include cells.spice"]
    assert text.rstrip().endswith(".param vdd=1.8\n.end")


def test_missing_measure_fails():
    with pytest.raises(bench.BenchError, match="printed no qref"):
        bench.measures("q_p_b1 = 1e-13\n", ["qref"])


def test_unknown_bench_and_usage():
    assert bench.main(["noise", "deck"], {}) == 2
    assert bench.main(["core"], {}) == 2


def test_command_outside_signoff_fails(capsys):
    assert bench.main(["core", str(BRANCH_DECK)], {}) == 1
    assert "unset" in capsys.readouterr().err


# picks

def test_farthest_in_both_orders():
    assert bench.farthest([0.985, 1.012], 1.0) == 0.985
    assert bench.farthest([1.012, 0.985], 1.0) == 0.985
    assert bench.farthest([1.021, 0.99], 1.0) == 1.021
    assert bench.farthest([0.99, 1.021], 1.0) == 1.021


def test_greatest_and_least_in_both_orders():
    assert bench.greatest([0.04, 0.11]) == bench.greatest([0.11, 0.04]) == 0.11
    assert bench.least([31.0, 29.5]) == bench.least([29.5, 31.0]) == 29.5
    with pytest.raises(bench.BenchError):
        bench.greatest([])


# core figures by hand

def measured(**changes):
    """Measures of an ideal core at tt: each half takes C times the step, and every figure is clean."""
    segments = len(SIZES["branches"])
    units, step = SIZES["capacitor"]["units_per_half"], SIZES["step_v"]
    qref = SIZES["capacitor"]["unit_ff"] * 1e-15 * step
    half = units * qref
    networks = bench.segment_networks(SIZES)
    values = {"qref": qref}
    for bit in netlist.MEASURED:
        tag, sign = f"b{bit}", -1 if bit else 1
        values.update({f"q_p_{tag}": sign * half, f"q_n_{tag}": -sign * half, f"ireset_{tag}": sign * 2e-9,
                       f"peak_{tag}": sign * 90e-6, f"tpeak_{tag}": 1e-8 * bit + 2.7e-9, f"start_{tag}": 1e-8 * bit,
                       f"tail_start_{tag}": sign * 20e-6, f"tail_end_{tag}": sign * 20e-6 / math.e,
                       f"tail_from_{tag}": 4e-9, f"tail_to_{tag}": 4.75e-9, f"plate_{tag}_drive": 0.001,
                       f"settle_p_{tag}": 0.0, f"settle_n_{tag}": 0.0})
        for k in range(1, segments + 1):
            values.update({f"sw{k}_{tag}_switch": 0.002, f"sw{k}_{tag}_resistor": 0.04,
                           f"seg{k}_{tag}_volts": 0.1 * networks[k - 1] / networks[0], f"seg{k}_{tag}_amps": 1e-5})
    values.update(changes)
    return values


def test_clean_core_figures():
    figures = bench.core_figures(measured(), SIZES)
    assert figures["charge_ratio"] == pytest.approx(1.0)
    assert figures["charge_p_b0"] == pytest.approx(1.0) and figures["charge_n_b1"] == pytest.approx(1.0)
    half = SIZES["capacitor"]["units_per_half"] * SIZES["capacitor"]["unit_ff"] * 1e-15 * SIZES["step_v"]
    assert figures["supp_db"] == pytest.approx(20 * math.log10(4 * half / (1e-8 * 2e-9)))
    assert figures["switch_ratio"] == pytest.approx(0.05)
    assert figures["plate_ratio"] == pytest.approx(0.025)
    assert figures["segment_error"] == pytest.approx(0.0, abs=1e-12)
    assert figures["tail_ns"] == pytest.approx(0.75)
    assert figures["tpeak_ns"] == pytest.approx(2.7)
    assert figures["peak_tq"] == pytest.approx(90e-6 * 1e-8 / (2 * half))


@pytest.mark.parametrize("worse", ["b1", "b0"])
def test_charge_takes_the_worse_period(worse):
    values = measured()
    values[f"q_p_{worse}"] *= 1.03
    values[f"q_n_{worse}"] *= 1.03
    other = "b0" if worse == "b1" else "b1"
    values[f"q_p_{other}"] *= 0.99
    values[f"q_n_{other}"] *= 0.99
    figures = bench.core_figures(values, SIZES)
    assert figures["charge_ratio"] == pytest.approx(1.03)
    assert figures[f"charge_p_{worse}"] == pytest.approx(1.03)


@pytest.mark.parametrize("half", ["p", "n"])
@pytest.mark.parametrize("tag", ["b1", "b0"])
def test_settling_of_any_plate_shows(half, tag):
    figures = bench.core_figures(measured(**{f"settle_{half}_{tag}": -0.00033}), SIZES)
    assert figures["settle_error"] == pytest.approx(0.0011)
    assert figures[f"settle_{half}_{tag}"] == pytest.approx(-0.0011)


@pytest.mark.parametrize("tag", ["b1", "b0"])
def test_one_weak_switch_or_drive_shows_in_either_period(tag):
    figures = bench.core_figures(measured(**{f"sw2_{tag}_switch": 0.0044, f"plate_{tag}_drive": 0.0021}), SIZES)
    assert figures["switch_ratio"] == pytest.approx(0.11)
    assert figures["plate_ratio"] == pytest.approx(0.0525)


@pytest.mark.parametrize("tag", ["b1", "b0"])
def test_long_middle_resistor_shows_in_the_segments(tag):
    values = measured()
    values[f"seg3_{tag}_volts"] *= 1.05
    values["seg2_b1_volts"] *= 1.01
    assert bench.core_figures(values, SIZES)["segment_error"] == pytest.approx(0.05)


@pytest.mark.parametrize("worse, better", [("b1", "b0"), ("b0", "b1")])
def test_suppression_takes_the_worse_period(worse, better):
    values = measured()
    values[f"ireset_{worse}"] *= 2
    sizes = json.loads(json.dumps(SIZES))
    sizes["model"]["supp_db"] = 30.0
    figures = bench.core_figures(values, sizes)
    assert figures["supp_db"] == pytest.approx(figures[f"supp_db_{worse}"])
    assert figures[f"supp_db_{better}"] - figures[f"supp_db_{worse}"] == pytest.approx(20 * math.log10(2))
    # both lie far above a model of 30 dB, so the better period is the farther
    assert figures["supp_err_db"] == pytest.approx(figures[f"supp_db_{better}"] - 30.0)


@pytest.mark.parametrize("higher", ["b1", "b0"])
def test_peak_and_tail_take_the_greater_period(higher):
    values = measured()
    values[f"peak_{higher}"] *= 1.1
    values[f"tpeak_{higher}"] += 1.5e-9
    values[f"tail_to_{higher}"] += 0.25e-9
    figures = bench.core_figures(values, SIZES)
    assert figures["peak_ua"] == pytest.approx(99.0)
    assert figures["tpeak_ns"] == pytest.approx(4.2)
    assert figures["tail_ns"] == pytest.approx(1.0)


@pytest.mark.parametrize("name", ["qref", "ireset_b0", "seg2_b1_amps", "sw4_b0_resistor"])
def test_zero_that_no_figure_can_divide_by(name):
    with pytest.raises(bench.BenchError):
        bench.core_figures(measured(**{name: 0.0}), SIZES)


def test_tail_that_does_not_decay():
    with pytest.raises(bench.BenchError, match="does not decay"):
        bench.core_figures(measured(tail_end_b0=30e-6), SIZES)


# coupling by hand

PLATES = """* pieces of the plates' nets
Cw0 botp__a_1_2t3 topp__a_5_6t0 2.0f
Cw1 TOPP BOTP 1.0e-15
Cw2 botp mp3__a_7_8t1 0.5f
Cw3 botn__x1 topn 3f
Cw4 botn outp 400a
Cw5 botp VSS 9f
Cw6 topp topn 2f
"""


def test_plate_coupling_by_net():
    found = bench.plate_coupling_f(PLATES, 4)
    assert found[("p", "p")] == pytest.approx(3.5e-15)
    assert found[("n", "n")] == pytest.approx(3.0e-15)
    assert found[("n", "p")] == pytest.approx(0.4e-15)
    assert found[("p", "n")] == 0.0


def test_coupling_beyond_the_mim_by_hand():
    found = {("p", "p"): 3.5e-15, ("n", "n"): 3.0e-15, ("n", "p"): 0.4e-15, ("p", "n"): 0.0}
    # (6.5 - 0.4) / 2 = 3.05 fF, less 4 units of 0.5 fF, over 300 fF
    assert bench.coupling_pct(found, 0.5e-15, 4, 75e-15) == pytest.approx(100 * 1.05 / 300)


def test_coupling_of_either_half_counts():
    one = {("p", "p"): 3.5e-15, ("n", "n"): 0.0, ("n", "p"): 0.0, ("p", "n"): 0.0}
    other = {("p", "p"): 0.0, ("n", "n"): 3.5e-15, ("n", "p"): 0.0, ("p", "n"): 0.0}
    assert bench.coupling_pct(one, 0.0, 4, 75e-15) == bench.coupling_pct(other, 0.0, 4, 75e-15) > 0


GATES = """* pieces of a gate line
Cw0 G4__label13xn1 topp__a_5_6t0 0.3f
Cw1 mn4__a_1_2t3 g4 0.2f
Cw2 G4 OUTN 100a
Cw3 G4 VSS 5f
Cw4 rst topn 0.4f
"""


def test_gate_coupling_by_half():
    assert bench.side_coupling_f(GATES, "g4", 4) == pytest.approx({"p": 0.3e-15, "n": 0.3e-15})
    assert bench.side_coupling_f(GATES, "rst", 4) == pytest.approx({"p": 0.0, "n": 0.4e-15})
    assert bench.side_coupling_f(GATES, "g1", 4) == {"p": 0.0, "n": 0.0}


def test_net_capacitance_sums_every_piece():
    assert bench.net_capacitance_f(GATES, "g4") == pytest.approx(5.6e-15)
    assert bench.net_capacitance_f(PLATES, "topp") == pytest.approx(3.0e-15 + 2.0e-15)


def test_netlist_without_parasitics():
    with pytest.raises(bench.BenchError, match="no parasitic"):
        bench.plate_coupling_f(BRANCH.read_text().replace("Cw", "* Cw"), 4)


def test_garbled_capacitor_unit():
    with pytest.raises(bench.BenchError, match="ends in"):
        bench.plate_coupling_f("Cw0 botp topp 2.0q\n", 4)


def test_lone_unit_without_plate_capacitance():
    with pytest.raises(bench.BenchError, match="no capacitor between its plates"):
        bench.overcount_f("Cw0 top VSS 1f\n")


def test_lone_unit_overcount():
    text = ".subckt mim_unit TOP BOT\nX0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=6 w=6\nC0 TOP BOT 1.03054f\nC1 TOP VSUBS 0.17613f\n.ends\n"
    assert bench.overcount_f(text) == pytest.approx(1.03054e-15)


def test_segment_row_is_the_tolerance_the_tool_states(design):
    import tomllib
    rows = tomllib.loads((ROOT / "signoff" / "scsr_dac.toml").read_text())["spec"]
    row = next(row for row in rows if row["figure"] == "core.segment_error")
    assert row["max"] == design["rows"]["segment_tolerance"]


# overflows of the operating point's rejected steps

SOLVED = """Note: Starting dynamic gmin stepping
Error: 9.78549e+170, 2 out of range for ^
    in line b.xdut.xrg3.x0.brbody
Note: Dynamic gmin stepping completed
Initial Transient Solution
--------------------------
"""


def test_overflow_before_the_transient_solution_is_dropped():
    assert not bench.ERROR.findall(bench.settled(SOLVED + "lag_p2 = 1e-9\n"))


def test_overflow_after_the_transient_solution_stays():
    log = SOLVED + "Error: 1.2e+200, 2 out of range for ^\n"
    assert bench.ERROR.findall(bench.settled(log)) == ["Error: 1.2e+200, 2 out of range for ^"]


def test_overflow_without_a_transient_solution_stays():
    log = SOLVED.replace("Initial Transient Solution", "doAnalyses: TRAN:  Timestep too small")
    assert len(bench.ERROR.findall(bench.settled(log))) == 1


def test_other_errors_of_the_operating_point_stay():
    log = "Error: no such vector v(xdut.g4)\n" + SOLVED
    assert bench.ERROR.findall(bench.settled(log)) == ["Error: no such vector v(xdut.g4)"]


# a second solver for a first time step that KLU refuses

def fake_ngspice(monkeypatch, logs):
    """ngspice that writes the given logs in turn, and the decks that it was given."""
    decks = []

    def run(command, cwd, **keywords):
        decks.append((Path(cwd) / command[-1]).read_text())
        text, code = logs[len(decks) - 1]
        (Path(cwd) / command[3]).write_text(text)
        return subprocess.CompletedProcess(command, code, "", "")

    monkeypatch.setattr(bench.subprocess, "run", run)
    return decks


STUCK = "doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.\nrun simulation(s) aborted\n"
DECK = f"* deck\n{bench.SOLVER}\n.end\n"


def test_first_step_refused_by_klu_runs_again_on_the_other_solver(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [(STUCK, 1), ("x = 1\n", 0)])
    assert bench.run(tmp_path, DECK, "pulse") == "x = 1\n"
    assert bench.SOLVER in decks[0] and bench.FALLBACK in decks[1] and bench.SOLVER not in decks[1]
    assert (tmp_path / "pulse.klu.log").read_text() == STUCK


def test_first_step_refused_by_both_solvers_fails(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [(STUCK, 1), (STUCK, 1)])
    with pytest.raises(bench.BenchError, match="exit 1"):
        bench.run(tmp_path, DECK, "pulse")
    assert len(decks) == 2


def test_other_failures_run_once(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [("Error: unknown subckt\n", 1), ("x = 1\n", 0)])
    with pytest.raises(bench.BenchError, match="unknown subckt"):
        bench.run(tmp_path, DECK, "pulse")
    assert len(decks) == 1


def test_a_deck_without_klu_runs_once(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [(STUCK, 1), ("x = 1\n", 0)])
    with pytest.raises(bench.BenchError):
        bench.run(tmp_path, "* deck\n.end\n", "pulse")
    assert len(decks) == 1
