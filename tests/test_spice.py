import pytest

from pukeko_shaper import spice


def test_review_five_resistor_follows_the_model_card(design):
    room = spice.resistor_ohm(design, 7.05, 27)
    assert spice.resistor_ohm(design, 7.05, -40) / room == pytest.approx(1.17, rel=0.02)
    assert spice.resistor_ohm(design, 7.05, 125) / room == pytest.approx(0.78, rel=0.02)


def test_restored_resistor_at_room_temperature_by_hand(design):
    # body and heads of l = 7.05 um at 27 C against tnom = 25 C
    body = 2000 * (7.05 - 0.0592) / 1.354 * (1 + (-1.47e-3 - 5e-7 * 2000) * 2 + 2.7e-6 * 4)
    heads = 2 * 188.2 / (1.354 + 1.41) * (1 - 4.3e-4 * 2 - 1.3e-5 * 4)
    assert spice.resistor_ohm(design, 7.05, 27) == pytest.approx(body + heads, rel=0.005)


def test_committed_switch_table_matches_a_fresh_run(design):
    sources = design["switch"]["source_v"]
    assert spice.switch_table("ss", -40, 1.62, sources) == pytest.approx(design["switch"]["slow_kohm_um"], rel=0.002)
    assert spice.switch_table("ss", 125, 1.62, sources)[6] == pytest.approx(design["switch"]["hot_kohm_um"][6], rel=0.002)
    assert spice.switch_table("tt", 27, 1.8, sources)[6] == pytest.approx(design["switch"]["typical_kohm_um"][6], rel=0.002)


def test_deck_writer_finds_every_resistor(design):
    text = ("xr1 a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.0\n"
            "XR2 b c VSS sky130_fd_pr__res_xhigh_po_1p41 L=10.0\n"
            "xm1 d g s 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    cold, count = spice.restore_temperature(text, design, -40)
    assert count == 2
    assert "l=0.15" in cold and "l=2.0\n" not in cold
    assert spice.restore_temperature("xm1 d g s 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", design, -40)[1] == 0


def test_longer_when_cold_shorter_when_hot(design):
    assert spice.restored_length(design, 5.0, -40) > spice.restored_length(design, 5.0, 27) > spice.restored_length(design, 5.0, 125)


def test_failed_run_raises():
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nxq a b nosuchmodel\n.control\nop\n.endc\n.end\n")


def test_missing_value_raises():
    with pytest.raises(spice.SimulationError, match="printed no ohm"):
        spice.values("other = 1.0\n", ["ohm"])


def test_missing_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(spice.SimulationError, match="no kit library"):
        spice.kit_library()
