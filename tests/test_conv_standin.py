# ============================================================================
# test_conv_standin.py  The stand-in's scratch models, header and netlist
# ============================================================================
import pytest

import conv_standin


def fake_kit(folder, hv_text, lv_text):
    models = folder / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "sg13g2_moshv_parm.lib").write_text(hv_text)
    (models / "sg13g2_moslv_parm.lib").write_text(lv_text)
    return folder / "ngspice"


CARD = (".model sg13g2_hv_nmos_psp psp103va             type          =  +1\n"
        "+ swgeo         =  1.0                         swigate       =  1.0"
        "                         swimpact      =  1.0\n")


def test_every_card_loses_impact_ionisation(tmp_path):
    kit = fake_kit(tmp_path, CARD * 2, CARD * 3)
    models = conv_standin.scratch_models(kit, tmp_path / "out")
    for name in conv_standin.PARAMETER_FILES:
        text = (models / name).read_text()
        assert "swimpact      =  0.0" in text
        assert "swimpact      =  1.0" not in text
        assert "swigate       =  1.0" in text, "another switch was touched"


def test_a_card_without_the_switch_fails(tmp_path):
    garbled = CARD + CARD.replace("swimpact      =  1.0", "swimpact      =  0.5")
    kit = fake_kit(tmp_path, garbled, CARD)
    with pytest.raises(SystemExit):
        conv_standin.scratch_models(kit, tmp_path / "out")


def test_missing_parameter_file_fails(tmp_path):
    kit = fake_kit(tmp_path, CARD, CARD)
    (kit / "models" / "sg13g2_moslv_parm.lib").unlink()
    with pytest.raises(FileNotFoundError):
        conv_standin.scratch_models(kit, tmp_path / "out")


def test_slow_header_takes_the_locked_corner(tmp_path):
    text = conv_standin.header_text(conv_standin.corner_table("slow"), tmp_path, 0)
    assert f".lib {tmp_path}/cornerMOShv.lib mos_ss" in text
    assert f".lib {tmp_path}/cornerRES.lib res_wcs" in text
    assert ".temp -20" in text
    assert ".param vdd=3.0" in text and ".param vddd=1.08" in text
    assert ".param hirange=0.0" in text


def test_unknown_corner_fails():
    with pytest.raises(SystemExit):
        conv_standin.corner_table("nokit_corner")


def test_kit_capacitors_become_subcircuit_calls():
    text = conv_standin.netlist_text()
    assert "\nXCI1 " in text or text.startswith("XCI1 ")
    assert "\nCI1 " not in text
    assert ".subckt counter" in text


# Frame head: packet count
def test_count_rises_counts_upward_crossings_only():
    times = [0, 1, 2, 3, 4, 5, 6]
    values = [0.0, 3.3, 3.3, 0.0, 0.0, 3.3, 0.0]
    assert conv_standin.count_rises(times, values, 1.65) == 2
    assert conv_standin.count_rises(times, [3.3 - v for v in values], 1.65) == 2
    assert conv_standin.count_rises(times, [0.0] * 7, 1.65) == 0


def test_count_rises_refuses_garbled_input():
    with pytest.raises(ValueError):
        conv_standin.count_rises([0, 1], [0.0, float("nan")], 1.65)
    with pytest.raises(ValueError):
        conv_standin.count_rises([0, 2, 1], [0.0, 3.3, 0.0], 1.65)
    with pytest.raises(ValueError):
        conv_standin.count_rises([0], [0.0], 1.65)
    with pytest.raises(ValueError):
        conv_standin.count_rises([0, 1, 2], [0.0, 3.3], 1.65)


def test_packets_due_follow_charge_over_packet():
    # 10 nA over 36.5 clocks of 12.107 us is 4.42 pC: 4.42 packets of 1 pC (high),
    # four times as many of 0.25 pC (low)
    high = conv_standin.expected_packets(1, 40, 10e-9)
    low = conv_standin.expected_packets(0, 40, 10e-9)
    assert high == pytest.approx(36.5 * 10e-9 / 82.6e3 / 1e-12, rel=1e-9)
    assert low == pytest.approx(4 * high, rel=1e-9)
    assert 4.3 < high < 4.5


def test_wrdata_reader(tmp_path):
    path = tmp_path / "pkh.txt"
    path.write_text(" 0.0  0.0\n 1e-6  3.3\n")
    assert conv_standin.read_wrdata(path) == ([0.0, 1e-6], [0.0, 3.3])
    path.write_text(" 0.0  0.0  1.0\n")
    with pytest.raises(ValueError):
        conv_standin.read_wrdata(path)


def test_listed_outcome_keeps_the_pending_list_honest(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("model    not built\n")
    assert conv_standin.listed_outcome(None, pending) == 0
    assert conv_standin.listed_outcome("stopped", pending) == 1
    pending.write_text("model    not built\nstandin_head   stops at clock 22\n")
    assert conv_standin.listed_outcome("stopped", pending) == 0
    assert conv_standin.listed_outcome(None, pending) == 1
    pending.write_text("standin_headroom   another key\n")
    assert conv_standin.listed_outcome("stopped", pending) == 1
