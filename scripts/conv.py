# ============================================================================
# conv.py  Skim trim, then one whole transistor conversion
# ============================================================================
"""Command bench conv: trims the skimming source, converts 10 nA (high range)
or 2.5 nA (low range) through the whole pixel, and prints code, error_pct and
power_uw with each of its parts."""

import argparse
import math
import os
import pathlib
import re
import resource
import sys

import conv_standin
import conversion
import corner as corners
import frame_power
import model
import model_params
import simulate
import spicelog

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Bench conditions (architecture, Conditions)
V_RST = 0.6
V_SAT = 2.6
V_MID = 1.6
V_DETCOM = V_RST - 0.4
RAMP_STEP = 2.0 / 128
SIGNAL = {1: 10e-9, 0: 2.5e-9}

T = conversion.CLOCK_PERIOD
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# The frame starts from the bench's operating point with the sequencer in reset,
# so the shared bias has settled at time zero; its settling after power-up is the
# bias bench's.
SETTLE = 0.0


def posedge(k):
    """Absolute time of the rising clock edge of clock k of the frame."""
    return SETTLE + (k + 0.5) * T


FRAME_END = posedge(344)
EDGE = 20e-9
TSTEP = "2u"

# The frame's run is bounded by a count of accepted timepoints, so that whether it
# ends does not depend on the machine's speed or load: a whole frame at 10 nA takes
# 67,000 to 70,000 with its step marks.
FRAME_TIMEPOINTS = 200000
# Wall-clock guard of the frame's run, only against a run hung inside one step; the
# count above ends a run that is still stepping.
FRAME_HANG_S = 3 * 3600

# Phases of the frame for the timepoint count: name, first and last posedge
PHASES = (("reset", 0, 4), ("stage1", 4, 261), ("shift1", 261, 268),
          ("stage2", 268, 333), ("shift2", 333, 344))


def threshold_points():
    """VTH: VRST in reset, VMID in stage 1, then the 64-step ramp."""
    points = [(0.0, V_RST), (posedge(4), V_RST), (posedge(4) + EDGE, V_MID),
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


def sample_lines():
    lines = []
    for k in conversion.PACKET_CLOCKS + conversion.RAMP_CLOCKS:
        lines.append(f"meas tran dout_{k} find v(dout) at={posedge(k) + 0.25 * T:.9g}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Sequencer replay
# ----------------------------------------------------------------------------
# The sequencer's outputs in the order seq_events.sv writes them, their levels
# while it is held in reset, and the line each drives through its driver: a
# column driver (3.3 V) or a row driver (1.2 V). CMP drives one of each.
OUTPUTS = ("rst", "int", "cmp", "xfr", "cnt", "stg", "clr", "shift", "sck")
RESET_LEVELS = {"rst": "1s", "int": "0s", "cmp": "0s", "xfr": "0s", "cnt": "0s",
                "stg": "1s", "clr": "1s", "shift": "0s", "sck": "0s"}
SEQUENCER_EVENTS = "sequencer.txt"


def replayed_events(events_text):
    """d_source lines of the sequencer's outputs from its own RTL run
    (benches/seq_events.sv), shifted by SETTLE. Before the sequencer's reset its
    outputs are unknown; they are given their reset levels, as the bench holds it
    in reset from the start."""
    rows = [line.split() for line in events_text.splitlines() if line.strip()]
    if not rows:
        raise ValueError("no sequencer events")
    lines = ["0 " + " ".join(RESET_LEVELS[name] for name in OUTPUTS)]
    for row in rows:
        if len(row) != 1 + len(OUTPUTS):
            raise ValueError(f"garbled sequencer event: {' '.join(row)}")
        try:
            time = float(row[0]) + SETTLE
        except ValueError:
            raise ValueError(f"garbled sequencer time: {row[0]}") from None
        levels = row[1:]
        if any(level not in ("0s", "1s", "Us") for level in levels):
            raise ValueError(f"garbled sequencer level: {' '.join(row)}")
        if "Us" in levels:
            if time > SETTLE + T:
                raise ValueError(f"sequencer output unknown at {time:.6g} s, after its reset")
            continue
        if time <= float(lines[-1].split()[0]):
            raise ValueError(f"sequencer events out of order at {time:.6g} s")
        lines.append(f"{time:.12e} " + " ".join(levels))
    return "\n".join(lines) + "\n"


def run_sequencer_events(workdir):
    """The sequencer's output events over one frame, from benches/seq_events.sv."""
    binary = workdir / "seq_events.vvp"
    simulate.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "benches" / "seq_events.sv"),
                  str(ROOT / "rtl" / "nyalux_seq.sv")], workdir, simulate.TOOL_TIMEOUT)
    simulate.run(["vvp", "-n", str(binary)], workdir, simulate.TOOL_TIMEOUT)
    return (workdir / "sequencer_events.txt").read_text()


# ----------------------------------------------------------------------------
# Column and row lines
# ----------------------------------------------------------------------------
# Each line: the sequencer output that drives it, its driver, and its load, 1 pF
# of wire and the other 255 cells' gates (estimated).
LINES = (
    ("rsth",  "rst",   "coldrv", 3e-12),
    ("inth",  "int",   "coldrv", 3e-12),
    ("cmph",  "cmp",   "coldrv", 3e-12),
    ("cmp",   "cmp",   "rowbuf", 5e-12),
    ("xfr",   "xfr",   "rowbuf", 5e-12),
    ("cnt",   "cnt",   "rowbuf", 6e-12),
    ("stg",   "stg",   "rowbuf", 5e-12),
    ("clr",   "clr",   "rowbuf", 8e-12),
    ("shift", "shift", "rowbuf", 12e-12),
    ("sck",   "sck",   "rowbuf", 7e-12),
)

SEQUENCER = """* Sequencer outputs replayed from its own RTL run
aseq     [{digital}] sequencer
.model sequencer d_source input_file="{events}"
"""


def sequencer_text(workdir):
    return SEQUENCER.format(digital=" ".join(f"{name}_d" for name in OUTPUTS),
                            events=workdir / SEQUENCER_EVENTS)


def drivers_text(drivers):
    """Column and row drivers from the characterisation runs. A column driver's
    line reaches transistors, so it is an analog node with its load; a row line
    reaches only the pixel's event-driven logic in this bench, so it is a digital
    node, its transition at the time the transistor driver's line crossed half
    its swing. Each driver's energy is counted from its transistor run."""
    lines = []
    for line, output, cell, load in LINES:
        figures = drivers[line]
        if cell == "coldrv":
            lines.append(f"Xd{line:<6} vddd vdda 0 {output}_d {line} coldrv_event "
                         f"delay={figures['bridge_delay_s']:.4g} rout={figures['rout_ohm']:.4g}")
            lines.append(f"Cl{line:<6} {line} 0 {load:.3g}")
        else:
            lines.append(f"Xd{line:<6} vddd 0 {output}_d {line} rowbuf_event "
                         f"delay={figures['delay_s']:.4g}")
    return "\n".join(lines)


DRIVER_PERIOD = 2e-6
DRIVER_START = 0.2e-6
# about twenty times the 1,520 accepted timepoints the drivers' run takes at each corner
DRIVER_TIMEPOINTS = 30000

DRIVER_DECK = """* conv: column and row drivers at their lines, transistor level
.include {header}
.include {netlist}
.options method=gear reltol=1e-4

* sequencer output, its 2 ns edges
Vin      in      0 pulse(0 {vddd} {start} 2n 2n {half} {period})

{drivers}

.control
set num_threads=1
{bound}
tran 0.5n {stop} 0 5n
{measures}
.endc
.end
"""


def driver_deck(corner):
    """Every driver into its line's load, each on supplies of its own, for two
    clock periods; the second is measured."""
    vdd, vddd = corner["vdd"], corner["vddd"]
    first, second = DRIVER_START + DRIVER_PERIOD, DRIVER_START + 2 * DRIVER_PERIOD
    parts, measures = [], []
    for line, _, cell, load in LINES:
        parts.append(f"Vd_{line} vd_{line} 0 {vddd}")
        if cell == "coldrv":
            parts.append(f"Va_{line} va_{line} 0 {vdd}")
            parts.append(f"X_{line} vd_{line} va_{line} 0 in y_{line} coldrv")
        else:
            parts.append(f"X_{line} vd_{line} 0 in y_{line} rowbuf")
        parts.append(f"C_{line} y_{line} 0 {load:.3g}")
        level = vdd if cell == "coldrv" else vddd
        measures += [
            f"meas tran {line}_rise_s trig v(in) val={vddd / 2} rise=2 targ v(y_{line}) val={level / 2} rise=2",
            f"meas tran {line}_fall_s trig v(in) val={vddd / 2} fall=2 targ v(y_{line}) val={level / 2} fall=2",
            f"meas tran {line}_edge_r_s trig v(y_{line}) val={0.1 * level:.6g} rise=2 "
            f"targ v(y_{line}) val={0.9 * level:.6g} rise=2",
            f"meas tran {line}_edge_f_s trig v(y_{line}) val={0.9 * level:.6g} fall=2 "
            f"targ v(y_{line}) val={0.1 * level:.6g} fall=2",
            f"meas tran {line}_q_vddd integ i(Vd_{line}) from={first:.6g} to={second:.6g}",
        ]
        if cell == "coldrv":
            measures.append(f"meas tran {line}_q_vdda integ i(Va_{line}) from={first:.6g} to={second:.6g}")
        measures.append(f"meas tran {line}_high find v(y_{line}) at={first + DRIVER_PERIOD / 4:.6g}")
    return DRIVER_DECK.format(header=corner["header"], netlist=corner["netlist"], vddd=vddd,
                              start=DRIVER_START, half=DRIVER_PERIOD / 2 - 2e-9,
                              period=DRIVER_PERIOD, stop=DRIVER_START + 2.2 * DRIVER_PERIOD,
                              drivers="\n".join(parts), measures="\n".join(measures),
                              bound=simulate.tran_bound(DRIVER_TIMEPOINTS))


def driver_figures(measured, corner):
    """Per line: the bridge's delay, its drive resistance and the driver's energy
    a cycle (J). The bridge is a 1 ns step behind a resistance that gives the
    line the driver's own 10-90 % edge (2.2 R C), delayed so that the line's
    50 % point falls where the driver's did (0.69 R C after the step)."""
    figures = {}
    for line, _, cell, load in LINES:
        names = [f"{line}_{part}" for part in ("rise_s", "fall_s", "edge_r_s", "edge_f_s", "q_vddd", "high")]
        if cell == "coldrv":
            names.append(f"{line}_q_vdda")
        values = spicelog.require(measured, names)
        level = corner["vdd"] if cell == "coldrv" else corner["vddd"]
        if values[f"{line}_high"] < 0.9 * level:
            raise spicelog.LogError(f"{line} driver reaches only {values[f'{line}_high']:.3f} V")
        delay = max(values[f"{line}_rise_s"], values[f"{line}_fall_s"])
        edge = max(values[f"{line}_edge_r_s"], values[f"{line}_edge_f_s"])
        if not (0 < delay < 1e-6 and 0 < edge < 1e-6):
            raise spicelog.LogError(f"{line} driver: delay {delay:.3g} s, edge {edge:.3g} s")
        rout = edge / (2.197 * load)
        energy = -values[f"{line}_q_vddd"] * corner["vddd"]
        if cell == "coldrv":
            energy += -values[f"{line}_q_vdda"] * corner["vdd"]
        if energy <= 0:
            raise spicelog.LogError(f"{line} driver drew no energy")
        figures[line] = {"delay_s": delay, "edge_s": edge, "rout_ohm": rout,
                         "bridge_delay_s": max(delay - 0.693 * rout * load - 0.5e-9, 0.1e-9),
                         "energy_j": energy}
    return figures


def characterise_drivers(corner, workdir):
    deck_path = workdir / "drivers.sp"
    deck_path.write_text(driver_deck(corner))
    return driver_figures(spicelog.read_figures(simulate.ngspice(deck_path)), corner)


# ----------------------------------------------------------------------------
# DAC sequencing
# ----------------------------------------------------------------------------
# Each output of the DAC's sequencing: whether it follows PK or its complement,
# and its switch gates (estimated, minimum hv gates of the switches it drives).
DACSEQ_OUTPUTS = (
    ("tps",   True,  3e-15),
    ("tpv",   False, 6e-15),
    ("bpu",   True,  5e-15),
    ("bpd",   False, 3e-15),
    ("boost", True,  20e-15),
)
DACSEQ_PERIOD = T
DACSEQ_START = 1e-6
# The event model's gate edges are slower than the transistor sequencing's 0.2 to
# 0.6 ns: with 1 ns edges the frame stopped at the first BPU edge, the BP mirror's
# enable turning on within one Newton solve. A switch's gate edge sets no figure
# of the frame; the packet bench keeps the transistor edges.
DACSEQ_EDGE = 5e-9
# about twenty times the accepted timepoints the run takes
DACSEQ_TIMEPOINTS = 30000

DACSEQ_DECK = """* conv: the DAC's sequencing and its shifter, transistor level
.include {header}
.include {netlist}
.include {ibias}
.options method=gear reltol=1e-4

* supplies, the sequencing and its shifter on their own
Vvdda    vdda    0 {vdd}
Vseq     vdda_q  0 {vdd}
Vvddd    vddd_q  0 {vddd}
Xbias    vdda vdda 0 ibias vbp vcp vcn vbn vskp vskc bias

* packet request, one in two clocks, for XFR's half clock
Vpk      pk      0 pulse(0 {vddd} {start} 2n 2n {high} {cycle})
Xls      vddd_q  vdda_q 0 pk pkh ls_up
Xseq     vdda_q  0 vbn vbp pkh 0 0 0 0 0 0 tps tpv bpu bpd boost
+        intb hirb pkt0b pkt1b pkt2b pkt3b dac_sequencer

* switch gates, estimated
{loads}

* a static pin's shifter held high and one held low, on supplies of their own
Vsha     vdda_h  0 {vdd}
Vshd     vddd_h  0 {vddd}
Xshigh   vddd_h  vdda_h 0 vddd_h static_high ls_up
Vsla     vdda_l  0 {vdd}
Vsld     vddd_l  0 {vddd}
Xslow    vddd_l  vdda_l 0 0 static_low ls_up

.control
set num_threads=1
{bound}
tran 0.5n {stop} 0 2n
{measures}
.endc
.end
"""


def dacseq_deck(corner):
    """The transistor sequencing from PK over a clock with a packet and one without."""
    vdd, vddd = corner["vdd"], corner["vddd"]
    first, second, third = (DACSEQ_START + index * DACSEQ_PERIOD for index in (0, 1, 2))
    loads, measures = [], []
    for name, in_phase, load in DACSEQ_OUTPUTS:
        loads.append(f"C{name:<7} {name} 0 {load:.3g}")
        follow, oppose = ("rise", "fall") if in_phase else ("fall", "rise")
        measures += [
            f"meas tran {name}_rise_s trig v(pk) val={vddd / 2} {follow}=1 "
            f"targ v({name}) val={vdd / 2} rise=1",
            f"meas tran {name}_fall_s trig v(pk) val={vddd / 2} {oppose}=1 "
            f"targ v({name}) val={vdd / 2} fall=1",
            f"meas tran {name}_edge_s trig v({name}) val={0.1 * vdd:.6g} rise=1 "
            f"targ v({name}) val={0.9 * vdd:.6g} rise=1",
        ]
    measures += [
        f"meas tran q_packet_vdda integ i(Vseq) from={first - 0.1e-6:.6g} to={second - 0.1e-6:.6g}",
        f"meas tran q_packet_vddd integ i(Vvddd) from={first - 0.1e-6:.6g} to={second - 0.1e-6:.6g}",
        f"meas tran q_idle_vdda integ i(Vseq) from={second - 0.1e-6:.6g} to={third - 0.1e-6:.6g}",
        f"meas tran q_idle_vddd integ i(Vvddd) from={second - 0.1e-6:.6g} to={third - 0.1e-6:.6g}",
    ]
    for name in ("sha", "shd", "sla", "sld"):
        measures.append(f"meas tran q_{name} integ i(V{name}) from={second:.6g} to={third:.6g}")
    return DACSEQ_DECK.format(
        header=corner["header"], netlist=corner["netlist"], ibias=ROOT / "benches" / "ibias.inc",
        vdd=vdd, vddd=vddd, start=DACSEQ_START, high=DACSEQ_PERIOD / 2 - 2e-9,
        cycle=2 * DACSEQ_PERIOD, stop=third, loads="\n".join(loads),
        measures="\n".join(measures), bound=simulate.tran_bound(DACSEQ_TIMEPOINTS))


def dacseq_figures(measured, corner):
    """The event model's delays and drive, and the sequencing's energy: a packet's
    (J, above a quiet clock) and its quiet power (W)."""
    figures = {}
    for name, _, load in DACSEQ_OUTPUTS:
        values = spicelog.require(measured, [f"{name}_rise_s", f"{name}_fall_s", f"{name}_edge_s"])
        for key, value in values.items():
            if not 0 < value < DACSEQ_PERIOD / 4:
                raise spicelog.LogError(f"DAC sequencing: {key} = {value:.4g} s")
        figures[f"{name}_rise"] = values[f"{name}_rise_s"]
        figures[f"{name}_fall"] = values[f"{name}_fall_s"]
        figures[f"{name}_rout"] = values[f"{name}_edge_s"] / (2.197 * load)
    charges = spicelog.require(measured, ["q_packet_vdda", "q_packet_vddd", "q_idle_vdda", "q_idle_vddd"])
    packet = -(charges["q_packet_vdda"] * corner["vdd"] + charges["q_packet_vddd"] * corner["vddd"])
    idle = -(charges["q_idle_vdda"] * corner["vdd"] + charges["q_idle_vddd"] * corner["vddd"])
    if not 0 <= idle < packet:
        raise spicelog.LogError(f"DAC sequencing drew {packet:.4g} J in a packet clock and "
                                f"{idle:.4g} J in a quiet one")
    figures["packet_energy_j"] = packet - idle
    figures["idle_w"] = idle / DACSEQ_PERIOD
    leaks = spicelog.require(measured, ["q_sha", "q_shd", "q_sla", "q_sld"])
    for state, analog, logic in (("high", "q_sha", "q_shd"), ("low", "q_sla", "q_sld")):
        power = -(leaks[analog] * corner["vdd"] + leaks[logic] * corner["vddd"]) / DACSEQ_PERIOD
        if not power > 0:
            raise spicelog.LogError(f"a static shifter held {state} drew {power:.4g} W")
        figures[f"static_{state}_w"] = power
    return figures


def characterise_dacseq(corner, workdir):
    deck_path = workdir / "sequencer.sp"
    deck_path.write_text(dacseq_deck(corner))
    return dacseq_figures(spicelog.read_figures(simulate.ngspice(deck_path)), corner)


def dacseq_rout(figures):
    """One drive resistance for every gate the event models drive: the largest of
    the sequencing's minimum inverters."""
    return max(figures[f"{name}_rout"] for name, _, _ in DACSEQ_OUTPUTS)


def dacseq_text(figures, levels, int_delay):
    """The DAC's sequencing as event-driven logic with the transistor run's delays
    and drive; INT's complement follows the column line's delay (`int_delay`), and
    the static pins' complements their levels."""
    timing = " ".join(f"{name}_{edge}={figures[f'{name}_{edge}']:.4g}"
                      for name, _, _ in DACSEQ_OUTPUTS for edge in ("rise", "fall"))
    statics = " ".join("one" if levels[name] else "zero"
                       for name in ("hir", "pkt0", "pkt1", "pkt2", "pkt3"))
    return (f"Xseq     vdda 0 pk_d int_d {statics}\n"
            f"+        tps tpv bpu bpd boost intb hirb pkt0b pkt1b pkt2b pkt3b dac_sequencer_event\n"
            f"+        {timing}\n+        int_delay={int_delay:.4g} edge={DACSEQ_EDGE:.3g} "
            f"rout={dacseq_rout(figures):.4g}")


# ----------------------------------------------------------------------------
# The start
# ----------------------------------------------------------------------------
# From zero, gmin and source stepping diverge on the kit's models (the diverged
# Newton attempts of "The timestep stall", design notes). On a scratch copy of the
# models with impact ionisation off the same circuit's operating point converges;
# its node voltages go to the kit's models as .nodeset, a start for Newton only,
# so the frame begins at the operating point that the kit's own models solve.
START_DECK = """* conv: the frame's operating point on the scratch models
{circuit}
.control
set num_threads=1
op
print all > start_nodes.txt
.endc
.end
"""


def start_nodes(text):
    """.nodeset lines from ngspice's `print all` of an operating point: the node
    voltages, without branch currents and the models' internal nodes."""
    values = []
    for line in text.splitlines():
        if not line.strip():
            continue
        name, separator, value = line.partition("=")
        name = name.strip()
        if not separator or not name:
            raise ValueError(f"garbled operating-point line: {line!r}")
        if "#" in name:
            continue
        number = float(value)
        if not math.isfinite(number) or abs(number) > 10:
            raise ValueError(f"operating point {name} = {number} is implausible")
        values.append(f"v({name})={number:.9g}")
    if not values:
        raise ValueError("the operating point has no node voltages")
    return ".nodeset " + "\n+ ".join(values) + "\n"


def solve_start(corner, high_range, workdir, skim_code, packet_code, drivers, dacseq, signal):
    (workdir / "start").mkdir(exist_ok=True)
    header = corner.get("scratch_header")
    if header is None:
        header = workdir / "start" / "header.spice"
        scratch = conv_standin.scratch_models(KIT, workdir / "start")
        header.write_text(conv_standin.scratch_header(pathlib.Path(corner["header"]).read_text(),
                                                      KIT / "models", scratch))
    text = circuit(dict(corner, header=str(header)), high_range, skim_code, packet_code, drivers,
                   dacseq, signal)
    deck_path = workdir / "start" / "start.sp"
    deck_path.write_text(START_DECK.format(circuit=text))
    log = simulate.ngspice(deck_path)
    if TRANSIENT_OP.search(log):
        raise simulate.SimulationError(f"the scratch operating point fell back to a transient; see {deck_path}")
    return start_nodes((workdir / "start" / "start_nodes.txt").read_text())


# A failed operating point silently becomes a short transient, whose state is not
# the circuit's: that start fails the run
TRANSIENT_OP = re.compile(r"transient op\b", re.I)


# ----------------------------------------------------------------------------
# The frame
# ----------------------------------------------------------------------------
# The static pins, in the order of pixel_analog's ports
STATIC_PINS = ("hir", "skt4", "skt3", "skt2", "skt1", "skt0", "pkt3", "pkt2", "pkt1", "pkt0")


def static_levels(high_range, skim_code, packet_code):
    """Each static pin's level: the range, the skimming and the packet trim codes."""
    if high_range not in (0, 1) or not 0 <= skim_code < 32 or not 0 <= packet_code < 16:
        raise ValueError(f"static pins: range {high_range}, skim {skim_code}, packet {packet_code}")
    levels = {"hir": high_range}
    levels.update({f"skt{bit}": skim_code >> bit & 1 for bit in range(5)})
    levels.update({f"pkt{bit}": packet_code >> bit & 1 for bit in range(4)})
    return levels


def static_pins(vdd, levels, dacseq):
    """The static pins' shifters as their held outputs: event constants bridged to
    the analog supply through the minimum inverter's drive (the DAC sequencing's).
    Their leakage is counted from the transistor run (static_shifters_w)."""
    sources = " ".join("one" if levels[name] else "zero" for name in STATIC_PINS)
    outputs = " ".join(f"{name}h_s" for name in STATIC_PINS)
    rout = dacseq_rout(dacseq)
    lines = ["aone     one     level_one", ".model level_one d_pullup",
             "azero    zero    level_zero", ".model level_zero d_pulldown",
             f"astatic  [{sources}] [{outputs}] static_out",
             f".model static_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n"]
    lines += [f"R{name:<7} {name}h_s {name}h {rout:.4g}" for name in STATIC_PINS]
    return "\n".join(lines)


def static_shifters_w(levels, dacseq):
    """Leakage power of the static pins' shifters (W) at their levels."""
    ones = sum(levels[name] for name in STATIC_PINS)
    return ones * dacseq["static_high_w"] + (len(STATIC_PINS) - ones) * dacseq["static_low_w"]


def circuit(corner, high_range, skim_code, packet_code, drivers, dacseq, signal):
    """The bench around the pixel: its analog path at transistor level, the logic
    that answers the comparator and the DAC's sequencing as event-driven models,
    the drivers as bridges."""
    vdd = corner["vdd"]
    vddd = corner["vddd"]
    event_cells = "\n".join(f".include {ROOT}/cells/event/{name}.spice"
                            for name in ("rowbuf", "coldrv", "pkgate", "declatch", "counter", "dacseq"))
    return f""".include {corner['header']}
.include {corner['netlist']}
.include {ROOT}/cells/pixel.spice
{event_cells}
.include {ROOT}/benches/ibias.inc

* Gear, because the trapezoidal rule rings on the stiff quiet nodes: VDS of
* the on devices of idle gates changes sign at every step under trap.
.options method=gear

* Supplies, each its own source for the power count
Vvdda    vdda    0 {vdd}
Vvddd    vddd    0 {vddd}
Vvddsk   vddsk   0 {vdd}
Vbias    vdda_b  0 {vdd}

{sequencer_text(corner['dir'])}
* Step marks after the edges that reach transistors
{step_marks((corner['dir'] / SEQUENCER_EVENTS).read_text())}
* Column drivers (3.3 V) and row drivers (1.2 V)
{drivers_text(drivers)}

* References through 1 kOhm and 2 pF of line
Vrst     vrst_s  0 {V_RST}
Rrst     vrst_s  vrst 1k
Crst     vrst    0 2p
Vsat     vsat_s  0 {V_SAT}
Rsat     vsat_s  vsat 1k
Csat     vsat    0 2p
Vth      vth_s   0 {pwl(threshold_points())}
Rth      vth_s   vth 1k
Cth      vth     0 2p
Vdetcom  detcom_s 0 {V_DETCOM}
Rdetcom  detcom_s detcom 1k
Cdetcom  detcom  0 2p

* Detector: bolometer and signal
Rbolo    det     detcom 10Meg
Cbolo    det     detcom 50f
Isig     det     detcom {signal:.6g}

* Shared bias from IBIAS
Xbias    vdda_b vddsk 0 ibias vbp vcp vcn vbn vskp vskc bias

* Static pins at 3.3 V: their shifters' held outputs as event logic
{static_pins(vdd, static_levels(high_range, skim_code, packet_code), dacseq)}

* Pixel: the analog path at transistor level
Xcore    vdda vddsk vddd 0 det vrst vsat vth vbp vcp vcn vbn vskp vskc rsth inth cmph
+        hirh skt4h skt3h skt2h skt1h skt0h pkt3h pkt2h pkt1h pkt0h dec
+        tps tpv bpu bpd boost intb hirb pkt3b pkt2b pkt1b pkt0b pixel_analog

* Pixel: the logic that answers the comparator and the DAC's sequencing,
* event-driven, with bridges at the decision DEC, the DAC's switch gates and the
* serial output DOUT; PK is bridged out only to be recorded
adec     [dec]    [dec_d]  decision_in
.model decision_in adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=1n fall_delay=1n
Xpkg     vddd 0 dec_d xfr stg pk_d pkgate_event
{dacseq_text(dacseq, static_levels(high_range, skim_code, packet_code), drivers['inth']['delay_s'])}
apk      [pk_d]   [pk]     request_out
.model request_out dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=1n t_fall=1n
Cpk      pk      0 1f
Xlat     vddd 0 dec_d cmp clr ql declatch_event
Xcnt     vddd 0 cnt ql clr stg shift sck dout_d counter_event
adout    [dout_d] [dout]   serial_out
.model serial_out dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=1n t_fall=1n
Cdout    dout    0 5f
"""


def deck(corner, high_range, skim_code, packet_code, drivers, dacseq, signal, nodeset=""):
    phases = "\n".join(
        f"let n_{name} = mean(time ge {posedge(first):.9g} and time lt {posedge(last):.9g})"
        f" * length(time)\necho \"timepoints_{name} = $&n_{name}\""
        for name, first, last in PHASES)
    return f"""* conv: whole transistor conversion
{circuit(corner, high_range, skim_code, packet_code, drivers, dacseq, signal)}
* Start of the operating point (solve_start)
{nodeset}
.control
set num_threads=1
save v(dout) v(xcore.vout) v(vskp) v(pk) v(dec) vvdda#branch vvddd#branch vbias#branch
{simulate.tran_bound(FRAME_TIMEPOINTS)}
tran {TSTEP} {FRAME_END:.9g}
rusage trantime traniter tranpoints tranaccepted tranrejected
let frame_reached = time[length(time) - 1]
echo "frame_reached = $&frame_reached"
let n_frame = length(time)
echo "timepoints = $&n_frame"
{phases}
wrdata supplies.txt vvdda#branch vvddd#branch vbias#branch
wrdata pk.txt v(pk)
wrdata dec.txt v(dec)
{sample_lines()}
meas tran vskp_start find v(vskp) at={posedge(0):.9g}
meas tran vskp_end find v(vskp) at={FRAME_END:.9g}
meas tran vout_residue find v(xcore.vout) at={posedge(261):.9g}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Step marks
# ----------------------------------------------------------------------------
ANALOG_OUTPUTS = ("rst", "int", "cmp", "xfr")


def step_marks(events_text):
    """Step marks (simulate.step_marks) after every change of a sequencer output
    whose line reaches transistors; the row lines reach only event models."""
    rows = [line.split() for line in events_text.splitlines() if line.strip()]
    columns = [1 + OUTPUTS.index(name) for name in ANALOG_OUTPUTS]
    edges = [float(after[0]) for before, after in zip(rows, rows[1:])
             if any(before[column] != after[column] for column in columns)]
    if not edges:
        raise ValueError("no analog-facing sequencer edge to mark")
    return simulate.step_marks(edges)


def standin_corner(corner, scratch):
    """The corner with its header's model libraries taken from the stand-in's
    scratch copy (scripts/conv_standin.py); its figures then sign nothing."""
    header = corner["dir"] / "standin_header.spice"
    header.write_text(conv_standin.scratch_header(pathlib.Path(corner["header"]).read_text(),
                                                  KIT / "models", scratch))
    return dict(corner, header=str(header), scratch_header=header)


def run_frame(corner, high_range, workdir, skim_code, packet_code, drivers, dacseq, signal):
    """The frame's log, its CPU time, and the error that stopped it (or None)."""
    nodeset = solve_start(corner, high_range, workdir, skim_code, packet_code, drivers, dacseq,
                          signal)
    deck_path = workdir / "conv.sp"
    deck_path.write_text(deck(corner, high_range, skim_code, packet_code, drivers, dacseq, signal,
                              nodeset))
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        log, failure = simulate.ngspice(deck_path, FRAME_HANG_S), None
    except simulate.SimulationError as error:
        log, failure = error.output, error
    if TRANSIENT_OP.search(log):
        raise simulate.SimulationError(f"the frame's operating point fell back to a transient; see {deck_path}")
    return log, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before, failure


def frame_short(reached, timepoints):
    """Why a frame that ngspice ended without an error did not reach its end, or
    None for a whole frame."""
    if not (math.isfinite(reached) and math.isfinite(timepoints)):
        raise spicelog.LogError(f"frame end {reached} or timepoints {timepoints} is not a number")
    if reached >= FRAME_END - EDGE:
        return None
    if timepoints >= FRAME_TIMEPOINTS:
        return f"the frame reached its limit of {FRAME_TIMEPOINTS} timepoints at {reached * 1e6:.1f} us"
    return f"the frame ended at {reached * 1e6:.1f} us, before its end at {FRAME_END * 1e6:.1f} us"


def line_cycles(events_text):
    """Rising edges of each sequencer output over the frame (posedge 0 to the end)."""
    rows = [line.split() for line in events_text.splitlines() if line.strip()]
    cycles = dict.fromkeys(OUTPUTS, 0)
    for before, after in zip(rows, rows[1:]):
        if not posedge(0) <= float(after[0]) < FRAME_END:
            continue
        for index, name in enumerate(OUTPUTS):
            if before[1 + index] == "0s" and after[1 + index] == "1s":
                cycles[name] += 1
    return cycles


def power(corner, workdir, drivers, dacseq, logic, levels, events_text):
    """Power parts (uW) of the frame, and whether clocks the frame did not reach
    were estimated (frame_power.frame_supply_power)."""
    times, (vdda, vddd, bias) = model_params.read_columns(workdir / "supplies.txt", 3)
    times_pk, (request,) = model_params.read_columns(workdir / "pk.txt", 1)
    rises = conversion.rise_times(times_pk, request, corner["vddd"] / 2)
    packet_clocks = {int((time - posedge(0)) // T) for time in rises}
    supplies = {}
    estimated = False
    for name, current, volts in (("vdda", vdda, corner["vdd"]), ("vddd", vddd, corner["vddd"]),
                                 ("bias", bias, corner["vdd"])):
        per_clock = frame_power.clock_energies(times, current, volts, posedge(0), T)
        supplies[name], partial = frame_power.frame_supply_power(per_clock, packet_clocks, T)
        estimated |= partial
    times_dec, (decision,) = model_params.read_columns(workdir / "dec.txt", 1)
    ones = len(conversion.rise_times(times_dec, decision, corner["vddd"] / 2))
    if estimated:
        # decisions of 1 scaled to the whole frame from the part that ran
        ones = round(ones * frame_power.CLOCKS * T / max(times_dec[-1] - posedge(0), T))
    logic_w = frame_power.logic_power(logic, min(ones, len(frame_power.COMPARE_CLOCKS)), T)
    packets = len(rises)
    if estimated:
        packets = round(packets * frame_power.CLOCKS * T / max(times_pk[-1] - posedge(0), T))
    dacseq_w = dacseq["idle_w"] + dacseq["packet_energy_j"] * packets / (frame_power.CLOCKS * T)
    cycles = line_cycles(events_text)
    driver_w = sum(drivers[line]["energy_j"] * cycles[output] for line, output, _, _ in LINES)
    driver_w /= frame_power.CLOCKS * T
    parts = conversion.power_parts(supplies["vdda"], supplies["vddd"], logic_w, dacseq_w,
                                   static_shifters_w(levels, dacseq), supplies["bias"], driver_w)
    return parts, estimated


class FrameStopped(Exception):
    """A frame that did not reach its end: what it reached, and its power parts
    with the clocks it did not reach estimated."""

    def __init__(self, failure, figures, parts):
        super().__init__(str(failure))
        self.figures = figures
        self.parts = parts


def convert(corner, high_range, workdir, signal=None):
    """Skim trim, then one whole conversion; the figures in print order. A frame
    that stops still prints what it reached and its power parts, estimated over
    the clocks it did not reach (a stand-in that signs nothing), then fails."""
    figures = {}
    signal = SIGNAL[high_range] if signal is None else signal

    # Block runs for the model at this corner, with the skimming trim at zero
    # signal, then the packet trim that aligns the joins (the datasheet's procedure)
    (workdir / "parameters").mkdir(exist_ok=True)
    params = model_params.measure(corner, workdir / "parameters", high_range)
    skim_code = int(params["skim_code"])
    packet_code = model.packet_trim_code(params, workdir / "model")
    figures["skim_code"] = skim_code
    figures["skim_residual_na"] = params["i_residual"] * 1e9
    figures["packet_code"] = packet_code

    drivers = characterise_drivers(corner, workdir)
    dacseq = characterise_dacseq(corner, workdir)
    logic = frame_power.characterise_logic(corner, workdir, T)
    events_text = replayed_events(run_sequencer_events(workdir))
    (workdir / SEQUENCER_EVENTS).write_text(events_text)
    log, cpu, failure = run_frame(corner, high_range, workdir, skim_code, packet_code, drivers,
                                  dacseq, signal)
    figures["frame_cpu_s"] = cpu
    measured = spicelog.read_figures(log)
    reached = spicelog.require(measured, ["frame_reached"])["frame_reached"]
    figures["frame_reached_us"] = reached * 1e6
    figures["frame_reached_clock"] = (reached - posedge(0)) / T
    figures.update(spicelog.require(
        measured, ["timepoints"] + [f"timepoints_{name}" for name, _, _ in PHASES]))
    if failure is None:
        failure = frame_short(reached, figures["timepoints"])
    levels = static_levels(high_range, skim_code, packet_code)
    parts, estimated = power(corner, workdir, drivers, dacseq, logic, levels, events_text)
    if failure is not None:
        raise FrameStopped(failure, figures, parts)
    if estimated:
        raise spicelog.LogError("the frame ran to its end, yet clocks were estimated")

    names = [f"dout_{k}" for k in conversion.PACKET_CLOCKS + conversion.RAMP_CLOCKS]
    levels = spicelog.require(measured, names)
    packets, ramp, code = conversion.code(
        [levels[f"dout_{k}"] for k in conversion.PACKET_CLOCKS],
        [levels[f"dout_{k}"] for k in conversion.RAMP_CLOCKS], corner["vddd"])
    expected = conversion.formula_code(signal, high_range == 1)

    times, (request,) = model_params.read_columns(workdir / "pk.txt", 1)
    figures["packets"] = packets
    stage_one = [time for time in conversion.rise_times(times, request, corner["vddd"] / 2)
                 if time < posedge(261)]
    figures["packets_taken"] = len(stage_one)
    figures["ramp"] = ramp
    figures["code"] = code
    figures["code_formula"] = expected
    figures["error_pct"] = conversion.error_pct(code, expected)
    figures["model_code"] = model.model_code(params, signal, skim_code, packet_code,
                                             workdir / "model")
    figures["match_lsb"] = abs(code - figures["model_code"])
    figures.update(parts)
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--hirange", type=float,
                        default=float(os.environ.get("SIGNOFF_HIRANGE", "nan")))
    parser.add_argument("--signal-na", type=float,
                        help="input other than the rows' 10 nA (high) or 2.5 nA (low), for project figures")
    args = parser.parse_args(argv)
    corner = corners.from_environment("conv")
    scratch = os.environ.get(conv_standin.MODELS_VARIABLE)
    prefix = "standin_" if scratch else ""
    if scratch:
        corner = standin_corner(corner, scratch)
    try:
        signal = None if args.signal_na is None else args.signal_na * 1e-9
        report(convert(corner, corners.parse_range(args.hirange, "conv"), corner["dir"], signal),
               prefix)
    except FrameStopped as stop:
        # The power of a stopped frame is printed as a stand-in: it signs nothing.
        report(stop.figures, prefix)
        report(stop.parts, "standin_")
        print(f"conv: the frame stopped: {stop}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
