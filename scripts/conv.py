# ============================================================================
# conv.py  Skim trim, then one whole transistor conversion
# ============================================================================
"""Command bench conv: trims the skimming source, converts 10 nA (high range)
or 2.5 nA (low range) through the whole pixel with the sequencer in d_cosim,
and prints code, error_pct and power_uw with each of its parts."""

import argparse
import os
import pathlib
import resource
import subprocess
import sys

import conversion
import skim_trim
import spicelog

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Bench conditions (architecture, Conditions)
V_RST = 0.6
V_SAT = 2.6
V_MID = 1.6
V_DETCOM = V_RST - 0.4
RAMP_STEP = 2.0 / 128
SIGNAL = {1: 10e-9, 0: 2.5e-9}
PACKET_TRIM = 8

T = conversion.CLOCK_PERIOD

# Power-up: supplies ramp from zero, then the sequencer is held in reset (the
# CTIA shorted, the counter cleared) until the shared bias has settled.
RAMP = 1e-6
SETTLE = 400e-6


def posedge(k):
    """Absolute time of the rising clock edge of clock k of the frame."""
    return SETTLE + (k + 0.5) * T


FRAME_END = posedge(344)
CLOCK_FILE = "clock.txt"
EDGE = 20e-9
TSTEP = "0.5u"


def clock_events():
    """d_source lines: time, CLK, RST_N. RST_N falls after time zero and rises
    inside clock 0's low half; the clock starts at the end of the settling."""
    release = SETTLE + 1.25 * T
    lines = ["0 0s 1s", "2e-9 0s 0s"]
    time = posedge(0)
    level = 1
    while time < FRAME_END + T:
        if time > release and lines[-1].split()[2] == "0s":
            lines.append(f"{release:.9g} {1 - level}s 1s")
        lines.append(f"{time:.9g} {level}s {'0s' if time < release else '1s'}")
        time += T / 2
        level ^= 1
    return "\n".join(lines) + "\n"


# Phases of the frame for the timepoint count: name, first and last posedge
PHASES = (("reset", 0, 4), ("stage1", 4, 261), ("shift1", 261, 268),
          ("stage2", 268, 333), ("shift2", 333, 344))


def threshold_points():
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
    return [(time, value) for time, value in points if time <= FRAME_END]


def pwl(points):
    """PWL source text of (time, value) points."""
    return "pwl(" + " ".join(f"{time:.12g} {value:.9g}" for time, value in points) + ")"


def threshold_pwl():
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in threshold_points())


def ramp(level):
    return [(0.0, 0.0), (RAMP, level)]


def sample_lines():
    lines = []
    for k in conversion.PACKET_CLOCKS + conversion.RAMP_CLOCKS:
        lines.append(f"meas tran dout_{k} find v(dout) at={posedge(k) + 0.25 * T:.9g}")
    return "\n".join(lines)


SEQUENCER = """* Clock and reset of the sequencer, digital events only
* The clock reaches no transistor, so it is given as events: analog clock
* edges would cost the solver a restart each without changing any node.
aclk     [clk_d rstn_d] clock_reset
.model clock_reset d_source input_file="{clock_file}"

* Sequencer in d_cosim
aseq     [clk_d rstn_d] [rst_d int_d cmp_d xfr_d cnt_d stg_d clr_d shift_d sck_d frame_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["{sequencer}"]

* Bridges, standing in for the sequencer's output cells
* Before the sequencer's reset the outputs are unknown. RST and CLR read high
* then and the rest low, the reset state.
aoutl    [int_d cmp_d xfr_d cnt_d stg_d shift_d sck_d] [int_a cmp_a xfr_a cnt_a stg_a shift_a sck_a] bridge_low
aouth    [rst_d clr_d] [rst_a clr_a] bridge_high
.model bridge_low dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=2n t_fall=2n
.model bridge_high dac_bridge out_low=0 out_high={vddd} out_undef={vddd} t_rise=2n t_fall=2n
"""


def circuit(corner, high_range, trim_code, controls):
    """The bench around the pixel, its sequencer given as `controls`."""
    vdd = corner["vdd"]
    vddd = corner["vddd"]
    trim_bits = "\n".join(
        f"Vskt{index} skt{index}_s 0 {pwl(ramp(vddd if trim_code >> index & 1 else 0))}\n"
        f"Rskt{index} skt{index}_s skt{index} 1k"
        for index in range(5))
    packet_bits = "\n".join(
        f"Vpkt{index} pkt{index}_s 0 {pwl(ramp(vddd if PACKET_TRIM >> index & 1 else 0))}\n"
        f"Rpkt{index} pkt{index}_s pkt{index} 1k"
        for index in range(4))
    return f""".include {corner['header']}
.include {corner['netlist']}
.include {ROOT}/cells/pixel.spice
.include {ROOT}/benches/ibias.inc

* Gear, because the trapezoidal rule rings on the stiff quiet nodes: VDS of
* the on devices of idle gates changes sign at every step under trap.
.options method=gear

* Supplies, each its own source for the power count, ramped up from zero
Vvdda    vdda    0 {pwl(ramp(vdd))}
Vvddd    vddd    0 {pwl(ramp(vddd))}
Vvddsk   vddsk   0 {pwl(ramp(vdd))}
Vbias    vdda_b  0 {pwl(ramp(vdd))}
Vdrva    vdda_c  0 {pwl(ramp(vdd))}
Vdrvd    vddd_c  0 {pwl(ramp(vddd))}

{controls}
* Column drivers, 3.3 V lines
Xdrst    vddd_c vdda_c 0 rst_a rsth coldrv
Xdint    vddd_c vdda_c 0 int_a inth coldrv
Xdcmp    vddd_c vdda_c 0 cmp_a cmph coldrv

* Column drivers, 1.2 V lines
Xbcmp    vddd_c 0 cmp_a   cmp   rowbuf
Xbxfr    vddd_c 0 xfr_a   xfr   rowbuf
Xbcnt    vddd_c 0 cnt_a   cnt   rowbuf
Xbstg    vddd_c 0 stg_a   stg   rowbuf
Xbclr    vddd_c 0 clr_a   clr   rowbuf
Xbshift  vddd_c 0 shift_a shift rowbuf
Xbsck    vddd_c 0 sck_a   sck   rowbuf

* Column lines: 1 pF of wire and the other 255 cells' gates, estimated
Clrsth   rsth    0 3p
Clinth   inth    0 3p
Clcmph   cmph    0 3p
Clcmp    cmp     0 5p
Clxfr    xfr     0 5p
Clcnt    cnt     0 6p
Clstg    stg     0 5p
Clclr    clr     0 8p
Clshift  shift   0 12p
Clsck    sck     0 7p

* References through 1 kOhm and 2 pF of line
Vrst     vrst_s  0 {pwl(ramp(V_RST))}
Rrst     vrst_s  vrst 1k
Crst     vrst    0 2p
Vsat     vsat_s  0 {pwl(ramp(V_SAT))}
Rsat     vsat_s  vsat 1k
Csat     vsat    0 2p
Vth      vth_s   0 {pwl(threshold_points())}
Rth      vth_s   vth 1k
Cth      vth     0 2p
Vdetcom  detcom_s 0 {pwl(ramp(V_DETCOM))}
Rdetcom  detcom_s detcom 1k
Cdetcom  detcom  0 2p

* Detector: bolometer and signal
Rbolo    det     detcom 10Meg
Cbolo    det     detcom 50f
Isig     det     detcom {SIGNAL[high_range]}

* Shared bias from IBIAS
Xbias    vdda_b vddsk 0 ibias vbp vcp vcn vbn vskp vskc bias

* Static pins
Vhir     hir_s   0 {pwl(ramp(vddd if high_range else 0))}
Rhir     hir_s   hir 1k
{trim_bits}
{packet_bits}

* Pixel
Xpix vdda vddsk vddd 0 det vrst vsat vth vbp vcp vcn vbn vskp vskc rsth inth cmph cmp
+ xfr cnt stg clr shift sck hir skt4 skt3 skt2 skt1 skt0 pkt3 pkt2 pkt1 pkt0 dout pixel
Cdout    dout    0 5f
"""


# The sequencer's outputs in the order seq_events.sv writes them, and the analog
# node each drives in the bench
OUTPUTS = ("rst", "int", "cmp", "xfr", "cnt", "stg", "clr", "shift", "sck")
BRIDGE_EDGE = 2e-9


def replayed_controls(events_text, vddd):
    """PWL sources for the sequencer's outputs, from its own RTL run in Icarus
    (benches/seq_events.sv), delayed by SETTLE and with the bridges' 2 ns edges.
    Before its first event each output holds its reset level."""
    rows = [line.split() for line in events_text.splitlines() if line.strip()]
    if not rows:
        raise ValueError("no sequencer events")
    levels = {"1s": vddd, "0s": 0.0}
    lines = ["* Sequencer outputs replayed from its RTL run, 2 ns edges"]
    for index, name in enumerate(OUTPUTS):
        try:
            first = levels[rows[0][1 + index]]
            points = [(0.0, first)]
            value = first
            for row in rows[1:]:
                time = float(row[0]) + SETTLE
                new = levels[row[1 + index]]
                if new != value:
                    points += [(time, value), (time + BRIDGE_EDGE, new)]
                    value = new
        except (KeyError, IndexError, ValueError) as bad:
            raise ValueError(f"garbled sequencer event for {name}: {bad}") from None
        lines.append(f"V{name}_seq {name}_a 0 {pwl(points)}")
    return "\n".join(lines) + "\n"


def run_sequencer_events(workdir):
    """The sequencer's output events over one frame, from benches/seq_events.sv."""
    binary = workdir / "seq_events.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "benches" / "seq_events.sv"),
                    str(ROOT / "rtl" / "nyalux_seq.sv")], check=True)
    subprocess.run(["vvp", "-n", str(binary)], cwd=workdir, check=True, capture_output=True)
    return (workdir / "sequencer_events.txt").read_text()


def deck(corner, high_range, trim_code, sequencer, controls=None):
    if controls is None:
        controls = SEQUENCER.format(clock_file=CLOCK_FILE, sequencer=sequencer,
                                    vddd=corner["vddd"])
    phases = "\n".join(
        f"let n_{name} = mean(time ge {posedge(first):.9g} and time lt {posedge(last):.9g})"
        f" * length(time)\necho \"timepoints_{name} = $&n_{name}\""
        for name, first, last in PHASES)
    return f"""* conv: whole transistor conversion
{circuit(corner, high_range, trim_code, controls)}
.control
set num_threads=1
save v(dout) v(xpix.vout) v(vskp) vvdda#branch vvddd#branch vbias#branch vdrva#branch vdrvd#branch
tran {TSTEP} {FRAME_END:.9g} uic
{sample_lines()}
meas tran i_cell_vdda avg vvdda#branch from={posedge(0):.9g} to={FRAME_END:.9g}
meas tran i_cell_vddd avg vvddd#branch from={posedge(0):.9g} to={FRAME_END:.9g}
meas tran i_bias_vdda avg vbias#branch from={posedge(0):.9g} to={FRAME_END:.9g}
meas tran i_driver_vdda avg vdrva#branch from={posedge(0):.9g} to={FRAME_END:.9g}
meas tran i_driver_vddd avg vdrvd#branch from={posedge(0):.9g} to={FRAME_END:.9g}
meas tran vskp_start find v(vskp) at={posedge(0):.9g}
meas tran vskp_end find v(vskp) at={FRAME_END:.9g}
meas tran vout_residue find v(xpix.vout) at={posedge(261):.9g}
let n_frame = length(time)
echo "timepoints = $&n_frame"
{phases}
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


def convert(corner, high_range, workdir, replay=False):
    """Skim trim, then one whole conversion; the figures in print order. With
    `replay`, the sequencer's outputs come from its RTL run as PWL sources
    in place of d_cosim."""
    figures = {}
    trim_code, residual_na, untrimmed_na = skim_trim.trim(corner, workdir)
    figures["skim_code"] = trim_code
    figures["skim_residual_na"] = residual_na
    figures["skim_untrimmed_na"] = untrimmed_na

    if replay:
        controls = replayed_controls(run_sequencer_events(workdir), corner["vddd"])
        text = deck(corner, high_range, trim_code, None, controls)
    else:
        sequencer = build_sequencer(workdir)
        (workdir / CLOCK_FILE).write_text(clock_events())
        text = deck(corner, high_range, trim_code, sequencer.name)
    deck_path = workdir / "conv.sp"
    deck_path.write_text(text)
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = run_ngspice(deck_path)
    figures["frame_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before
    measured = spicelog.read_figures(log)
    figures.update(spicelog.require(
        measured, ["timepoints"] + [f"timepoints_{name}" for name, _, _ in PHASES]))

    names = [f"dout_{k}" for k in conversion.PACKET_CLOCKS + conversion.RAMP_CLOCKS]
    levels = spicelog.require(measured, names)
    packets, ramp, code = conversion.code(
        [levels[f"dout_{k}"] for k in conversion.PACKET_CLOCKS],
        [levels[f"dout_{k}"] for k in conversion.RAMP_CLOCKS], corner["vddd"])
    expected = conversion.formula_code(SIGNAL[high_range], high_range == 1)

    currents = spicelog.require(measured, ["i_cell_vdda", "i_cell_vddd", "i_bias_vdda",
                                           "i_driver_vdda", "i_driver_vddd"])
    power = conversion.power_parts(
        -currents["i_cell_vdda"] * corner["vdd"], -currents["i_cell_vddd"] * corner["vddd"],
        -currents["i_bias_vdda"] * corner["vdd"], -currents["i_driver_vdda"] * corner["vdd"],
        -currents["i_driver_vddd"] * corner["vddd"])

    figures["packets"] = packets
    figures["ramp"] = ramp
    figures["code"] = code
    figures["code_formula"] = expected
    figures["error_pct"] = conversion.error_pct(code, expected)
    figures.update(power)
    return figures


def report(figures, prefix=""):
    """`name = value` lines, integers as integers."""
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{prefix}{name} = {value}")
        elif name.startswith("timepoints"):
            print(f"{prefix}{name} = {value:.0f}")
        else:
            print(f"{prefix}{name} = {value:.4f}")


def parse_range(value):
    if value not in (0.0, 1.0):
        raise SystemExit("conv: the range is not set to 0 or 1 (SIGNOFF_HIRANGE or --hirange)")
    return int(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--hirange", type=float,
                        default=float(os.environ.get("SIGNOFF_HIRANGE", "nan")))
    args = parser.parse_args(argv)
    corner = corner_from_environment()
    report(convert(corner, parse_range(args.hirange), corner["dir"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
