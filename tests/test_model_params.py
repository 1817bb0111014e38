# ============================================================
# test_model_params.py  Tests of the model's parameter runs
# ============================================================
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_params as mp  # noqa: E402
import simulate  # noqa: E402
import skim_trim  # noqa: E402

KT = mp.BOLTZMANN * 300.15


def case(name):
    return (CASES / name).read_text()


def ramp(times, start, slope):
    return [start + slope * time for time in times]


# waveform files

def write_columns(path, times, *vectors):
    path.write_text("".join(
        " ".join(f"{time:.12e} {vector[index]:.12e}" for vector in vectors) + "\n"
        for index, time in enumerate(times)))
    return path


def test_columns_are_read_and_sampled_between_points(tmp_path):
    path = write_columns(tmp_path / "run.txt", [0.0, 1e-6, 2e-6], [0.6, 0.7, 0.9], [0.5, 0.5, 0.6])
    times, (vout, summing) = mp.read_columns(path, 2)
    assert mp.sample(times, vout, 1.5e-6) == pytest.approx(0.8)
    assert mp.sample(times, summing, 0.5e-6) == pytest.approx(0.5)
    with pytest.raises(mp.ParameterError, match="no waveform"):
        mp.sample(times, vout, 3e-6)


@pytest.mark.parametrize("name, message", [
    ("params_garbled.txt", "garbled"), ("params_ragged.txt", "fields"),
    ("params_backwards.txt", "backwards"), ("params_nan.txt", "not finite")])
def test_bad_waveform_files_fail(name, message):
    with pytest.raises(mp.ParameterError, match=message):
        mp.read_columns(CASES / name, 2)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(mp.ParameterError, match="no data file"):
        mp.read_columns(tmp_path / "absent.txt", 2)


# packets and ramps

BEFORE = [18e-6, 21e-6, 24e-6]
AFTER = [48e-6, 51e-6, 54e-6]
EDGE = 24e-6


@pytest.mark.parametrize("drop, slope", [(1.0, 9600.0), (2.0, 9600.0), (1.0, 1000.0)])
def test_packet_drop_of_a_step_on_a_ramp(drop, slope):
    before = ramp(BEFORE, 0.2, slope)
    after = [value - drop for value in ramp(AFTER, 0.2, slope)]
    found, found_slope = mp.packet_drop(EDGE, BEFORE, before, AFTER, after)
    assert found == pytest.approx(drop, rel=1e-9)
    assert found_slope == pytest.approx(slope, rel=1e-9)


def test_packet_that_raises_vout_fails():
    before = ramp(BEFORE, 0.2, 9600.0)
    after = [value + 1.0 for value in ramp(AFTER, 0.2, 9600.0)]
    with pytest.raises(mp.ParameterError, match="did not fall"):
        mp.packet_drop(EDGE, BEFORE, before, AFTER, after)


@pytest.mark.parametrize("side", ["before", "after"])
def test_packet_on_an_unsettled_ramp_fails(side):
    before = ramp(BEFORE, 0.2, 9600.0)
    after = [value - 1.0 for value in ramp(AFTER, 0.2, 9600.0)]
    if side == "before":
        before[0] -= 1e-3
    else:
        after[2] += 1e-3
    with pytest.raises(mp.ParameterError, match=f"{side} the packet"):
        mp.packet_drop(EDGE, BEFORE, before, AFTER, after)


def test_packet_between_ramps_of_other_slopes():
    # a slope 0.1 % steeper after the packet is the CTIA's finite gain, 2 % is not
    before = ramp(BEFORE, 0.2, 9600.0)
    after = [value - 1.0 for value in ramp(AFTER, 0.2, 9609.6)]
    drop, _ = mp.packet_drop(EDGE, BEFORE, before, AFTER, after)
    assert drop == pytest.approx(1.0 - 9.6 * EDGE, rel=1e-9)
    after = [value - 1.0 for value in ramp(AFTER, 0.2, 9800.0)]
    with pytest.raises(mp.ParameterError, match="slopes"):
        mp.packet_drop(EDGE, BEFORE, before, AFTER, after)


def test_held_drop_and_its_drift():
    drop, drift = mp.held_drop([1e-6, 2e-6], [1.6, 1.6], [10e-6, 16e-6], [0.6, 0.60003])
    assert drop == pytest.approx(0.99997)
    assert drift == pytest.approx(5.0)
    with pytest.raises(mp.ParameterError, match="after the last packet"):
        mp.held_drop([1e-6, 2e-6], [1.6, 1.6], [10e-6, 16e-6], [0.6, 0.6003])
    with pytest.raises(mp.ParameterError, match="did not fall"):
        mp.held_drop([1e-6, 2e-6], [0.6, 0.6], [10e-6, 16e-6], [1.6, 1.6])


def test_capacitance_from_a_known_current():
    times = [80e-6, 83e-6, 86e-6]
    assert mp.ramp_capacitance(10e-9, 5.0, times, ramp(times, 0.1, 10005.0)) == \
        pytest.approx(1e-12)
    assert mp.ramp_capacitance(10e-9, 0.0, times, ramp(times, 0.1, 5000.0)) == \
        pytest.approx(2e-12)
    with pytest.raises(mp.ParameterError, match="did not rise"):
        mp.ramp_capacitance(10e-9, 0.0, times, ramp(times, 0.1, -10000.0))


def test_detector_loss_from_slopes_in_any_order():
    capacitance = 1.0e-12
    currents = [1e-9, 10e-9, 19e-9]
    slopes = [(current + 0.07e-9) * (1 - 0.037) / capacitance for current in currents]
    assert mp.detector_loss(currents, slopes, capacitance) == pytest.approx(0.037)
    assert mp.detector_loss(currents[::-1], slopes[::-1], capacitance) == pytest.approx(0.037)
    assert mp.detector_loss(currents, slopes, 2 * capacitance) == pytest.approx(1 - 2 * 0.963)


def test_packet_figures_from_run_files(tmp_path):
    runs = mp.packet_runs(1)
    for name, run in runs.items():
        times = sorted(set(run["before"] + run["after"] + run.get("ramp", [])
                           + [0.0, run["edge"], run["tpkoff"], run["tstop"]]))
        slope = 0.0 if name == "last" else 9000.0 + 1000.0 * (name == "high")
        charge = []
        for time in times:
            value = 1.0 + slope * time - (0.99 if time > run["edge"] else 0.0)
            if name == "last" and time >= run["tcal"]:
                value += (time - run["tcal"]) * run["ical"] / 1.01e-12
            charge.append(value)
        write_columns(tmp_path / f"params_packet_{name}.txt", times,
                      [value + 0.6 for value in charge], [0.6] * len(times))
    figures = mp.packet_figures(tmp_path, runs)
    for name in runs:
        assert figures[name] == pytest.approx(0.99, rel=1e-9)
    assert figures["c_int"] == pytest.approx(1.01e-12, rel=1e-9)
    assert figures["slopes"]["high"] == pytest.approx(10000.0)


def test_packet_run_that_stopped_short_fails(tmp_path):
    runs = mp.packet_runs(0)
    for name in runs:
        write_columns(tmp_path / f"params_packet_{name}.txt", [0.0, 2e-6], [1.6, 1.6], [0.6, 0.6])
    with pytest.raises(mp.ParameterError, match="stopped"):
        mp.packet_figures(tmp_path, runs)


def test_packet_deck_follows_the_runs():
    corner = {"header": "header.spice", "netlist": "cells.spice", "vdd": 3.3, "vddd": 1.2}
    runs = mp.packet_runs(1)
    text = mp.packet_deck(corner, 1, 16, runs)
    assert text.count("wrdata params_packet_") == 4
    assert "alterparam isig = 1.9e-08" in text and "alterparam ical = 1e-08" in text
    assert ".options method=gear reltol=0.0001" in text
    assert "xlpk      vddd vdda 0 pk pkh  ls_up" in text
    assert "vskt4_in skt4_in  0        {vdd}" in text and "vskt3_in skt3_in  0        0" in text
    assert "vpkt3_in pkt3_in  0        {vdd}" in text and "vpkt0_in pkt0_in  0        0" in text


# comparator thresholds

def threshold_file(path, offset, reset_step=0.003, top_shift=0.0, ramp_zero=False):
    """The run's waveforms for a comparator that decides 1 when VOUT's step above its
    level at the end of CDS exceeds VTH - VRST + offset (+ top_shift at the ramp's
    top), with the bench's search moving VTH as the deck's does."""
    placed = {"mid": 1.0 - 0.002, "ramp64": 1.0 - 0.002, "ramp1": mp.RAMP_STEP + 0.001}
    searched = {"mid": 0.0, "ramp64": 0.0, "ramp1": 0.0}

    def threshold(block, kind):
        level = mp.TARGETS[block] + searched["mid"]
        if block != "mid":
            level += searched[block]
        return level - (mp.RAMP_STEP if kind == "ramp" else 0.0)

    # (time, vout, vth, decision) from each time on
    events = [(0.0, mp.V_RST, mp.V_RST, 0.0),
              (mp.T_RELEASE + 1e-9, mp.V_RST + reset_step, mp.V_RST, 0.0)]
    for slot, (kind, block, step) in enumerate(mp.threshold_schedule()):
        edge = mp.compare_time(slot)
        vout = mp.V_RST + reset_step + (placed[block] if kind != "move" else 0.0)
        if kind == "move":
            events.append((edge, vout, mp.V_RST, 0.0))
            continue
        level = threshold(block, kind)
        one = vout - mp.V_RST > level - mp.V_RST + offset + \
            (top_shift if block == "ramp64" else 0.0)
        one = one and not (kind == "ramp" and ramp_zero)
        events.append((edge - 100e-9, vout, level, 0.0))
        events.append((edge + 5e-9, vout, level, 1.2 if one else 0.0))
        if kind == "score":
            searched[block] += step if one else -step
            events.append((edge + mp.UPDATE[1], vout, threshold(block, kind), 1.2 if one else 0.0))
        events.append((edge + mp.T_CLK / 2, vout, events[-1][2], 0.0))
    end = mp.compare_time(len(mp.threshold_schedule())) + 1e-6
    times, columns = [], [[], [], []]
    for index, (time, *values) in enumerate(events):
        if index:
            times.append(time - 1e-10)
            for column, value in zip(columns, events[index - 1][1:]):
                column.append(value)
        times.append(time)
        for column, value in zip(columns, values):
            column.append(value)
    times.append(end)
    for column in columns:
        column.append(column[-1])
    return write_columns(path, times, *columns)


@pytest.mark.parametrize("offset", [-0.0137, 0.0093])
def test_thresholds_follow_a_known_offset(tmp_path, offset):
    figures = mp.threshold_figures(threshold_file(tmp_path / "th.txt", offset), 1.2)
    assert figures["reset_step"] == pytest.approx(0.003)
    resolution = 0.5e-3
    assert figures["mid"] == pytest.approx(1.0 + offset, abs=resolution)
    assert figures["ramp64"] == pytest.approx(1.0 + offset, abs=resolution)
    assert figures["ramp1"] == pytest.approx(mp.RAMP_STEP + offset, abs=resolution)


@pytest.mark.parametrize("shift", [0.0008, -0.0008])
def test_threshold_at_the_ramp_top_follows_its_own_shift(tmp_path, shift):
    figures = mp.threshold_figures(threshold_file(tmp_path / "th.txt", -0.0137, top_shift=shift),
                                   1.2)
    assert figures["mid"] == pytest.approx(1.0 - 0.0137, abs=0.5e-3)
    assert figures["ramp64"] == pytest.approx(1.0 - 0.0137 + shift, abs=0.505e-3)


def test_ramp_top_beyond_its_search_fails(tmp_path):
    with pytest.raises(mp.ParameterError, match="ramp64 ended at its range"):
        mp.threshold_figures(threshold_file(tmp_path / "th.txt", -0.0137, top_shift=0.003), 1.2)


def test_threshold_beyond_the_search_fails(tmp_path):
    with pytest.raises(mp.ParameterError, match="ended at its range"):
        mp.threshold_figures(threshold_file(tmp_path / "th.txt", 0.080), 1.2)


def test_ramp_step_compare_that_decides_zero_fails(tmp_path):
    with pytest.raises(mp.ParameterError, match="one ramp step below"):
        mp.threshold_figures(threshold_file(tmp_path / "th.txt", -0.014, ramp_zero=True), 1.2)


def test_threshold_deck_searches_each_level():
    corner = {"header": "header.spice", "netlist": "cells.spice", "vdd": 3.3, "vddd": 1.2}
    text = mp.threshold_deck(corner, 1, 16, 1.0e-12)
    assert "bth       vth0     0        v = v(base) + v(mid) + v(top)*v(ramp64)" in text
    assert "(v(dec) > 0.6 ? 1 : -1)" in text
    assert ".options method=gear reltol=1e-4" in text
    scored = [kind for kind, _, _ in mp.threshold_schedule() if kind == "score"]
    assert len(scored) == sum(len(steps) for steps in mp.STEPS.values())


# trim legs from the array

CAPS = """* array
.subckt caps S VOUT CX TP BP BH BL TI H0 H1 H2 H3 L0 L1 L2 L3 LM0 LM1 VRST VSS
CD1  TP BP   100f
CD2  TP BH   400f
CH0  TP H0   2.5f
CH1  TP H1   5f
CH2  TP H2   10f
CH3  TP H3   20f
CIH  TI BH   5f
CL0A L0  LM0 2.5f
CL0B LM0 TP  2.5f
CL0C LM0 VSS 5f
CL1A L1  LM1 2.5f
CL1B LM1 TP  2.5f
CL2  TP  L2  2.5f
X1   TP  L3  cap_cmim w=1u l=2u
CW1  TP  S   3f
.ends caps
"""


def test_legs_and_bridges_from_the_array():
    capacitors = mp.array_capacitors(CAPS, 1.5e-15, 40e-18)
    assert ("tp", "l3", pytest.approx(1.5e-15 * 2 + 2 * 40e-18 * 3)) in capacitors
    packet, legs = mp.array_packet(capacitors, 1)
    assert packet == pytest.approx(525e-15)
    assert legs == pytest.approx([2.5e-15, 5e-15, 10e-15, 20e-15])
    low_packet, low_legs = mp.array_packet(capacitors, 0)
    assert low_legs[0] == pytest.approx(0.625e-15)
    assert low_legs[1] == pytest.approx(1.25e-15)
    assert mp.trim_steps(1.0, packet, legs)[3] == pytest.approx(20 / 525)


def test_array_without_caps_subcircuit_fails():
    with pytest.raises(mp.ParameterError, match="no caps subcircuit"):
        mp.array_capacitors(".subckt other A B\nC1 A B 1f\n.ends other\n", 1.5e-15, 40e-18)


def test_kit_capacitance_of_the_header_corner(tmp_path):
    library = tmp_path / "cornerCAP.lib"
    library.write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n"
                       ".LIB cap_wcs\n.param cap_carea = 1.1*1.5E-15\n.ENDL cap_wcs\n")
    (tmp_path / "capacitors_mod.lib").write_text(
        ".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)\n")
    area, edge = mp.kit_capacitance(f".lib {library} cap_wcs\n")
    assert area == pytest.approx(1.65e-15)
    assert edge == pytest.approx(40e-18)
    with pytest.raises(mp.ParameterError, match="no capacitor corner"):
        mp.kit_capacitance(".temp 27\n")


def test_charge_probe_leaves_out_the_integrator():
    probe, total = mp.top_probe(mp.array_capacitors(CAPS, 1.5e-15, 40e-18))
    assert "v(s)" not in probe and "(v(tp)-v(bp))" in probe and "(v(ti)-v(bh))" in probe
    assert total == pytest.approx(100e-15 + 400e-15 + 37.5e-15 + 5e-15 + 2.5e-15 + 2.5e-15
                                  + 2.5e-15 + 3.24e-15)


# noise

def white(density, top=1e8):
    freqs = [10 ** (index / 10) for index in range(0, 81) if 10 ** (index / 10) <= top]
    return freqs, [density] * len(freqs)


def test_detector_charge_over_the_integration():
    freqs, density = white(4 * KT / 10e6)
    expected = math.sqrt(2 * KT * mp.T_INT / 10e6)
    assert expected == pytest.approx(1.6e-15, rel=0.01)
    assert mp.integrated_charge(freqs, density) == pytest.approx(expected, rel=0.01)
    assert mp.integrated_charge(freqs, [4 * value for value in density]) == \
        pytest.approx(2 * expected, rel=0.01)


def test_sampled_difference_of_white_noise():
    freqs, density = white(1e-16, top=1e6)
    assert mp.sampled_difference(freqs, density, 1e-3) == pytest.approx(
        math.sqrt(2 * 1e-16 * 1e6), rel=0.02)


def test_power_over_the_analysis_range():
    freqs, density = white(2e-18, top=1e8)
    assert mp.total_power(freqs, density) == pytest.approx(2e-18 * (1e8 - 1), rel=1e-3)


def test_device_noise_finds_devices_and_their_sum():
    spectra = mp.read_raw(CASES / "params_noise_spectra.txt")
    freqs, total, referred, devices = mp.device_noise(spectra)
    assert sorted(devices) == ["n.xctia.x2.nsg13_hv_pmos", "rdet"]
    assert freqs == [1.0, 10.0]
    assert referred == pytest.approx([4e-14, 4e-14])
    assert mp.group_density(devices, ("xctia.",)) == pytest.approx([9e-14, 1.6e-13])


@pytest.mark.parametrize("name, message", [
    ("params_noise_sum_spectra.txt", "does not add up"),
    ("params_noise_nan_spectra.txt", "not finite"),
    ("params_noise_short_spectra.txt", "values")])
def test_bad_noise_files_fail(name, message):
    with pytest.raises(mp.ParameterError, match=message):
        mp.device_noise(mp.read_raw(CASES / name))


def loop_raw(path, detector):
    """A loop noise file: detector density `detector` (A/rtHz) into 1e9 Ohm, a CTIA and
    a skimming device at fixed output densities."""
    freqs = [10 ** (index / 10) for index in range(0, 81)]
    gain = 1e9
    vectors = {"inoise_spectrum": [], "onoise_rdet": [], "onoise_n.xctia.x2.nsg13_hv_pmos": [],
               "onoise_n.xskim.xmbase.nsg13_hv_pmos": [], "onoise_n.xbias.xmref.nsg13_hv_nmos": []}
    totals = []
    for _ in freqs:
        parts = [detector * gain, 1e-7, 3e-14 * gain, 2e-14 * gain]
        total = math.sqrt(sum(part ** 2 for part in parts))
        totals.append(total)
        vectors["inoise_spectrum"].append(total / gain)
        for name, part in zip(list(vectors)[1:], parts):
            vectors[name].append(part)
    vectors["onoise_spectrum"] = totals
    raw_file(path, freqs, vectors)


def idle_raw(path, power):
    """A flat density up to 1 GHz holding `power` (V2)."""
    freqs = [10 ** (index / 10) for index in range(0, 91)]
    density = math.sqrt(power / (freqs[-1] - freqs[0]))
    raw_file(path, freqs, {"onoise_spectrum": [density] * len(freqs),
                           "onoise_n.xdac.xtv.nsg13_hv_nmos": [density] * len(freqs),
                           "inoise_spectrum": [1.0] * len(freqs)})


def raw_file(path, freqs, vectors):
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(freqs)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tdensity" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(freqs):
        lines.append(f" {point}\t{frequency:.9e}")
        lines += [f"\t{vectors[name][point]:.9e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_noise_figures_from_the_runs(tmp_path):
    files = {"loop": "loop.raw", "idle": "idle.raw"}
    loop_raw(tmp_path / "loop.raw", math.sqrt(4 * KT / 10e6))
    idle_raw(tmp_path / "idle.raw", KT / 0.5e-12)
    figures = mp.noise_figures(tmp_path, files, 27.0, 0.5e-12)
    assert figures["bolo"] == pytest.approx(1.6e-15, rel=0.01)
    assert figures["skim"] == pytest.approx(math.sqrt(13) * 1e-14 * math.sqrt(mp.T_INT / 2),
                                            rel=0.01)
    assert figures["dac"] == pytest.approx(math.sqrt(2 * KT * 0.5e-12), rel=0.01)
    assert figures["ctia"] > 0


def test_detector_noise_off_by_a_factor_fails(tmp_path):
    files = {"loop": "loop.raw", "idle": "idle.raw"}
    loop_raw(tmp_path / "loop.raw", math.sqrt(2 * 4 * KT / 10e6))
    idle_raw(tmp_path / "idle.raw", KT / 0.5e-12)
    with pytest.raises(mp.ParameterError, match="detector noise"):
        mp.noise_figures(tmp_path, files, 27.0, 0.5e-12)


def test_implausible_switch_noise_fails(tmp_path):
    files = {"loop": "loop.raw", "idle": "idle.raw"}
    loop_raw(tmp_path / "loop.raw", math.sqrt(4 * KT / 10e6))
    idle_raw(tmp_path / "idle.raw", 10 * KT / 0.5e-12)
    with pytest.raises(mp.ParameterError, match="kT/C"):
        mp.noise_figures(tmp_path, files, 27.0, 0.5e-12)


def test_noise_needs_the_sparse_solver():
    mp.check_solver("Using SPARSE 1.3 as Direct Linear Solver\n")
    with pytest.raises(mp.ParameterError, match="KLU"):
        mp.check_solver("Using KLU as Direct Linear Solver\n")


# skimming step

def test_skimming_step_from_the_search_slopes():
    # skim_search.log: residual (2.5 - 0.2 code) nA
    assert skim_trim.code_step(case("skim_search.log")) == pytest.approx(0.2e-9)
    assert skim_trim.code_step(case("skim_code_zero.log")) == pytest.approx(0.2e-9)


def test_skimming_step_of_the_wrong_sign_fails():
    # params_skim_rising.log: the residual rises with the code
    with pytest.raises(skim_trim.TrimError, match="does not fall"):
        skim_trim.code_step(case("params_skim_rising.log"), vddsk=False)


# parameter file

def parameters():
    values = {name: 1e-12 * (index + 1) for index, name in enumerate(mp.NAMES)}
    values.update(hirange=1, skim_code=16, temp=27.0, t_clk=mp.T_CLK)
    return values


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    mp.write(parameters(), path)
    lines = path.read_text().splitlines()
    assert [line.split()[0] for line in lines] == list(mp.NAMES)
    assert lines[0] == "hirange 1.000000000e+00"
    read = mp.read(path)
    assert read == pytest.approx(parameters(), rel=1e-9)
    assert isinstance(read["skim_code"], int)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "missing: hirange"),
    (lambda lines: lines + lines[-1:], "given twice"),
    (lambda lines: lines[:-1] + ["q_noise_dac 6.8e-17 C"], "garbled"),
    (lambda lines: lines[:-1] + ["q_noise_dac abc"], "garbled"),
    (lambda lines: lines + ["q_noise_comparator 1e-17"], "garbled"),
    (lambda lines: lines[:-1] + ["q_noise_dac nan"], "not finite"),
    (lambda lines: ["skim_code 16.5"] + lines[:3] + lines[4:], "whole number"),
    (lambda lines: ["hirange 2"] + lines[1:], "neither 0 nor 1")])
def test_bad_parameter_files_fail(tmp_path, edit, message):
    path = tmp_path / "params.txt"
    mp.write(parameters(), path)
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(mp.ParameterError, match=message):
        mp.read(path)


def test_writing_an_incomplete_set_fails(tmp_path):
    values = parameters()
    del values["k_s"]
    with pytest.raises(mp.ParameterError, match="missing"):
        mp.write(values, tmp_path / "params.txt")


def test_implausible_parameter_fails():
    assert mp.within("k_s", 0.037, 0, 0.2) == 0.037
    with pytest.raises(mp.ParameterError, match="k_s"):
        mp.within("k_s", -0.037, 0, 0.2)
    with pytest.raises(mp.ParameterError, match="c_int"):
        mp.within("c_int", float("nan"), 0.75e-12, 1.25e-12)


# runs

def test_failed_operating_point_fails():
    with pytest.raises(mp.ParameterError, match="could not be simulated"):
        mp.check_log("Error: The operating point could not be simulated successfully.\n",
                     "deck.log")
    with pytest.raises(mp.ParameterError, match="Transient op"):
        mp.check_log("Note: Transient op started\n", "deck.log")
    mp.check_log("Note: Dynamic gmin stepping completed\n", "deck.log")


def test_failed_or_timed_out_run_fails(tmp_path, monkeypatch):
    def timed_out(deck, timeout=simulate.HANG_GUARD_S):
        raise simulate.SimulationError(f"ngspice timed out after {timeout:g} s")

    monkeypatch.setattr(simulate, "ngspice", timed_out)
    with pytest.raises(mp.ParameterError, match="timed out"):
        mp.run_deck(tmp_path, "deck.sp", "title\n.end\n")


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(mp.ParameterError):
        mp.run_deck(tmp_path, "deck.sp",
                    "broken deck\nx1 a 0 absent\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")


def test_stall_in_a_run_fails(tmp_path, monkeypatch):
    def stalled(deck, timeout=simulate.HANG_GUARD_S):
        raise simulate.SimulationError("ngspice: doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(simulate, "ngspice", stalled)
    with pytest.raises(mp.ParameterError, match="Timestep too small"):
        mp.run_deck(tmp_path, "deck.sp", "title\n.end\n")
