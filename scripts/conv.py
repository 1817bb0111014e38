# ============================================================================
# conv.py  Skim trim, then one whole transistor conversion
# ============================================================================
"""Command bench conv: trims the skimming source, converts 10 nA (high range)
or 2.5 nA (low range) through the whole pixel with the sequencer in d_cosim,
and prints code, error_pct and power_uw with each of its parts."""

import argparse
import os
import pathlib
import subprocess
import sys

import conversion
import skim_trim
import spicelog

ROOT = pathlib.Path(__file__).resolve().parents[1]
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Bench conditions (architecture, Conditions)
V_RST = 0.6
V_SAT = 2.6
V_MID = 1.6
V_DETCOM = V_RST - 0.4
RAMP_STEP = 2.0 / 128
SIGNAL = {1: 10e-9, 0: 2.5e-9}
PACKET_TRIM = 8

# Absolute time of posedge k: the clock starts low for half a period
T = conversion.CLOCK_PERIOD


def posedge(k):
    return (k + 0.5) * T


FRAME_END = posedge(344)
CLOCK_FILE = "clock.txt"


def clock_events():
    """d_source lines: time, CLK, RST_N. RST_N pulses low over clock 0."""
    lines = ["0 0s 1s", "2e-9 0s 0s"]
    time = T / 2
    level = 1
    while time < FRAME_END + T:
        reset = "0s" if time < 1.25 * T else "1s"
        lines.append(f"{time:.9g} {level}s {reset}")
        if abs(time - T) < 1e-12:
            lines.append(f"{1.25 * T:.9g} {level}s 1s")
        time += T / 2
        level ^= 1
    return "\n".join(lines) + "\n"
EDGE = 20e-9
RAMP = 1e-6


def threshold_pwl():
    """VTH: VRST in reset, VMID in stage 1, then the 64-step ramp."""
    points = [(0.0, 0.0), (RAMP, V_RST), (posedge(4), V_RST), (posedge(4) + EDGE, V_MID),
              (posedge(261), V_MID), (posedge(261) + EDGE, V_RST)]
    level = V_RST
    for step in range(1, 65):
        start = posedge(267.5 + step)
        points.append((start, level))
        level = V_RST + step * RAMP_STEP
        points.append((start + EDGE, level))
    points.append((posedge(333), level))
    points.append((posedge(333) + EDGE, V_RST))
    points.append((FRAME_END, V_RST))
    points = [(time, value) for time, value in points if time <= FRAME_END]
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def sample_lines():
    lines = []
    for k in conversion.PACKET_CLOCKS + conversion.RAMP_CLOCKS:
        lines.append(f"meas tran dout_{k} find v(dout) at={posedge(k) + 0.25 * T:.9g}")
    return "\n".join(lines)


def deck(corner, high_range, trim_code, sequencer):
    vdd = corner["vdd"]
    vddd = corner["vddd"]
    trim_bits = "\n".join(
        f"Vskt{index} skt{index}_s 0 {vddd if trim_code >> index & 1 else 0}\n"
        f"Rskt{index} skt{index}_s skt{index} 1k"
        for index in range(5))
    packet_bits = "\n".join(
        f"Vpkt{index} pkt{index}_s 0 {vddd if PACKET_TRIM >> index & 1 else 0}\n"
        f"Rpkt{index} pkt{index}_s pkt{index} 1k"
        for index in range(4))
    return f"""* conv: whole transistor conversion
.include {corner['header']}
.include {corner['netlist']}
.include {os.environ['PDK_ROOT']}/{STDCELL}
.include {ROOT}/cells/pixel.spice
.options method=gear reltol=1e-4

* Supplies, each its own source for the power count, ramped up from zero
Vvdda    vdda    0 pwl(0 0 {RAMP} {vdd})
Vvddd    vddd    0 pwl(0 0 {RAMP} {vddd})
Vvddsk   vddsk   0 pwl(0 0 {RAMP} {vdd})
Vbias    vdda_b  0 pwl(0 0 {RAMP} {vdd})
Vdrva    vdda_c  0 pwl(0 0 {RAMP} {vdd})
Vdrvd    vddd_c  0 pwl(0 0 {RAMP} {vddd})

* Clock and reset of the sequencer, digital events only
* The clock reaches no transistor, so it is given as events: analog clock
* edges would cost the solver a restart each without changing any node.
aclk     [clk_d rstn_d] clock_reset
.model clock_reset d_source input_file="{CLOCK_FILE}"

* Sequencer in d_cosim
aseq     [clk_d rstn_d] [rst_d int_d cmp_d xfr_d cnt_d stg_d clr_d shift_d sck_d frame_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["{sequencer}"]
aout     [rst_d int_d cmp_d xfr_d cnt_d stg_d clr_d shift_d sck_d] [rst_a int_a cmp_a xfr_a cnt_a stg_a clr_a shift_a sck_a] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n

* Row and column buffers, the kit's cells
Xbrst    rst     rst_a   vddd_c 0 sg13g2_buf_2
Xbint    int     int_a   vddd_c 0 sg13g2_buf_2
Xbcmp    cmp     cmp_a   vddd_c 0 sg13g2_buf_2
Xbxfr    xfr     xfr_a   vddd_c 0 sg13g2_buf_2
Xbcnt    cnt     cnt_a   vddd_c 0 sg13g2_buf_2
Xbstg    stg     stg_a   vddd_c 0 sg13g2_buf_2
Xbclr    clr     clr_a   vddd_c 0 sg13g2_buf_2
Xbshift  shift   shift_a vddd_c 0 sg13g2_buf_2
Xbsck    sck     sck_a   vddd_c 0 sg13g2_buf_2

* Column drivers for the 3.3 V controls
Xdrst    vddd_c vdda_c 0 rst rsth coldrv
Xdint    vddd_c vdda_c 0 int inth coldrv
Xdcmp    vddd_c vdda_c 0 cmp cmph coldrv

* References through 1 kOhm and 2 pF of line
Vrst     vrst_s  0 pwl(0 0 {RAMP} {V_RST})
Rrst     vrst_s  vrst 1k
Crst     vrst    0 2p
Vsat     vsat_s  0 pwl(0 0 {RAMP} {V_SAT})
Rsat     vsat_s  vsat 1k
Csat     vsat    0 2p
Vth      vth_s   0 pwl({threshold_pwl()})
Rth      vth_s   vth 1k
Cth      vth     0 2p
Vdetcom  detcom  0 pwl(0 0 {RAMP} {V_DETCOM})

* Detector: bolometer and signal
Rbolo    det     detcom 10Meg
Cbolo    det     detcom 50f
Isig     det     detcom {SIGNAL[high_range]}

* Shared bias from IBIAS
Ibias    vdda_b  ibias  1u
Rbiasout vdda_b  ibias  100Meg
Xbias    vdda_b  0 ibias vbp vcp vcn vbn vskp vskc bias

* Static pins
Vhir     hir_s   0 {vddd if high_range else 0}
Rhir     hir_s   hir 1k
{trim_bits}
{packet_bits}

* Pixel
Xpix vdda vddsk vddd 0 det vrst vsat vth vbp vcp vcn vbn vskp vskc rsth inth cmph cmp
+ xfr cnt stg clr shift sck hir skt4 skt3 skt2 skt1 skt0 pkt3 pkt2 pkt1 pkt0 dout pixel
Cdout    dout    0 5f

.control
set num_threads=1
save v(dout) v(xpix.vout) vvdda#branch vvddd#branch vbias#branch vdrva#branch vdrvd#branch
tran 500n {FRAME_END:.9g} uic
{sample_lines()}
meas tran i_cell_vdda avg vvdda#branch from={posedge(0):.9g} to={FRAME_END:.9g}
meas tran i_cell_vddd avg vvddd#branch from={posedge(0):.9g} to={FRAME_END:.9g}
meas tran i_bias_vdda avg vbias#branch from={posedge(0):.9g} to={FRAME_END:.9g}
meas tran i_driver_vdda avg vdrva#branch from={posedge(0):.9g} to={FRAME_END:.9g}
meas tran i_driver_vddd avg vdrvd#branch from={posedge(0):.9g} to={FRAME_END:.9g}
meas tran vout_residue find v(xpix.vout) at={posedge(261):.9g}
.endc
.end
"""


def run_ngspice(deck_path):
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck_path.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode}; see {deck_path.with_suffix('.log')}")
    fatal = spicelog.fatal_lines(log)
    if fatal:
        raise RuntimeError(f"ngspice: {fatal[0]}; see {deck_path.with_suffix('.log')}")
    return log


def build_sequencer(workdir):
    target = workdir / "nyalux_seq.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), str(ROOT / "rtl" / "nyalux_seq.sv")],
                   check=True)
    return target


def corner_from_environment():
    try:
        return {
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddd": float(os.environ["SIGNOFF_VDDD"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SystemExit(f"conv: {missing} is not set; run it as a signoff command bench")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--hirange", type=float,
                        default=float(os.environ.get("SIGNOFF_HIRANGE", "nan")))
    args = parser.parse_args(argv)
    if args.hirange not in (0.0, 1.0):
        raise SystemExit("conv: the range is not set to 0 or 1 (SIGNOFF_HIRANGE or --hirange)")
    args.hirange = int(args.hirange)
    corner = corner_from_environment()
    workdir = corner["dir"]

    trim_deck = workdir / "skim_trim.sp"
    skim_trim.write_deck(str(trim_deck), corner["header"], corner["netlist"])
    trim_code, residual = skim_trim.pick_code(skim_trim.parse_residuals(run_ngspice(trim_deck)))
    print(f"skim_code = {trim_code}")
    print(f"skim_residual_na = {residual * 1e9:.4f}")

    sequencer = build_sequencer(workdir)
    (workdir / CLOCK_FILE).write_text(clock_events())
    deck_path = workdir / "conv.sp"
    deck_path.write_text(deck(corner, args.hirange, trim_code, sequencer.name))
    log = run_ngspice(deck_path)
    figures = spicelog.read_figures(log)

    names = [f"dout_{k}" for k in conversion.PACKET_CLOCKS + conversion.RAMP_CLOCKS]
    levels = spicelog.require(figures, names)
    packets, ramp, code = conversion.code(
        [levels[f"dout_{k}"] for k in conversion.PACKET_CLOCKS],
        [levels[f"dout_{k}"] for k in conversion.RAMP_CLOCKS], corner["vddd"])
    expected = conversion.formula_code(SIGNAL[args.hirange], args.hirange == 1)

    currents = spicelog.require(figures, ["i_cell_vdda", "i_cell_vddd", "i_bias_vdda",
                                          "i_driver_vdda", "i_driver_vddd"])
    power = conversion.power_parts(
        -currents["i_cell_vdda"] * corner["vdd"], -currents["i_cell_vddd"] * corner["vddd"],
        -currents["i_bias_vdda"] * corner["vdd"], -currents["i_driver_vdda"] * corner["vdd"],
        -currents["i_driver_vddd"] * corner["vddd"])

    print(f"packets = {packets}")
    print(f"ramp = {ramp}")
    print(f"code = {code}")
    print(f"code_formula = {expected:.2f}")
    print(f"error_pct = {conversion.error_pct(code, expected):.3f}")
    for name, value in power.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
