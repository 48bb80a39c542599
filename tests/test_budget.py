import pytest

from pukeko_shaper import budget, cli

N, P = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
R, C = "sky130_fd_pr__res_xhigh_po_1p41", "sky130_fd_pr__cap_mim_m3_1"

TOP = """* tiny top cell
.subckt scsr_dac VDD VSS CK0 D VREF VCM OUTP
xctrl VDD VSS CK0 D RST G1 scsr_ctrl
xcore OUTP VCM VSS RST G1 scsr_core
.ends scsr_dac
"""
CTRL = f"""* tiny phase cell
.subckt scsr_ctrl VDD VSS CK0 D RST G1
XNA bit_x D VSS VSS {N} W=1.0 L=0.15
XPA bit_x D VDD VDD {P} W=2.0 L=0.15
XNB late CK0 VSS VSS {N} W=1.0 L=0.15
XPB late CK0 VDD VDD {P} W=2.0 L=0.15
XNRST RST late VSS VSS {N} W=2.0 L=0.15
XPRST RST late VDD VDD {P} W=4.0 L=0.15
XNDRV drive bit_x VSS VSS {N} W=1.0 L=0.15
XPDRV drive bit_x VDD VDD {P} W=2.0 L=0.15
XRG drive G1 VSS {R} L=4.0
XCD drive VSS {C} W=2.0 L=3.0
.ends scsr_ctrl
"""
CORE = f"""* tiny core
.subckt scsr_core OUTP VCM VSS RST G1
XRST TOP RST VCM VSS {N} W=3.0 L=0.15
XS TOP G1 OUTP VSS {N} W=5.0 L=0.15
XC TOP VSS {C} W=6.0 L=6.0
.ends scsr_core
"""
EXTRACTED = "* tiny extraction\nC1 xctrl_bit_x__1 VSS 2f\nC2 xctrl_bit_x__2 RST 1f\nC3 G1 0 500a\n"
UNIT = {"switch gate": 2.0, "logic input": 1.0, "driver": 0.5, "MIM": 4.0, "resistor": 0.25}


def write(folder, ctrl=CTRL):
    for name, text in (("scsr_dac", TOP), ("scsr_ctrl", ctrl), ("scsr_core", CORE)):
        (folder / f"{name}.spice").write_text(text)
    return folder


def fails(capsys, argv):
    assert cli.main(["budget", *argv]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("pukeko-shaper: ")
    return lines[0]


def extraction(folder):
    path = folder / "extracted.spice"
    path.write_text(EXTRACTED)
    return path


def test_tiny_cell_by_hand(tmp_path, design):
    cells = budget.read_netlists(write(tmp_path))
    nets = budget.charged_nets(cells)
    assert sorted(nets) == ["bit_x", "drive", "g1", "late", "rst"]
    assert budget.add_wiring(nets, budget.wiring_f(extraction(tmp_path))) == 3
    charges = budget.group_charges(nets, budget.feeding(nets, cells), UNIT, 1.8)

    # the core's switches on RST and G1
    assert charges["switch gates"] == pytest.approx(3 * 2.0 + 5 * 2.0)
    # RST's junctions, half of G1's resistor, and late with the gates of RST's driver
    assert charges["drivers"] == pytest.approx(6 * 0.5 + 2 * 0.25 + 6 * 1.0 + 3 * 0.5)
    # drive with the MIM, half the resistor and its junctions
    assert charges["delay line and slew resistors"] == pytest.approx(6 * 4.0 + 2 * 0.25 + 3 * 0.5)
    # bit_x, which rises every other period
    assert charges["logic"] == pytest.approx((3 * 1.0 + 3 * 0.5) / 2)
    assert charges["wiring"] == pytest.approx((2.0 + 1.0) * 1.8 / 2 + 1.0 * 1.8 + 0.5 * 1.8)

    frequency = 1e9 / design["clock"]["period_ns"]
    assert "| switch gates | 16.0 | 1.60 |" in budget.table(charges, frequency)
    assert sum(charges.values()) == pytest.approx(60.65)


def test_node_inside_a_stack_swings_a_threshold_short(tmp_path):
    stacked = CTRL.replace(f"XNRST RST late VSS VSS {N} W=2.0 L=0.15",
                           f"XNRST RST late mid VSS {N} W=2.0 L=0.15\nXNRSTB mid CK0 VSS VSS {N} W=2.0 L=0.15")
    cells = budget.read_netlists(write(tmp_path, stacked))
    nets = budget.charged_nets(cells)
    assert nets["mid"].stack == N and not nets["late"].stack and not nets["bit_x"].stack
    unit = {**UNIT, N: 0.5, P: 0.6}
    charges = budget.group_charges(nets, budget.feeding(nets, cells), unit, 1.8, wiring=False)
    assert charges["logic"] == pytest.approx((3 * 1.0 + 3 * 0.5) / 2 + 4 * 0.5 * 1.3 / 1.8)


@pytest.mark.parametrize("threshold", [0.0, 1.8])
def test_threshold_outside_the_supply_fails(monkeypatch, threshold):
    found = {measure: -1e-15 for measure, _, _ in budget.UNITS.values()}
    found.update({"v_thn": threshold, "v_thp": 1.0})
    monkeypatch.setattr(budget.spice, "run", lambda deck: "")
    monkeypatch.setattr(budget.spice, "values", lambda log, names: found)
    with pytest.raises(budget.BudgetError, match="threshold"):
        budget.unit_charges("tt", 27, 1.8)


def test_no_wiring_group_without_an_extraction(tmp_path):
    cells = budget.read_netlists(write(tmp_path))
    nets = budget.charged_nets(cells)
    assert "wiring" not in budget.group_charges(nets, budget.feeding(nets, cells), UNIT, 1.8, wiring=False)


@pytest.mark.parametrize("net, rises", [("prefp_pre_a", 0.5), ("bssn_dis", 0.5), ("held_n", 0.5), ("brefp", 0.5),
                                        ("pssn", 0.5), ("late_n", 1.0), ("dis", 1.0), ("dis_n", 1.0), ("rst", 1.0),
                                        ("brefp_x", 1.0)])
def test_activity(net, rises):
    assert budget.activity(net) == rises


def test_verb_prints_the_table(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(budget, "unit_charges", lambda process, temp, vdd: {**UNIT, N: 0.5, P: 0.6})
    argv = ["budget", "--netlists", str(write(tmp_path)), "--extracted", str(extraction(tmp_path)), "--frequency", "100"]
    assert cli.main(argv) == 0
    out = capsys.readouterr().out
    assert "| wiring | 5.4 | 0.54 |" in out
    assert "holds 3 of the 5 charged nets" in out
    assert "switch gate 2.000 fC/um" in out


def test_allowance_by_hand(tmp_path):
    cells = budget.read_netlists(write(tmp_path))
    nets = budget.charged_nets(cells)
    assert budget.allow_wiring(nets, 3.0, 10.0) == 5
    charges = budget.group_charges(nets, budget.feeding(nets, cells), UNIT, 1.8)
    # bit_x rises every other period; late and drive every period; RST and G1 run to the core
    assert charges["wiring"] == pytest.approx((3.0 / 2 + 3.0 + 3.0 + 10.0 + 10.0) * 1.8)


def test_verb_prints_the_allowance(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(budget, "unit_charges", lambda process, temp, vdd: {**UNIT, N: 0.5, P: 0.6})
    argv = ["budget", "--netlists", str(write(tmp_path)), "--allowance", "3,10", "--frequency", "100"]
    assert cli.main(argv) == 0
    out = capsys.readouterr().out
    assert "| wiring | 49.5 | 4.95 |" in out
    assert "3 fF on each of the phase cell's 3 inner nets and 10 fF on each of the 2 nets to the core" in out


@pytest.mark.parametrize("allowance", ["3", "3,x", "3,10,1", "-1,10", "3,-0.5"])
def test_garbled_allowance(tmp_path, capsys, monkeypatch, allowance):
    monkeypatch.setattr(budget, "unit_charges", lambda process, temp, vdd: {**UNIT, N: 0.5, P: 0.6})
    line = fails(capsys, ["--netlists", str(write(tmp_path)), f"--allowance={allowance}"])
    assert "allowance" in line


def test_allowance_with_an_extraction(tmp_path, capsys):
    argv = ["--netlists", str(write(tmp_path)), "--extracted", str(extraction(tmp_path)), "--allowance", "3,10"]
    assert "not from both" in fails(capsys, argv)


def test_missing_netlist(tmp_path, capsys):
    assert "scsr_dac.spice does not exist" in fails(capsys, ["--netlists", str(tmp_path)])


def test_garbled_width(tmp_path, capsys):
    folder = write(tmp_path, CTRL.replace("W=4.0", "W=4,0"))
    assert "XPRST has W=4,0, which does not parse" in fails(capsys, ["--netlists", str(folder)])


def test_missing_extraction(tmp_path, capsys):
    argv = ["--netlists", str(write(tmp_path)), "--extracted", str(tmp_path / "none.spice")]
    assert "none.spice does not exist" in fails(capsys, argv)


def test_extraction_without_capacitors(tmp_path, capsys):
    path = tmp_path / "bare.spice"
    path.write_text("* no parasitics\nXM1 a b c d sky130_fd_pr__nfet_01v8 W=1 L=0.15\n")
    argv = ["--netlists", str(write(tmp_path)), "--extracted", str(path)]
    assert "bare.spice holds no parasitic capacitor" in fails(capsys, argv)


def test_switch_gate_charge_matches_the_study():
    assert budget.unit_charges("tt", 27, 1.8)["switch gate"] == pytest.approx(2.04, rel=0.05)
