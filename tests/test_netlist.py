import copy
import json
import re
from pathlib import Path

import pytest

from pukeko_shaper import netlist

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "scsr_dac.sizes.json"


@pytest.fixture
def sizes():
    return json.loads(SIZES.read_text())


def test_core_netlist_devices(sizes):
    text = netlist.core_netlist(sizes, "sizes")
    segments = sizes["pulse"]["segments"]
    ports = re.search(r"(?m)^\.subckt scsr_core (.*)$", text)[1].split()
    assert ports == ["OUTP", "OUTN", "VCM", "VREF", "VSS", "RST", "BREFP", "BSSP", "BREFN", "BSSN",
                     "PREFP", "PSSP", "PREFN", "PSSN", *[f"G{k}" for k in range(1, segments + 1)]]
    assert len(re.findall(r"(?m)^X\S+ .*cap_mim_m3_1", text)) == 2 * sizes["capacitor"]["units_per_half"]
    assert len(re.findall(r"(?m)^X\S+ .*res_xhigh_po_1p41", text)) == 2 * segments
    assert len(re.findall(r"(?m)^X\S+ .*nfet_01v8", text)) == 2 * (5 + segments)
    assert not re.search(r"(?im)\bm\s*=", text)


def test_symbol_pins_follow_the_netlist(sizes):
    ports = re.search(r"(?m)^\.subckt scsr_core (.*)$", netlist.core_netlist(sizes, "sizes"))[1].split()
    symbol = (ROOT / "xschem" / "scsr_core.sym").read_text()
    pins = re.findall(r"(?m)^B 5 .*\{name=(\w+)", symbol)
    assert pins == ports


def points(text, name):
    found = re.search(rf"(?m)^v{name.lower()} {name} 0 pwl\((.*)\)$", text)[1].split()
    return [(float(time), level) for time, level in zip(found[::2], found[1::2])]


def crossings(text, name, period):
    """Mid-supply crossings of a gate in period 0, as (time, 'rise' or 'fall')."""
    found, before = [], points(text, name)
    for (t0, l0), (t1, l1) in zip(before, before[1:]):
        if l0 != l1 and t1 < period:
            found.append(((t0 + t1) / 2, "rise" if l1 == "{vdd}" else "fall"))
    return found


def test_bench_breaks_before_make_at_t_m(sizes):
    text = netlist.core_bench(sizes, "sizes")
    segments = sizes["pulse"]["segments"]
    timing = sizes["timing"]
    last = sizes["pulse"]["instants_ns"][-1] * 1e-9
    edge = timing["segment_edge_ps"] * 1e-12

    # in the first period the earlier branches start to fall half an edge before t_M
    falls = [time for time, level in points(text, "G1") if level == "{vdd}" and abs(time - (last - edge / 2)) < 1e-15]
    assert falls
    rise = next(time for time, level in points(text, f"G{segments}") if level == "0" and time > 0)
    assert rise == pytest.approx(last + timing["tail_gap_ps"] * 1e-12 - edge / 2)


def test_reset_ends_at_a_quarter_and_the_discharge_a_break_later(sizes):
    text = netlist.core_bench(sizes, "sizes")
    timing = sizes["timing"]
    period = timing["period_ns"] * 1e-9
    quarter, pause, edge = period / 4, timing["break_ps"] * 1e-12, timing["edge_ps"] * 1e-12
    assert crossings(text, "RST", period) == [(pytest.approx(quarter), "fall")]
    # bit 1 in period 0: P precharges on VREF and discharges to VSS
    assert crossings(text, "PREFP", period)[-1] == (pytest.approx(quarter + edge / 2), "fall")
    assert crossings(text, "BREFP", period) == []
    assert [time for time, sense in crossings(text, "BSSP", period) if sense == "rise"] == [pytest.approx(quarter + pause)]
    assert crossings(text, "G1", period)[0] == (pytest.approx(quarter + pause), "rise")
    assert sizes["pulse"]["instants_ns"][0] * 1e-9 == pytest.approx(quarter + pause)


def test_measured_periods_lie_between_equal_bits():
    bits = (netlist.PREVIOUS,) + netlist.BITS
    for bit, index in netlist.MEASURED.items():
        assert bits[index] == bits[index + 1] == bits[index + 2] == bit


def test_run_starts_as_a_period_of_the_previous_bit_ends(sizes):
    text = netlist.core_bench(sizes, "sizes")
    # bit 1 ends with P on VSS and N on VREF, and the reset holds both top plates
    names = ("RST", "BREFP", "BSSP", "BREFN", "BSSN", "PREFP", "PSSP", "PREFN", "PSSN")
    on = {name: points(text, name)[0] == (0.0, "{vdd}") for name in names}
    assert on == {"RST": True, "BREFP": False, "BSSP": True, "BREFN": True, "BSSN": False,
                  "PREFP": False, "PSSP": False, "PREFN": False, "PSSN": False}
    assert all(points(text, f"G{k}")[0] == (0.0, "0") for k in range(1, sizes["pulse"]["segments"] + 1))


def test_measures_lie_inside_their_periods(sizes):
    text = netlist.core_bench(sizes, "sizes")
    period = sizes["timing"]["period_ns"] * 1e-9
    found = 0
    for bit, index in netlist.MEASURED.items():
        start = index * period
        for begin, end in re.findall(rf"(?m)^\.meas tran \w+_b{bit}\w* .* from=(\S+) to=(\S+)$", text):
            assert start < float(begin) < float(end) <= start + period * 1.125
            found += 1
    assert found > 20


def test_segment_shorter_than_its_edge(sizes):
    short = copy.deepcopy(sizes)
    short["pulse"]["instants_ns"][-2] = short["pulse"]["instants_ns"][-1] - 0.25
    with pytest.raises(ValueError, match="shorter than its"):
        netlist.core_bench(short, "sizes")


def test_break_shorter_than_the_precharge_fall(sizes):
    short = copy.deepcopy(sizes)
    short["timing"]["break_ps"] = 120.0
    short["pulse"]["instants_ns"][0] = 2.62
    with pytest.raises(ValueError, match="break at T/4"):
        netlist.core_bench(short, "sizes")


def test_first_instant_off_the_break(sizes):
    moved = copy.deepcopy(sizes)
    moved["pulse"]["instants_ns"][0] = 2.5
    with pytest.raises(ValueError, match="not a break after T/4"):
        netlist.core_bench(moved, "sizes")


def test_overlapping_windows():
    with pytest.raises(ValueError, match="overlap"):
        netlist._gate([(1e-9, 3e-9), (3.05e-9, 5e-9)], 1e-10, 10e-9)


def test_missing_and_garbled_sizes(tmp_path, sizes):
    with pytest.raises(ValueError, match="No such file"):
        netlist.read_sizes(tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text("{\"pulse\": ")
    with pytest.raises(ValueError):
        netlist.read_sizes(tmp_path / "garbled.json")
    del sizes["branches"]
    (tmp_path / "short.json").write_text(json.dumps(sizes))
    with pytest.raises(ValueError, match="no 'branches'"):
        netlist.read_sizes(tmp_path / "short.json")


# pulse bench stimuli from inside the reset

def test_pulse_clocks_start_at_their_reset_levels():
    period = 10e-9
    clocks = {clock["name"]: clock for clock in netlist.clock_sources(period, netlist.pulse_lead(period), True)}
    assert {name: clock["high"] for name, clock in clocks.items()} == {"CK0": True, "CK90": False, "CK180": False, "CK270": True}
    for clock in clocks.values():
        assert 0 <= float(clock["delay"]) < period / 2


def test_quiet_clocks_start_low_whatever_the_lead():
    for lead in (0.0, 7e-9, 21e-9):
        assert not any(clock["high"] for clock in netlist.clock_sources(10e-9, lead))


def test_bit_changes_before_the_run_set_its_first_level():
    period = 10e-9
    points = netlist.bit_source((1, 1, 0, 1), period, netlist.pulse_lead(period)).split()
    times = [float(value) for value in points[::2]]
    assert points[1] == "{vdd*0}" and times[0] == 0.0
    assert times == sorted(times) and all(time >= 0 for time in times)
    assert points[-1] == "{vdd*1}"
    assert netlist.bit_source((0, 1), period, 0.0).split()[1] == "{vdd*0}"


def test_pulse_windows_start_inside_the_run(sizes):
    deck = netlist.pulse_bench(sizes, "sizes")
    instants = [float(value) for value in re.findall(r"(?:at|from)=([-+0-9.e]+)", deck)]
    assert min(instants) >= 0
    assert " integ " not in deck and " avg " not in deck
    first, last = (float(value) for value in re.search(r"idd_from find v\(charge_vdd\) at=(\S+)\n.*idd_to find v\(charge_vdd\) at=(\S+)", deck).groups())
    assert last - first == pytest.approx(sizes["timing"]["period_ns"] * 1e-9)
