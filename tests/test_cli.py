import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "scsr_dac.toml"


def run_size(tmp_path, design):
    sizes, netlist = tmp_path / "out" / "x.sizes.json", tmp_path / "out" / "x.spice"
    done = subprocess.run([sys.executable, "-m", "pukeko_shaper.cli", "size", "--design", str(design),
                           "--sizes", str(sizes), "--netlist", str(netlist)], capture_output=True, text=True, cwd=ROOT)
    return done, tmp_path / "out"


def test_size_writes_sizes_report_and_netlist(tmp_path):
    done, out = run_size(tmp_path, DESIGN)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in out.iterdir()) == ["x.sizes.json", "x.sizing.md", "x.spice"]
    assert ".subckt scsr_core" in (out / "x.spice").read_text()


@pytest.mark.parametrize("text, words", [
    (None, "No such file"),
    ("[clock\nperiod_ns = 10", "not TOML"),
    (DESIGN.read_text() + "\n[bias]\ncurrent = 1.0\n", "unknown section"),
    (DESIGN.read_text().replace("vcm = 0.3", "vcm = 0.3\nvbias = 0.5"), "unknown key dac.vbias"),
    (DESIGN.read_text().replace("supp_min_db = 30.0", "supp_min_db = 70.0"), "no pulse"),
])
def test_size_refuses_with_one_line_and_writes_nothing(tmp_path, text, words):
    design = tmp_path / "design.toml"
    if text is not None:
        design.write_text(text)
    done, out = run_size(tmp_path, design)
    assert done.returncode != 0
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and words in lines[0]
    assert not out.exists()


def test_couplings_prints_each_gate_by_half(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text("Cw0 G4__label13xn1 topp__a_5_6t0 0.3f\nCw1 mn4 G4 0.2f\nCw2 botp topp 1.5f\n")
    unit = tmp_path / "unit.spice"
    unit.write_text("C0 TOP BOT 0.25f\n")
    done = subprocess.run([sys.executable, "-m", "pukeko_shaper.cli", "couplings", str(core), "--unit", str(unit)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert "| G4 | 0.300 | 0.200 | -0.100 |" in done.stdout
    assert "TOPP 1.80 fF" in done.stdout


def test_couplings_refuses_a_missing_netlist(tmp_path):
    done = subprocess.run([sys.executable, "-m", "pukeko_shaper.cli", "couplings", str(tmp_path / "none.spice")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1
