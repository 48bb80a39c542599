import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from pukeko_shaper import pulse, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "build" / "xschem" / "core_tb.spice"
STAND_IN = ROOT / "tests" / "cases" / "ideal_core.spice"
SIZES = json.loads((ROOT / "design" / "scsr_dac.sizes.json").read_text())
PERIOD_NS = SIZES["timing"]["period_ns"]
FIGURES = ["charge_ratio", "supp_db", "supp_err_db", "peak_ua", "peak_tq", "tpeak_ns",
           "sw1_ratio", "sw2_ratio", "sw3_ratio", "sw4_ratio", "plate_ratio", "tail_ns"]

# stand-in values
TEXT = STAND_IN.read_text()
FARADS = float(re.search(r"(?m)^CP \S+ \S+ (\S+)f$", TEXT)[1]) * 1e-15
RESISTORS = [float(value) for value in re.findall(r"(?m)^RP\d \S+ \S+ (\S+)$", TEXT)]
RON = {name: float(value) for name, value in re.findall(r"(?m)^\.model (\w+)_switch sw .*\bron=(\S+)", TEXT)}


def bench_deck(stand_in, stimuli=True):
    text = DECK.read_text()
    netlist = ".include $ROOT/build/netlist/scsr_core.spice"
    defaults = ".param vdd=1.8 vcm_level=0.3 vref_level=0.3"
    assert netlist in text and defaults in text, f"{DECK} no longer has the lines this test replaces"
    text = text.replace(netlist, f".include {stand_in}").replace(defaults, f"{defaults}\n.param vdd=1.8")
    if not stimuli:
        text = text.replace(".include $ROOT/build/bench/core_stimuli.spice\n", "")
    text = text.replace(f"$PDK_ROOT/{spice.KIT_LIBRARY}", str(spice.kit_library()))
    return text.replace("$ROOT", str(ROOT))


def run_bench(folder, deck):
    """The deck's printed figures; raises SimulationError when ngspice fails or a measure does."""
    # Run ngspice here rather than through spice.run: with the raw file that spice.run asks for,
    # ngspice -b skips every .meas line.
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "core_tb.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "-o", "core_tb.log", "core_tb.spice"], cwd=folder,
                          capture_output=True, text=True, timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    log_path = folder / "core_tb.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else done.stdout + done.stderr
    errors = [line for line in log.splitlines() if re.match(r"(?i)\s*error", line)]
    if done.returncode or errors:
        raise spice.SimulationError(f"ngspice failed (exit {done.returncode}): {errors[0] if errors else log[-400:]}")
    return spice.values(log, FIGURES)


def model(beta, tail_gap=True):
    instants = [t / PERIOD_NS for t in SIZES["pulse"]["instants_ns"]]
    constants = [t / PERIOD_NS for t in SIZES["pulse"]["time_constants_ns"]]
    # The tail gate closes one tail gap after the other branches open; an open segment stands for it.
    if tail_gap:
        instants.append(instants[-1] + SIZES["timing"]["tail_gap_ps"] * 1e-3 / PERIOD_NS)
        constants.insert(-1, math.inf)
    return pulse.evaluate(instants, constants, instants[0], beta)


@pytest.fixture(scope="module")
def built():
    if not DECK.exists():
        pytest.fail(f"{DECK} is not built; run make benches")


@pytest.fixture(scope="module")
def figures(built, tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("core"), bench_deck(STAND_IN))


@pytest.fixture(scope="module")
def beta(committed_design):
    return committed_design["clock"]["beta"]


def test_stand_in_follows_the_committed_sizes():
    capacitor = SIZES["capacitor"]
    assert FARADS == pytest.approx(capacitor["units_per_half"] * capacitor["unit_ff"] * 1e-15, rel=1e-6)
    branches = [1 / (resistor + RON["branch"]) for resistor in RESISTORS]
    segments = [branches[:1], branches[:2], branches[:3], branches[3:]]
    taus_ns = [FARADS * (RON["plate"] + 1 / sum(on)) * 1e9 for on in segments]
    assert taus_ns == pytest.approx(SIZES["pulse"]["time_constants_ns"], rel=1e-5)


def test_charge_ratio_is_the_model_charge(figures, beta):
    assert figures["charge_ratio"] == pytest.approx(model(beta).charge, abs=1e-3)


def test_suppression_follows_the_pulse_model(figures, beta):
    # The ideal switches close where the 300 ps gate ramps cross mid-supply, which are the nominal
    # instants, so only the time step (2 ps, 0.02 dB on the tail) and the tail gap remain.
    assert figures["supp_db"] == pytest.approx(model(beta).supp_db, abs=0.1)

    # The 60 ps tail gap holds the tail back: 60 / 750 of a neper lost against the committed model.
    gap_db = pulse.DB_PER_NEPER * SIZES["timing"]["tail_gap_ps"] * 1e-3 / SIZES["pulse"]["time_constants_ns"][-1]
    assert model(beta, tail_gap=False).supp_db - figures["supp_db"] == pytest.approx(gap_db, abs=0.1)

    assert figures["supp_err_db"] == pytest.approx(abs(figures["supp_db"] - SIZES["model"]["supp_db"]), abs=0.01)


def test_peak_at_the_start_of_the_pulse(figures, beta):
    figure = model(beta)
    assert figures["peak_tq"] == pytest.approx(figure.peak / figure.charge, rel=2e-3)

    # first segment, both halves
    first_ua = 2 * FARADS * SIZES["step_v"] / (SIZES["pulse"]["time_constants_ns"][0] * 1e-9) * 1e6
    assert figures["peak_ua"] == pytest.approx(first_ua, rel=2e-3)

    # The equi-ripple segments start within 1e-4 of one another. A switch closes one time step
    # after its instant, which costs the later starts more than that, so the first start wins.
    assert figures["tpeak_ns"] == pytest.approx(SIZES["pulse"]["instants_ns"][0], abs=0.02)


def test_switch_ratios_are_on_resistance_over_resistor(figures):
    for branch, resistor in enumerate(RESISTORS, start=1):
        assert figures[f"sw{branch}_ratio"] == pytest.approx(RON["branch"] / resistor, rel=1e-3)
    assert figures["plate_ratio"] == pytest.approx(RON["plate"] / RESISTORS[-1], rel=1e-3)


def test_doubled_tail_resistor_reads_far_below_the_model(built, tmp_path, beta):
    broken = re.sub(r"(?m)^(R[PN]4 \S+ \S+ )(\S+)$", lambda match: f"{match[1]}{2 * float(match[2]):.2f}", TEXT)
    assert broken != TEXT
    stand_in = tmp_path / "slow_tail.spice"
    stand_in.write_text(broken)
    folder = tmp_path / "run"
    folder.mkdir()
    assert run_bench(folder, bench_deck(stand_in))["supp_db"] < model(beta).supp_db - 20


def test_deck_without_stimuli_raises(built, tmp_path):
    with pytest.raises(spice.SimulationError):
        run_bench(tmp_path, bench_deck(STAND_IN, stimuli=False))


def test_swapped_outputs_read_a_negative_charge(built, tmp_path):
    deck = bench_deck(STAND_IN)
    swapped = re.sub(r"(?m)^(xdut )OUTP OUTN ", r"\1OUTN OUTP ", deck)
    assert swapped != deck
    assert run_bench(tmp_path, swapped)["charge_ratio"] < -0.98


def test_tail_time_constant_is_branch_m_alone(figures):
    assert figures["tail_ns"] == pytest.approx(SIZES["pulse"]["time_constants_ns"][-1], rel=5e-3)
