import json
import math
import re
from pathlib import Path

import pytest

from pukeko_shaper import bench, netlist, pulse
from test_bench import header

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "build" / "xschem" / "core_tb.spice"
SIZES = json.loads((ROOT / "design" / "scsr_dac.sizes.json").read_text())
PERIOD_NS = SIZES["timing"]["period_ns"]
FARADS = SIZES["capacitor"]["units_per_half"] * SIZES["capacitor"]["unit_ff"] * 1e-15
RESET_OHM, PLATE_OHM, BRANCH_OHM = 50.0, 25.0, 50.0


def stand_in(long_resistor=None, weak_switch=None, reset_ohm=RESET_OHM):
    """scsr_core from ideal elements: the MIM units of tt, switches that close at mid-supply and
    resistors that give each branch the drawn resistor plus the switch at tt of the sizes.

    long_resistor = (half, branch, factor) and weak_switch = (half, branch, factor) put one
    half out of step with the other.
    """
    segments = len(SIZES["branches"])
    ports = " ".join(["OUTP OUTN VCM VREF VSS RST BREFP BSSP BREFN BSSN PREFP PSSP PREFN PSSN"]
                     + [f"G{k}" for k in range(1, segments + 1)])
    lines = ["* scsr_core stand-in from ideal elements, written by tests/test_core_bench.py", f".subckt scsr_core {ports}"]
    for half in ("P", "N"):
        lines += [f"C{half} TOP{half} BOT{half} {FARADS * 1e15:.4f}f",
                  f"SRST{half} TOP{half} VCM RST VSS reset_switch",
                  f"SBREF{half} BOT{half} VREF BREF{half} VSS plate_switch",
                  f"SBSS{half} BOT{half} VSS BSS{half} VSS plate_switch",
                  f"SPREF{half} BOT{half} VREF PREF{half} VSS plate_switch",
                  f"SPSS{half} BOT{half} VSS PSS{half} VSS plate_switch"]
        for k, branch in enumerate(SIZES["branches"], start=1):
            ohms = branch["resistor_ohm"] + branch["switch_ohm"] - BRANCH_OHM
            model = "branch_switch"
            if long_resistor and long_resistor[:2] == (half, k):
                ohms *= long_resistor[2]
            if weak_switch and weak_switch[:2] == (half, k):
                model = "weak_switch"
            lines += [f"S{half}{k} TOP{half} M{half}{k} G{k} VSS {model}", f"R{half}{k} M{half}{k} OUT{half} {ohms:.3f}"]
    factor = weak_switch[2] if weak_switch else 1.0
    lines += ["* switches close at mid-supply",
              f".model reset_switch sw vt={{vdd/2}} vh=0 ron={reset_ohm} roff=1e12",
              f".model plate_switch sw vt={{vdd/2}} vh=0 ron={PLATE_OHM} roff=1e12",
              f".model branch_switch sw vt={{vdd/2}} vh=0 ron={BRANCH_OHM} roff=1e12",
              f".model weak_switch sw vt={{vdd/2}} vh=0 ron={BRANCH_OHM * factor} roff=1e12",
              ".ends scsr_core", ""]
    return "\n".join(lines)


def run_bench(folder, cells_text, deck_text=None):
    """The bench's measures on a stand-in, through the bench script's own deck assembly and run.

    An ideal switch closes within one time step, where a transistor closes over its gate ramp,
    so the stand-in runs with the deck's largest step cut to 1 ps.
    """
    if not DECK.exists():
        pytest.fail(f"{DECK} is not built; run make benches")
    cells = folder / "cells.spice"
    cells.write_text(cells_text)
    text = deck_text or DECK.read_text()
    fine = re.sub(r"(?m)^(\.tran \S+ \S+ 0) \S+$", r"\1 1p", text)
    assert fine != text, "the deck's .tran line has changed"
    deck = bench.assemble(fine, header(folder, 27), cells, ROOT)
    return bench.measures(bench.run(folder, deck, "core"), bench.core_names(len(SIZES["branches"])))


def model(tail_gap=True):
    """The pulse model of the stand-in: C times the plate switch plus each segment's network."""
    networks = bench.segment_networks(SIZES)
    instants = [t / PERIOD_NS for t in SIZES["pulse"]["instants_ns"]]
    constants = [FARADS * (PLATE_OHM + ohms) * 1e9 / PERIOD_NS for ohms in networks]
    # The tail gate closes one tail gap after the other branches open; an open segment stands for it.
    if tail_gap:
        instants.append(instants[-1] + SIZES["timing"]["tail_gap_ps"] * 1e-3 / PERIOD_NS)
        constants.insert(-1, math.inf)
    return pulse.evaluate(instants, constants, instants[0], 1.0), constants[-1] * PERIOD_NS


@pytest.fixture(scope="module")
def values(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("core"), stand_in())


@pytest.fixture(scope="module")
def figures(values):
    return bench.core_figures(values, SIZES)


def test_charge_ratio_is_the_model_charge(figures):
    assert figures["charge_ratio"] == pytest.approx(model()[0].charge, abs=1e-3)
    for name in ("charge_p_b1", "charge_n_b1", "charge_p_b0", "charge_n_b0"):
        assert figures[name] == pytest.approx(model()[0].charge, abs=1e-3)


def test_suppression_follows_the_pulse_model(figures):
    # The ideal switches close where the 300 ps gate ramps cross mid-supply, which are the nominal
    # instants, so only the time step (2 ps, 0.02 dB on the tail) and the tail gap remain.
    assert figures["supp_db"] == pytest.approx(model()[0].supp_db, abs=0.1)
    figure, tail_ns = model(tail_gap=False)
    gap_db = pulse.DB_PER_NEPER * SIZES["timing"]["tail_gap_ps"] * 1e-3 / tail_ns
    assert figure.supp_db - figures["supp_db"] == pytest.approx(gap_db, abs=0.1)
    assert figures["supp_err_db"] == pytest.approx(abs(figures["supp_db"] - SIZES["model"]["supp_db"]), abs=0.01)


def test_peak_at_the_start_of_the_pulse(figures):
    figure = model()[0]
    assert figures["peak_tq"] == pytest.approx(figure.peak / figure.charge, rel=3e-3)
    first_ua = 2 * FARADS * SIZES["step_v"] / (FARADS * (PLATE_OHM + bench.segment_networks(SIZES)[0])) * 1e6
    assert figures["peak_ua"] == pytest.approx(first_ua, rel=3e-3)
    # the equi-ripple starts carry the same current, and the first wins by a time step
    assert figures["tpeak_ns"] == pytest.approx(SIZES["pulse"]["instants_ns"][0], abs=0.02)


def test_switch_and_drive_ratios_are_on_resistance_over_resistor(values):
    for bit in netlist.MEASURED:
        for k, branch in enumerate(SIZES["branches"], start=1):
            resistor = branch["resistor_ohm"] + branch["switch_ohm"] - BRANCH_OHM
            ratio = abs(values[f"sw{k}_b{bit}_switch"] / values[f"sw{k}_b{bit}_resistor"])
            assert ratio == pytest.approx(BRANCH_OHM / resistor, rel=2e-3)
    tail = SIZES["branches"][-1]["resistor_ohm"] + SIZES["branches"][-1]["switch_ohm"] - BRANCH_OHM
    assert bench.core_figures(values, SIZES)["plate_ratio"] == pytest.approx(PLATE_OHM / tail, rel=2e-3)


def test_segments_and_settling_of_the_clean_stand_in(figures):
    assert figures["segment_error"] < 2e-3
    assert figures["settle_error"] < 1e-5


def test_slow_reset_settles_as_one_time_constant(tmp_path):
    # The kick arrives as the precharge gate crosses mid-supply, a gap after the period's start,
    # and is read where the reset gate starts to fall.
    timing = SIZES["timing"]
    held = (PERIOD_NS * 250 - timing["gap_ps"] - timing["edge_ps"] / 2) * 1e-12
    figures = bench.core_figures(run_bench(tmp_path, stand_in(reset_ohm=2000.0)), SIZES)
    assert figures["settle_error"] == pytest.approx(math.exp(-held / ((2000.0 + PLATE_OHM) * FARADS)), rel=0.05)


def test_tail_time_constant_is_branch_m_alone(figures):
    assert figures["tail_ns"] == pytest.approx(model()[1], rel=5e-3)


def test_one_half_out_of_step_shows_in_its_rising_period(tmp_path):
    # P rises in the period of bit 0, N in that of bit 1
    # 20 times weaker, so that it stands above branch M's clean share of its short resistor
    values = run_bench(tmp_path, stand_in(long_resistor=("P", 3, 1.5), weak_switch=("N", 2, 20.0)))
    branch = SIZES["branches"][1]
    resistor = branch["resistor_ohm"] + branch["switch_ohm"] - BRANCH_OHM
    assert abs(values["sw2_b1_switch"] / values["sw2_b1_resistor"]) == pytest.approx(20 * BRANCH_OHM / resistor, rel=2e-3)
    assert abs(values["sw2_b0_switch"] / values["sw2_b0_resistor"]) == pytest.approx(BRANCH_OHM / resistor, rel=2e-3)
    figures = bench.core_figures(values, SIZES)
    assert figures["switch_ratio"] == pytest.approx(20 * BRANCH_OHM / resistor, rel=2e-3)

    # branch 3 alone is long, so segment 3 reads its share of the network long and the tail clean
    networks = bench.segment_networks(SIZES)
    branches = [b["resistor_ohm"] + b["switch_ohm"] for b in SIZES["branches"]]
    branches[2] += 0.5 * (branches[2] - BRANCH_OHM)
    long = 1 / sum(1 / ohms for ohms in branches[:3])
    assert figures["segment_error"] == pytest.approx(long / networks[2] - 1, rel=0.02)
    assert figures["segment_error"] > 0.06


def test_doubled_tail_resistor_reads_far_below_the_model(tmp_path):
    segments = len(SIZES["branches"])
    broken = stand_in(long_resistor=("P", segments, 2.0))
    values = run_bench(tmp_path, re.sub(rf"(?m)^(RN{segments} \S+ \S+ )(\S+)$",
                                        lambda match: f"{match[1]}{2 * float(match[2]):.3f}", broken))
    assert bench.core_figures(values, SIZES)["supp_db"] < model()[0].supp_db - 20


def test_deck_without_stimuli_fails(tmp_path):
    deck = DECK.read_text().replace(".include $ROOT/build/bench/core_bench.spice\n", "")
    with pytest.raises(bench.BenchError):
        run_bench(tmp_path, stand_in(), deck)


def test_swapped_outputs_read_a_negative_charge(tmp_path):
    deck = DECK.read_text()
    swapped = re.sub(r"(?m)^(xdut )OUTP OUTN ", r"\1OUTN OUTP ", deck)
    assert swapped != deck
    assert bench.core_figures(run_bench(tmp_path, stand_in(), swapped), SIZES)["charge_ratio"] < -0.98
