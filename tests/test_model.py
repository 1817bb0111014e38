# ============================================================================
# test_model.py  Real-number model, its bench and its command
# ============================================================================
import math
import pathlib
import shutil
import types

import pytest

import conversion
import model
import simulate
import spicelog

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
IDEAL_HIGH = CASES / "model_ideal_high.txt"
IDEAL_LOW = CASES / "model_ideal_low.txt"
TYPICAL_HIGH = CASES / "model_typical_high.txt"
STEP = 2.0 / 128


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.compile_bench(tmp_path_factory.mktemp("model"))


def bench(binary, parameters, *plusargs):
    return model.run_vvp(binary, [f"+parameters={parameters}", *plusargs], binary.parent,
                         model.BENCH_TIMEOUT, "test.log")


def variant(tmp_path, base, **changes):
    """A copy of a parameter file with some values changed."""
    lines = []
    for line in base.read_text().splitlines():
        name, value = line.split()
        lines.append(f"{name} {changes.pop(name, float(value)):.9e}")
    assert not changes, f"no such parameters: {changes}"
    path = tmp_path / f"variant_{len(list(tmp_path.iterdir()))}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def code(binary, parameters, signal, *plusargs):
    return int(bench(binary, parameters, f"+signal={signal:.9e}", *plusargs)["code"])


def sweep(binary, parameters, top, points, *plusargs):
    figures = bench(binary, parameters, f"+sweep_to={top:.9e}", f"+sweep_points={points}",
                    *plusargs)
    return [int(figures[f"sweep_{index}"]) for index in range(points)]


def signal_for(code_value, high_range=True):
    """Input current whose ideal code is `code_value`, fractions included."""
    return code_value / conversion.formula_code(1.0, high_range)


# Transfer
@pytest.mark.parametrize("signal, high_range", [(1e-9, True), (10e-9, True), (19e-9, True),
                                                (0.25e-9, False), (2.5e-9, False)])
def test_ideal_code_is_the_formula_floor(binary, signal, high_range):
    parameters = IDEAL_HIGH if high_range else IDEAL_LOW
    assert code(binary, parameters, signal) == math.floor(
        conversion.formula_code(signal, high_range))


def test_detector_loss_lowers_the_code(binary, tmp_path):
    # k_s of 3.7 % takes 3.7 % off the ideal code: 1983.5 falls to 1910.1
    lossy = variant(tmp_path, IDEAL_HIGH, k_s=0.037)
    expected = math.floor(conversion.formula_code(10e-9, True) * (1 - 0.037))
    assert code(binary, lossy, 10e-9) == expected == 1910


def test_skimming_pins_above_the_trim_lower_the_input(binary):
    # one code above the trimmed one skims 0.2 nA more: 10 nA reads as 9.8 nA
    assert code(binary, IDEAL_HIGH, 10e-9, "+skim_code=17") == math.floor(
        conversion.formula_code(9.8e-9, True))
    assert code(binary, IDEAL_HIGH, 10e-9, "+skim_code=15") == math.floor(
        conversion.formula_code(10.2e-9, True))


def test_closed_form_matches_clock_by_clock(binary):
    # typical packets, a last packet of its own, and inputs past over-range
    top = 85e-9
    assert sweep(binary, TYPICAL_HIGH, top, 400) == sweep(binary, TYPICAL_HIGH, top, 400,
                                                          "+every_clock")


# Linearity
def test_ideal_inl_and_dnl_read_zero(binary):
    figures = bench(binary, IDEAL_HIGH, "+snr_frames=2", "+no_worst_shift")
    assert figures["inl_lsb"] < 0.05
    # 16 hits a code resolve the DNL to 1/16
    assert figures["dnl_lsb"] < 0.07
    assert figures["dnl_hits_per_code"] >= 16


@pytest.mark.parametrize("size, sign", [(1.01, +1), (0.99, -1)])
def test_packet_one_percent_off_moves_the_joins(binary, tmp_path, size, sign):
    # 10 mV of packet over a 15.625 mV step: the first code of each packet gains or
    # loses 0.64 LSB
    parameters = variant(tmp_path, IDEAL_HIGH, dv_packet_mid=size, dv_packet_low=size,
                         dv_packet_high=size, dv_last=size)
    figures = bench(binary, parameters, "+packet_code=8", "+snr_frames=2", "+no_worst_shift")
    signed = figures["dnl_high_lsb"] if sign > 0 else figures["dnl_low_lsb"]
    assert signed == pytest.approx(sign * 0.64, abs=0.07)
    assert figures["dnl_lsb"] == pytest.approx(0.64, abs=0.07)
    assert int(figures["dnl_worst_code"]) % 64 == 0


@pytest.mark.parametrize("shift, sign", [(+0.5, +1), (-0.5, -1)])
def test_offset_shift_of_half_a_step(binary, tmp_path, shift, sign):
    # the ramp's first threshold moves by half a step, its last stays at VMID's
    parameters = variant(tmp_path, IDEAL_HIGH, v_th_ramp1=STEP + shift * STEP)
    figures = bench(binary, parameters, "+packet_code=8", "+snr_frames=2", "+no_worst_shift")
    signed = figures["dnl_high_lsb"] if sign > 0 else figures["dnl_low_lsb"]
    assert signed == pytest.approx(sign * 0.5, abs=0.07)
    assert int(figures["dnl_worst_code"]) % 64 == 0


@pytest.mark.parametrize("shift, fraction, change", [
    (+0.5, 0.25, -1), (+0.5, 0.75, 0), (-0.5, 0.75, +1), (-0.5, 0.25, 0)])
def test_offset_shift_moves_the_code_its_way(binary, tmp_path, shift, fraction, change):
    # a low ramp count, where the shift is about 0.46 step
    parameters = variant(tmp_path, IDEAL_HIGH, v_th_ramp1=STEP + shift * STEP)
    signal = signal_for(64 * 30 + 5 + fraction)
    unshifted = code(binary, IDEAL_HIGH, signal, "+packet_code=8")
    assert unshifted == 64 * 30 + 5
    assert code(binary, parameters, signal, "+packet_code=8") - unshifted == change


def test_last_packet_only_at_the_last_compare(binary, tmp_path):
    # a last packet 20 mV heavier shows in the residue only where the last compare fires
    heavy = variant(tmp_path, IDEAL_HIGH, dv_last=1.02)
    changes = set()
    for signal in (3.0e-9, 3.2e-9, 3.4e-9, 3.6e-9, 3.8e-9, 4.0e-9, 4.2e-9, 4.4e-9):
        plain = bench(binary, IDEAL_HIGH, f"+signal={signal:.9e}")
        heavier = bench(binary, heavy, f"+signal={signal:.9e}", "+packet_code=8")
        assert heavier["packets"] == plain["packets"]
        changes.add(round((heavier["residue_v"] - plain["residue_v"]) * 1e3, 3))
    assert changes == {0.0, -20.0}


# Over-range (DR5, DR6)
def test_over_range_reads_monotonic_and_never_wraps(binary):
    codes = [code(binary, IDEAL_HIGH, signal) for signal in (21e-9, 30e-9, 80e-9)]
    assert codes[0] < codes[1] < codes[2] <= 8191
    assert codes[0] == math.floor(conversion.formula_code(21e-9, True))
    assert codes[2] >= 64 * 127


def test_packet_count_saturates_at_127(binary):
    figures = bench(binary, IDEAL_HIGH, "+signal=80e-9")
    assert figures["packets"] == 127
    # past twice full scale every code keeps N at 127, whatever the residue reads
    codes = sweep(binary, IDEAL_HIGH, 82e-9, 200)
    above = [value for index, value in enumerate(codes) if 82e-9 * (index + 0.5) / 200 > 41.5e-9]
    assert above and all(64 * 127 <= value <= 8191 for value in above)
    below = [value for index, value in enumerate(codes) if 82e-9 * (index + 0.5) / 200 < 40e-9]
    assert below == sorted(below)


def test_ramp_count_saturates_at_63(binary, tmp_path):
    # a ramp that ends below the residue: all 64 compares read 1
    short = variant(tmp_path, IDEAL_HIGH, v_th_ramp64=0.5)
    figures = bench(binary, short, f"+signal={signal_for(64 * 30 + 60.5):.9e}",
                    "+packet_code=8")
    assert figures["ramp_count"] == 63
    assert figures["packets"] == 30
    assert figures["code"] == 64 * 30 + 63


# Packet trim
@pytest.mark.parametrize("size, expected", [(0.98, 12), (0.985, 11), (1.0, 8), (1.015, 5),
                                            (1.03, 2), (0.95, 15), (1.06, 0)])
def test_trim_picks_the_code_that_aligns_the_joins(binary, tmp_path, size, expected):
    # each trim code moves the packet by 5 mV, 0.5 % of 1.0 V
    parameters = variant(tmp_path, IDEAL_HIGH, dv_packet_mid=size, dv_packet_low=size,
                         dv_packet_high=size)
    assert bench(binary, parameters, "+signal=1e-9")["packet_trim_code"] == expected


@pytest.mark.parametrize("scale, expected", [(1.01, 10), (0.99, 6)])
def test_trim_follows_the_ramp_step(binary, tmp_path, scale, expected):
    # a ramp 1 % steeper wants a packet of 1.01 V: two trim codes up
    top = STEP + 63 * STEP * scale
    parameters = variant(tmp_path, IDEAL_HIGH, v_th_ramp64=top, v_th_mid=top)
    assert bench(binary, parameters, "+signal=1e-9")["packet_trim_code"] == expected


# Noise
def test_snr_of_a_known_noise(binary, tmp_path):
    # bolometer noise of exactly 1 LSB: std(D) = sqrt(1 + 1/12), rms code
    # sqrt(1 + 2/12) = 1.080 LSB, SNR = 20 log10(4047 / 1.080) = 71.47 dB
    parameters = variant(tmp_path, IDEAL_HIGH, q_noise_bolo=1e-12 * STEP)
    figures = bench(binary, parameters, "+no_dnl", "+snr_frames=400")
    assert figures["snr_noise_bolo_lsb"] == pytest.approx(1.0)
    assert figures["snr_noise_skim_lsb"] == 0
    # 400 frames know the rms code within about 3 %, 0.3 dB; twice the noise is 6 dB
    assert figures["snr_db"] == pytest.approx(71.47, abs=1.0)


def test_snr_without_noise_is_quantization_alone(binary):
    figures = bench(binary, IDEAL_HIGH, "+no_dnl", "+snr_frames=20")
    assert figures["snr_std_code_lsb"] == 0
    assert figures["snr_db"] == pytest.approx(20 * math.log10(4047 * math.sqrt(12)), abs=0.01)


def test_dac_noise_counts_every_packet(binary, tmp_path):
    # 0.1 LSB a packet over the 58 packets of 19 nA (code 3768)
    parameters = variant(tmp_path, IDEAL_HIGH, q_noise_dac=0.1 * 1e-12 * STEP)
    figures = bench(binary, parameters, "+no_dnl", "+snr_frames=20")
    assert figures["snr_noise_dac_lsb"] == pytest.approx(0.1 * math.sqrt(58), rel=2e-3)


def test_no_snr_in_the_low_range(binary):
    assert "snr_db" not in bench(binary, IDEAL_LOW, "+no_dnl")


# Parameter file
@pytest.mark.parametrize("case", ["model_missing_line.txt", "model_duplicate_line.txt",
                                  "model_garbled_value.txt", "model_unknown_name.txt",
                                  "model_not_a_number.txt", "no_such_file.txt"])
def test_bad_parameter_file_fails(binary, case):
    with pytest.raises(simulate.SimulationError):
        bench(binary, CASES / case, "+signal=1e-9")


def test_bench_without_parameter_file_fails(binary):
    with pytest.raises(simulate.SimulationError):
        model.run_vvp(binary, ["+signal=1e-9"], binary.parent, 30, "test.log")


@pytest.mark.parametrize("plusarg", ["+signal=ten", "+signal=1e-9x", "+packet_code=16",
                                     "+packet_code=8x", "+skim_code=1.5"])
def test_garbled_plusarg_fails(binary, plusarg):
    with pytest.raises(simulate.SimulationError):
        # the first of two equal plusargs wins, so the garbled one comes first
        bench(binary, IDEAL_HIGH, plusarg, "+signal=1e-9")


# Command
def test_model_code_runs_one_conversion(tmp_path, monkeypatch):
    writer = types.SimpleNamespace(write=lambda params, path: shutil.copy(params["file"], path))
    monkeypatch.setattr(model, "model_params", writer)
    assert model.model_code({"file": IDEAL_HIGH}, 10e-9, 16, 8, tmp_path) == 1983
    assert model.model_code({"file": IDEAL_HIGH}, 10e-9, 17, 8, tmp_path) == 1943
    with pytest.raises(ValueError):
        model.model_code({"file": IDEAL_HIGH}, 10e-9, 16, 16, tmp_path)


def test_missing_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "compile_bench", lambda workdir: workdir / "bench.vvp")
    monkeypatch.setattr(model, "run_vvp", lambda *args: {"inl_lsb": 0.5})
    with pytest.raises(spicelog.LogError):
        model.bench_figures(IDEAL_HIGH, 1, tmp_path)


def test_icarus_warning_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate, "run", lambda *args: "WARNING: bad plusarg\ncode = 5\n")
    with pytest.raises(model.ModelError):
        model.run_vvp(tmp_path / "bench.vvp", [], tmp_path, 1, "test.log")


def test_command_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                 "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        model.main(["--hirange", "1"])
    assert stop.value.code != 0
