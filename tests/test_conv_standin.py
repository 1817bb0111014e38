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


HEADER = """* typical
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
"""


def test_header_takes_every_library_from_the_copy(tmp_path):
    text = conv_standin.scratch_header(HEADER, "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/",
                                       tmp_path / "models")
    assert f".lib {tmp_path}/models/cornerMOSlv.lib mos_tt" in text
    assert f".lib {tmp_path}/models/cornerMOShv.lib mos_tt" in text
    assert "/opt/pdk" not in text
    assert ".temp 27" in text


def test_header_of_another_kit_fails(tmp_path):
    with pytest.raises(ValueError):
        conv_standin.scratch_header(HEADER.replace("ihp-sg13g2", "nokit"),
                                    "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models", tmp_path)


OUTPUT = """standin_code = 1937
standin_code_formula = 1983.5
standin_error_pct = 2.35
standin_packets = 30
standin_packets_taken = 30
standin_timepoints = 40000
standin_frame_cpu_s = 600.0
"""


def test_a_frame_near_the_formula_passes():
    assert conv_standin.verdict(conv_standin.figures_of(OUTPUT)) is None


def test_a_frame_far_from_the_formula_misses_either_way():
    for code, error in (("2400", "21.0"), ("1500", "24.4")):
        text = OUTPUT.replace("standin_code = 1937", f"standin_code = {code}")
        text = text.replace("standin_error_pct = 2.35", f"standin_error_pct = {error}")
        assert "off" in conv_standin.verdict(conv_standin.figures_of(text))


def test_a_counter_that_misread_the_packets_misses():
    for taken in ("29", "31"):
        text = OUTPUT.replace("standin_packets_taken = 30", f"standin_packets_taken = {taken}")
        assert "packets" in conv_standin.verdict(conv_standin.figures_of(text))


def test_missing_or_garbled_figures_fail():
    with pytest.raises(Exception):
        conv_standin.figures_of(OUTPUT.replace("standin_packets_taken = 30\n", ""))
    with pytest.raises(Exception):
        conv_standin.figures_of(OUTPUT.replace("standin_error_pct = 2.35", "standin_error_pct = nan"))


def test_listed_outcome_keeps_the_pending_list_honest(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("model    not built\n")
    assert conv_standin.listed_outcome(None, pending) == 0
    assert conv_standin.listed_outcome("stopped", pending) == 1
    pending.write_text("model    not built\nstandin_frame   stops at clock 22\n")
    assert conv_standin.listed_outcome("stopped", pending) == 0
    assert conv_standin.listed_outcome(None, pending) == 1
    pending.write_text("standin_frameless   another key\n")
    assert conv_standin.listed_outcome("stopped", pending) == 1
