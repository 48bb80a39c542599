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
                     *[f"G{k}" for k in range(1, segments + 1)]]
    assert len(re.findall(r"(?m)^X\S+ .*cap_mim_m3_1", text)) == 2 * sizes["capacitor"]["units_per_half"]
    assert len(re.findall(r"(?m)^X\S+ .*res_xhigh_po_1p41", text)) == 2 * segments
    assert len(re.findall(r"(?m)^X\S+ .*nfet_01v8", text)) == 2 * (3 + segments)
    assert not re.search(r"(?im)\bm\s*=", text)


def test_symbol_pins_follow_the_netlist(sizes):
    ports = re.search(r"(?m)^\.subckt scsr_core (.*)$", netlist.core_netlist(sizes, "sizes"))[1].split()
    symbol = (ROOT / "xschem" / "scsr_core.sym").read_text()
    pins = re.findall(r"(?m)^B 5 .*\{name=(\w+)", symbol)
    assert pins == ports


def test_stimuli_break_before_make(sizes):
    text = netlist.core_stimuli(sizes, "sizes", 60.0)
    segments = sizes["pulse"]["segments"]
    timing = sizes["timing"]
    last = sizes["pulse"]["instants_ns"][-1] * 1e-9
    edge = timing["segment_edge_ps"] * 1e-12

    def points(name):
        found = re.search(rf"(?m)^v{name.lower()} {name} 0 pwl\((.*)\)$", text)[1].split()
        return [(float(time), level) for time, level in zip(found[::2], found[1::2])]

    # in the first period the earlier branches start to fall half an edge before t_M
    falls = [time for time, level in points("G1") if level == "{vdd}" and abs(time - (last - edge / 2)) < 1e-15]
    assert falls
    rise = next(time for time, level in points(f"G{segments}") if level == "0" and time > 0)
    assert rise == pytest.approx(last + timing["tail_gap_ps"] * 1e-12 - edge / 2)


def test_stimuli_windows_lie_inside_the_measured_period(sizes):
    text = netlist.core_stimuli(sizes, "sizes", 60.0)
    params = dict(re.findall(r"(\w+)=([-+0-9.e]+)", " ".join(re.findall(r"(?m)^\.param (.*)$", text))))
    start, stop = float(params["period_start"]), float(params["reset_at"])
    for k in range(1, sizes["pulse"]["segments"] + 1):
        assert start < float(params[f"sw{k}_from"]) < float(params[f"sw{k}_to"]) <= stop


def test_segment_shorter_than_its_edge(sizes):
    short = copy.deepcopy(sizes)
    short["pulse"]["instants_ns"][-2] = short["pulse"]["instants_ns"][-1] - 0.25
    with pytest.raises(ValueError, match="shorter than its"):
        netlist.core_stimuli(short, "sizes", 60.0)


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
