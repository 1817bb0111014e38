#!/usr/bin/env python3
# ============================================================================
# model_params.py  Model parameters from short transistor runs
# ============================================================================
"""Command bench params, and `measure` for the model bench: the real-number
model's parameters at one corner and range, from short runs of the pixel's
analog path (CTIA, array and comparator as the netlist gives them)."""

import math
import os
import pathlib
import re
import resource
import sys

import corner as corners
import simulate
import skim_trim

ROOT = pathlib.Path(__file__).resolve().parents[1]

NAMES = ("hirange", "temp", "t_clk", "skim_code", "i_residual", "i_skim_step", "c_int", "k_s",
         "dv_packet_mid", "dv_packet_low", "dv_packet_high", "dv_last",
         "dv_trim_bit0", "dv_trim_bit1", "dv_trim_bit2", "dv_trim_bit3",
         "v_th_mid", "v_th_ramp1", "v_th_ramp64",
         "q_noise_bolo", "q_noise_skim", "v_noise_ctia", "q_noise_dac")
WHOLE_NAMES = ("hirange", "skim_code")

# Bench conditions (architecture, Conditions)
V_RST = 0.6
V_MID = 1.6
V_SAT = 2.6
V_DETCOM = V_RST - 0.4
RAMP_STEP = 2.0 / 128
R_DET = 10e6
T_CLK = 1 / 82.6e3
T_INT = 256 * T_CLK
PACKET_TRIM = 8
SIGNALS = {1: {"low": 1e-9, "mid": 10e-9, "high": 19e-9},
           0: {"low": 0.25e-9, "mid": 2.5e-9, "high": 4.75e-9}}
C_NOMINAL = {1: 1e-12, 0: 0.25e-12}
BOLTZMANN = 1.380649e-23

# Each transient is bounded by a count of accepted timepoints, about twenty times
# what it takes (a packet run 700 to 900, the threshold search about 2,900, at the
# three corners); the wall-clock guard is simulate's, against a hung run only
PACKET_TIMEPOINTS = 20000
THRESHOLD_TIMEPOINTS = 60000

# Lines that void a run beside those simulate.ngspice refuses: a failed
# operating point, or one that ngspice took from a transient instead
FAILED = re.compile(r"dc solution failed|could not be simulated|transient op\b|"
                    r"no convergence|source stepping failed", re.I)


class ParameterError(Exception):
    """A run, a figure or a parameter file that cannot be trusted."""


# ============================================================================
# Decks
# ============================================================================
SLICE = """.include {header}
.include {netlist}

* supplies
vdda      vdda     0        {vdd}
vddsk     vddsk    0        {vdd}
vddd      vddd     0        {vddd}

* references through 1 kOhm and 2 pF of line
vrst0     vrst0    0        {vrst}
rrst      vrst0    vrst     1k
crst      vrst     0        2p
vsat0     vsat0    0        {vsat}
rsat      vsat0    vsat     1k
csat      vsat     0        2p
rth       vth0     vth      1k
cth       vth      0        2p
vdetcom0  detcom0  0        {detcom}
rdetcom   detcom0  detcom   1k
cdetcom   detcom   0        2p

* column bias from the bench reference
.include {ibias}
xbias     vdda vddsk 0 ibias vbp vcp vcn vbn vskp vskc  bias
{detector}
* integrator, array, DAC and comparator as in the pixel
xctia     vdda 0 s det vout vrst cx vbp vcp vcn vbn rsth inth hirh boosth  ctia
xcaps     s vout cx tp bp bh bl ti h0 h1 h2 h3 l0 l1 l2 l3 lm0 lm1 vrst 0  caps
xdac      vdda 0 s tp bp bh bl ti h0 h1 h2 h3 l0 l1 l2 l3 lm0 lm1
+         vrst vsat vbp vbn pkh inth hirh pkt0h pkt1h pkt2h pkt3h boosth  dac
xcmp      vdda 0 vout vth vrst cmph rsth q qb  cmp
{decision}
* static pins, 3.3 V through 1 kOhm
vhir_in   hir_in   0        {hir}
rhir_in   hir_in   hirh     1k
{packet_pins}

* controls through 1 kOhm
rrst_in   rst_in   rsth     1k
rint_in   int_in   inth     1k
rcmp_in   cmp_in   cmph     1k
{request}"""

DETECTOR_LINES = """
* detector
rdet      det      detcom   10meg
cdet      det      detcom   50f

* skimming source at the trimmed code
{skim_pins}
xskim     vddsk 0 det vskp vskc skt4h skt3h skt2h skt1h skt0h  skim
"""

DECISION_LINES = """xldn      vddd vdda 0 q dec  ls_dn
"""

# the packet request from 1.2 V logic, shifted up as in the pixel
REQUEST_LINES = """rpk_in    pk_in    pk       1k
xlpk      vddd vdda 0 pk pkh  ls_up
cwpk      pkh      0        1f
"""

PACKET_DECK = """packet sizes, detector loss and integration capacitance
* ============================================================
* params_packet.sp  Packets, ramp slopes and C_INT
* ============================================================
{slice}
.param isig   = 0
.param ical   = 0
.param vstart = {vmid}
.param tint   = 1
.param tpk    = 1
.param tpkoff = 2
.param tcal   = 1

* signal drawn from DET, known current drawn from S
isig      det      detcom   {{isig}}
ical      s        0        pwl(0 0 {{tcal}} 0 {{tcal + 10n}} {{ical}})

* stage 1: reset released, comparator idle, one packet
vth0      vth0     0        {vmid}
vrst_in   rst_in   0        0
vcmp_in   cmp_in   0        0
vint_in   int_in   0        pwl(0 {{vdd}} {{tint}} {{vdd}} {{tint + 10n}} 0)
vpk_in    pk_in    0        pwl(0 0 {{tpk}} 0 {{tpk + 2n}} {{vddd}}
+                            {{tpkoff}} {{vddd}} {{tpkoff + 2n}} 0)

* Breakpoints every 20 ns for 240 ns after each PK edge, through the DAC's
* ordering delays. Unpaced, the solver stepped over the delays' restore edges and
* failed Newton at some 11 iterations a point against 4.5, and one failure,
* retried from its diverged iterate, stopped a run on the timestep stall 110 ns
* after PK fell (typical, low range, node vrst).
vpace     pace     0        pwl(0 0 {pace})

* Each run starts from an operating point solved with VOUT and the CDS inputs at
* their stage-1 levels and S on VRST; S then settles to its own offset.
.ic v(vout)={{vstart}} v(s)={vrst} v(xcmp.inp)={{vstart}} v(xcmp.inn)={vmid}

* Gear: the trapezoidal rule rings on the DAC's quiet nodes, each step's sign
* alternating. At the default reltol the packets came out 0.25 % larger than at
* 1e-4, which agrees with 3e-5 within 0.012 % in both ranges.
.options method=gear reltol={reltol}

.control
set num_threads=1
{runs}
.endc
.end
"""

PACKET_RUN = """alterparam isig = {isig:.6g}
alterparam ical = {ical:.6g}
alterparam vstart = {vstart:.6g}
alterparam tint = {tint:.9g}
alterparam tpk = {tpk:.9g}
alterparam tpkoff = {tpkoff:.9g}
alterparam tcal = {tcal:.9g}
reset
{bound}
tran 0.1u {tstop:.9g} 0 1u
wrdata {data} v(vout) v(s)
"""

THRESHOLD_DECK = """comparator thresholds through the CDS capacitors
* ============================================================
* params_threshold.sp  Comparator thresholds, CTIA on VOUT
* ============================================================
{slice}
* reset, then INT low (DET parked on VRST, no detector); VOUT moved between
* searches by a current drawn from S
vrst_in   rst_in   0        pwl(0 {vdd} {release:.9g} {vdd} {release_end:.9g} 0)
vint_in   int_in   0        0
vpk_in    pk_in    0        0
vcmp_in   cmp_in   0        pwl({compares})
imove     s        0        pwl({moves})

* Bench search, as a tester's successive approximation: after each scored
* compare the threshold line steps up on a 1 and down on a 0 by a halving step,
* charging a 1 uF node by step x 1 us. The ramp's top searches about VMID's
* threshold, its first step about VMID's offset.
vbase     base     0        pwl({base})
vtop      top      0        pwl({gate_top})
vfirst    first    0        pwl({gate_first})
bth       vth0     0        v = v(base) + v(mid) + v(top)*v(ramp64) + v(first)*v(ramp1)
vstepmid  stepmid  0        pwl({step_mid})
vsteptop  steptop  0        pwl({step_top})
vstep1    step1    0        pwl({step_first})
bmid      0        mid      i = v(stepmid) * (v(dec) > {decision:.4g} ? 1 : -1)
btop      0        ramp64   i = v(steptop) * (v(dec) > {decision:.4g} ? 1 : -1)
bfirst    0        ramp1    i = v(step1) * (v(dec) > {decision:.4g} ? 1 : -1)
cmid      mid      0        1u
ctop      ramp64   0        1u
cfirst    ramp1    0        1u
rmid      mid      0        1e12
rtop      ramp64   0        1e12
rfirst    ramp1    0        1e12

* Gear as in the packet runs. At the default reltol the StrongARM decided a
* compare 16 mV below its threshold as a 1, so these runs take 1e-4.
.options method=gear reltol=1e-4

.control
set num_threads=1
{bound}
tran 0.1u {stop:.9g} 0 1u
wrdata {data} v(vout) v(vth) v(dec)
.endc
.end
"""

NOISE_DECK = """noise estimates of the pixel's analog path
* ============================================================
* params_noise.sp  Noise of detector, skim, CTIA and DAC
* ============================================================
{slice}
{stage}
* An integrator has no DC operating point of its own: noiseless feeds hold VOUT
* one volt above S and the floating CDS inputs at their stage-1 levels at DC, and
* are open above it: at 1 Hz the low range's C_INT admits 1e4 times what a feed
* does. Without the CDS feeds the operating point failed at fast.
vfeed     vout     feed     {feed:.6g}
lfeed     feed     s        1e15
vinp      holdp    0        {vmid}
linp      holdp    xcmp.inp 1e15
vinn      holdn    0        {vmid}
linn      holdn    xcmp.inn 1e15

* charge on TP over the capacitance it holds, a noiseless probe
bcharge   charge   0        v = {probe}

.control
set num_threads=1
set filetype=ascii
noise v(vout) isig dec 10 1 100meg 1
setplot noise1
write {loop}
noise v(charge) isig dec 10 1 100g 1
setplot noise3
write {idle}
.endc
.end
"""

NOISE_STAGE = """* signal at DET, the input the noise is referred to
isig      det      detcom   dc {signal:.6g} ac 1

* stage 1: integrating, comparator idle, DAC between packets
vth0      vth0     0        {vmid}
vrst_in   rst_in   0        0
vint_in   int_in   0        {vdd}
vcmp_in   cmp_in   0        0
vpk_in    pk_in    0        dc 0
"""


def pin_sources(prefix, code, bits):
    """Static pin sources of a code, MSB first, 3.3 V through 1 kOhm."""
    lines = []
    for bit in range(bits - 1, -1, -1):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"v{prefix}{bit}_in {prefix}{bit}_in  0        {level}")
        lines.append(f"r{prefix}{bit}_in {prefix}{bit}_in  {prefix}{bit}h     1k")
    return "\n".join(lines)


def slice_text(corner, high_range, skim_code, detector=True, request=True, decision=False):
    """The pixel's analog path. A run leaves out what it does not use: the detector
    and skimming source where DET stays parked (INT low), the packet request's
    shifter where PK stays low, and the decision's shifter where CMP stays low."""
    return SLICE.format(
        header=corner["header"], netlist=corner["netlist"], vdd="{vdd}", vddd="{vddd}",
        vrst=f"{V_RST:.6g}", vsat=f"{V_SAT:.6g}", detcom=f"{V_DETCOM:.6g}",
        ibias=ROOT / "benches" / "ibias.inc", hir="{vdd}" if high_range else "0",
        detector=DETECTOR_LINES.format(skim_pins=pin_sources("skt", skim_code, skim_trim.BITS))
        if detector else "",
        decision=DECISION_LINES if decision else "",
        request=REQUEST_LINES if request else "rpk_in    pk_in    pkh      1k\n",
        packet_pins=pin_sources("pkt", PACKET_TRIM, 4))


def pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


# ============================================================================
# Output of the runs
# ============================================================================
def read_columns(path, count):
    """Time and `count` vectors from a wrdata file; refuses a missing, short,
    ragged or garbled file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"no data file {path.name}")
    times = []
    columns = [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise ParameterError(f"{path.name} line {number}: {len(fields)} fields, "
                                 f"{2 * count} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ParameterError(f"{path.name} line {number}: garbled value") from None
        if not all(math.isfinite(value) for value in values):
            raise ParameterError(f"{path.name} line {number}: value not finite")
        if any(values[2 * index] != values[0] for index in range(count)):
            raise ParameterError(f"{path.name} line {number}: vectors on other time points")
        if times and values[0] < times[-1]:
            raise ParameterError(f"{path.name} line {number}: time runs backwards")
        times.append(values[0])
        for index in range(count):
            columns[index].append(values[2 * index + 1])
    if len(times) < 2:
        raise ParameterError(f"{path.name} holds no waveform")
    return times, columns


def bracket(points, at):
    """Indices of the two neighbouring points of a sorted list that enclose `at`."""
    low, high = 0, len(points) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if points[middle] <= at:
            low = middle
        else:
            high = middle
    return low, high


def sample(times, values, at):
    """Linear interpolation of a waveform at `at`, inside its time span."""
    if not times[0] <= at <= times[-1]:
        raise ParameterError(f"no waveform at {at:.4g} s (run ends at {times[-1]:.4g} s)")
    low, high = bracket(times, at)
    if times[high] == times[low]:
        return values[high]
    share = (at - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def check_log(log, path):
    failed = [line.strip() for line in log.splitlines() if FAILED.search(line)]
    if failed:
        raise ParameterError(f"ngspice: {failed[0]}; see {path}")


def check_solver(log):
    """Refuses a noise log solved by another solver than Sparse: KLU breaks .noise."""
    if "Using SPARSE" not in log:
        raise ParameterError("the noise runs were not solved by Sparse; KLU breaks .noise")


def run_deck(workdir, name, text):
    deck = (pathlib.Path(workdir) / name).resolve()
    deck.write_text(text)
    try:
        log = simulate.ngspice(deck)
    except simulate.SimulationError as failure:
        raise ParameterError(str(failure)) from None
    check_log(log, deck.with_suffix(".log"))
    return log


# ============================================================================
# Packets, ramp slopes and C_INT
# ============================================================================
T_DECISION = 150e-9
SETTLE = 30e-6
WINDOW = 6e-6

# S creeps back to its offset for tens of us after the operating point, a packet
# or an INT edge, and the detector turns each 0.1 mV of it into 10 pA (40 V/s on
# the low range's C_INT): every line is taken 30 us on, which costs few time
# points in quiet ramps.


def packet_runs(high_range):
    """Currents, start level, event times and sampling times of each packet run. The
    packet's request rises T_DECISION after its clock edge and falls half a clock
    after the edge; VOUT reaches the packet half a clock of ramp above VMID."""
    signals = SIGNALS[high_range]
    c_nominal = C_NOMINAL[high_range]
    runs = {}
    for name in ("low", "mid", "high"):
        edge = SETTLE + WINDOW
        fall = edge + T_CLK / 2
        runs[name] = dict(
            isig=signals[name], ical=0.0, tint=1.0, tpk=edge + T_DECISION, tpkoff=fall,
            tcal=1.0, vstart=V_MID + signals[name] * (T_CLK / 2 - edge) / c_nominal,
            edge=edge, before=[SETTLE + WINDOW * k / 2 for k in range(3)],
            after=[fall + SETTLE + WINDOW * k / 2 for k in range(3)])
        runs[name]["tstop"] = runs[name]["after"][-1] + 0.2e-6

    # last packet: INT falls half a clock before its compare; then the known
    # current is drawn from S for C_INT
    int_fall = SETTLE + WINDOW
    edge = int_fall + T_CLK / 2
    fall = edge + T_CLK / 2
    calibration = fall + SETTLE + WINDOW
    runs["last"] = dict(
        isig=signals["mid"], ical=signals["mid"], tint=int_fall, tpk=edge + T_DECISION,
        tpkoff=fall, tcal=calibration,
        vstart=V_MID + signals["mid"] * (T_CLK / 2 - int_fall) / c_nominal,
        edge=edge, before=[edge - 1e-6, edge], after=[fall + SETTLE, fall + SETTLE + WINDOW],
        ramp=[calibration + SETTLE + WINDOW * k / 2 for k in range(3)])
    runs["last"]["tstop"] = runs["last"]["ramp"][-1] + 0.2e-6
    return runs


PACE = (("tpk", 240), ("tpkoff", 240))


def packet_deck(corner, high_range, skim_code, runs, reltol=1e-4):
    text = "".join(PACKET_RUN.format(data=f"params_packet_{name}.txt",
                                     bound=simulate.tran_bound(PACKET_TIMEPOINTS), **run)
                   for name, run in runs.items())
    pace = " ".join(f"{{{edge} + {delay}n}} 0" for edge, length in PACE
                    for delay in range(0, length + 1, 20))
    return PACKET_DECK.format(slice=slice_text(corner, high_range, skim_code),
                              vmid=f"{V_MID:.6g}", vrst=f"{V_RST:.6g}", pace=pace,
                              reltol=f"{reltol:.3g}", runs=text.rstrip())


def line_slope(times, values):
    """Slope through three equally spaced points, and the change of slope between
    their two halves."""
    first = (values[1] - values[0]) / (times[1] - times[0])
    second = (values[2] - values[1]) / (times[2] - times[1])
    return (values[2] - values[0]) / (times[2] - times[0]), second - first


def packet_drop(edge, before_times, before_values, after_times, after_values):
    """VOUT drop of a packet and the ramp's slope, from the charge on C_INT (VOUT - S)
    on settled lines before and after it, both taken to the packet's clock edge."""
    before, before_bend = line_slope(before_times, before_values)
    after, after_bend = line_slope(after_times, after_values)
    drop = (before_values[-1] + before * (edge - before_times[-1])
            - after_values[0] + after * (after_times[0] - edge))
    if drop <= 0:
        raise ParameterError(f"packet of {drop:.4g} V: VOUT did not fall")
    reach = after_times[0] - before_times[-1]
    for name, bend in (("before", before_bend), ("after", after_bend)):
        if abs(bend) * reach > 2e-4 * drop:
            raise ParameterError(f"ramp slope {name} the packet moves by {bend:.3g} V/s: "
                                 "S has not settled")

    # The slopes differ a little, as the CTIA's finite gain moves S with VOUT
    if abs(after - before) > 0.01 * max(abs(after), abs(before), 1e3):
        raise ParameterError(f"ramp slopes {before:.5g} and {after:.5g} V/s before and "
                             "after the packet")
    return drop, after


def held_drop(before_times, before_values, after_times, after_values):
    """VOUT drop of a packet taken with INT low, and the drift after it: nothing is
    integrated, so the drop is the change of the charge on C_INT."""
    drop = before_values[-1] - after_values[-1]
    if drop <= 0:
        raise ParameterError(f"packet of {drop:.4g} V: VOUT did not fall")
    for name, times, values in (("before", before_times, before_values),
                                ("after", after_times, after_values)):
        if abs(values[-1] - values[0]) > 1e-4 * drop:
            raise ParameterError(f"VOUT moves by {values[-1] - values[0]:.3g} V {name} "
                                 "the last packet")
    return drop, (after_values[-1] - after_values[0]) / (after_times[-1] - after_times[0])


def ramp_capacitance(current, drift, times, values):
    """Integration capacitance from the slope with a known current, less the slope
    without it."""
    slope, bend = line_slope(times, values)
    if abs(bend) > 1e-3 * abs(slope):
        raise ParameterError(f"ramp with the known current bends by {bend:.3g} V/s")
    gain = slope - drift
    if gain <= 0:
        raise ParameterError("VOUT did not rise with the current drawn from S")
    return current / gain


def detector_loss(currents, slopes, capacitance):
    """k_s from the ramp slopes at several signals: their least-squares gain over the
    signal is (1 - k_s) / C_INT, whatever the residual current adds to each."""
    mean_current = sum(currents) / len(currents)
    mean_slope = sum(slopes) / len(slopes)
    spread = sum((current - mean_current) ** 2 for current in currents)
    gain = sum((current - mean_current) * (slope - mean_slope)
               for current, slope in zip(currents, slopes)) / spread
    return 1 - gain * capacitance


def packet_figures(workdir, runs):
    """Packets, slopes and C_INT from the runs' waveforms (V, V/s, F)."""
    figures = {}
    slopes = {}
    for name, run in runs.items():
        path = pathlib.Path(workdir) / f"params_packet_{name}.txt"
        times, (vout, summing) = read_columns(path, 2)
        if times[-1] < run["tstop"] * (1 - 1e-6):
            raise ParameterError(f"packet run {name} stopped at {times[-1]:.4g} s")

        def charge(at):
            return sample(times, vout, at) - sample(times, summing, at)

        before = [charge(at) for at in run["before"]]
        after = [charge(at) for at in run["after"]]
        if name == "last":
            drop, slopes[name] = held_drop(run["before"], before, run["after"], after)
        else:
            drop, slopes[name] = packet_drop(run["edge"], run["before"], before,
                                             run["after"], after)
        figures[name] = drop
        if name == "last":
            figures["c_int"] = ramp_capacitance(run["ical"], slopes[name], run["ramp"],
                                                [charge(at) for at in run["ramp"]])
    figures["slopes"] = slopes
    return figures


# ============================================================================
# Trim legs from the array's capacitances
# ============================================================================
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ParameterError(f"not a number: {text}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def kit_capacitance(header):
    """Area and edge capacitance of cap_cmim (F/um2, F/um) at the header's corner."""
    match = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", header, re.M | re.I)
    if not match:
        raise ParameterError("the header names no capacitor corner")
    library = pathlib.Path(match.group(1))
    section = re.search(rf"^\.lib\s+{re.escape(match.group(2))}\s*$(.*?)^\.endl",
                        library.read_text(), re.M | re.S | re.I)
    area = section and re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)", section.group(1),
                                 re.M | re.I)
    if not area:
        raise ParameterError(f"no cap_carea in section {match.group(2)} of {library}")
    factors = area.group(1).split("*")
    if not all(NUMBER.match(factor) for factor in factors):
        raise ParameterError(f"cap_carea {area.group(1)} is not a product of numbers")
    models = (library.parent / "capacitors_mod.lib").read_text()
    edge = re.search(r"^\.model\s+cmim_core\s+C\s*\(.*CJSW\s*=\s*(\S+?)\)?\s", models,
                     re.M | re.I)
    if not edge:
        raise ParameterError("no CJSW in the cmim_core model")
    return math.prod(spice_number(factor) for factor in factors), spice_number(edge.group(1))


def array_capacitors(netlist, area, edge):
    """(node, node, F) of every capacitor in the caps subcircuit of a netlist."""
    block = re.search(r"^\.subckt\s+caps\s(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not block:
        raise ParameterError("no caps subcircuit in the netlist")
    text = re.sub(r"\n\+", " ", block.group(1))
    capacitors = []
    for line in text.splitlines()[1:]:
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if "cap_cmim" in (field.lower() for field in fields):
            sizes = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            if "l" not in sizes or "w" not in sizes:
                raise ParameterError(f"cap_cmim without l and w: {line.strip()}")
            length = spice_number(sizes["l"]) * 1e6
            width = spice_number(sizes["w"]) * 1e6
            value = area * length * width + 2 * edge * (length + width)
        elif fields[0][0].lower() == "c" and len(fields) >= 4:
            value = spice_number(fields[3])
        else:
            continue
        capacitors.append((fields[1].lower(), fields[2].lower(), value))
    if not capacitors:
        raise ParameterError("the caps subcircuit holds no capacitor")
    return capacitors


# Nodes that float during a packet (the low-range bridges), and the plates each
# range's packet swings at code 8 with INT high (TI joined to TP)
FLOATING = ("lm0", "lm1")
SWUNG = {1: ("bp", "bh", "h3"), 0: ("bp", "bl", "l3")}
LEGS = {1: ("h0", "h1", "h2", "h3"), 0: ("l0", "l1", "l2", "l3")}


def charge_to_top(capacitors, driven):
    """Charge into TP (with TI) for one volt on the `driven` plates, every other
    plate held, the floating nodes solved."""
    top = {"tp", "ti"}

    def level(node, floating):
        if node in top:
            return 0.0
        if node in floating:
            return floating[node]
        return 1.0 if node in driven else 0.0

    # floating nodes: no net charge, by Gauss-Seidel on a diagonal-dominant set
    floating = {node: 0.0 for node in FLOATING
                if any(node in (first, second) for first, second, _ in capacitors)}
    for _ in range(200):
        for node in floating:
            total = 0.0
            weighted = 0.0
            for first, second, value in capacitors:
                if node in (first, second) and first != second:
                    other = second if first == node else first
                    total += value
                    weighted += value * level(other, floating)
            floating[node] = weighted / total
    charge = 0.0
    for first, second, value in capacitors:
        if (first in top) != (second in top):
            other = second if first in top else first
            charge += value * level(other, floating)
    return charge


def array_packet(capacitors, high_range):
    """Capacitance of the packet at code 8 and of each trim leg, to TP (F)."""
    total = charge_to_top(capacitors, SWUNG[high_range])
    if total <= 0:
        raise ParameterError("the packet's plates hold no capacitance to TP")
    return total, [charge_to_top(capacitors, (leg,)) for leg in LEGS[high_range]]


# Ports of the caps subcircuit, by the node names of the decks
PORTS = ("tp", "bp", "bh", "bl", "ti", "h0", "h1", "h2", "h3",
         "l0", "l1", "l2", "l3", "lm0", "lm1", "vrst")


def top_probe(capacitors):
    """A noiseless probe of the charge on TP (with TI) over the capacitance it holds
    to the DAC's plates and to fixed nets: (B-source expression, capacitance). Its
    few fF to the integrator's nodes carry the integrator's noise, not the DAC's,
    and nets inside the array other than its ports are ground, as its substrate is."""
    weights = {}
    for first, second, value in capacitors:
        for top, other in ((first, second), (second, first)):
            if top in ("tp", "ti") and other not in ("tp", "ti", "s", "vout", "cx"):
                key = (top, other if other in PORTS else "0")
                weights[key] = weights.get(key, 0.0) + value
    total = sum(weights.values())
    if total <= 0:
        raise ParameterError("no capacitance on TP")
    terms = " + ".join(f"{value:.6g}*(v({top})-v({other}))" if other != "0"
                       else f"{value:.6g}*v({top})"
                       for (top, other), value in sorted(weights.items()))
    return f"({terms})/{total:.6g}", total


def trim_steps(packet, capacitance, legs):
    """Change of the packet for each trim bit (V): its leg's share of the packet's
    capacitance at code 8, scaled by the measured packet."""
    return [packet * leg / capacitance for leg in legs]


# ============================================================================
# Comparator thresholds
# ============================================================================
T_RELEASE = 0.5e-6
CONTROL_EDGE = 10e-9
COMPARE_EDGE = 5e-9
UPDATE = (1e-6, 2e-6)
MOVE_TIME = 16e-6
READ = 1.5e-6

# Searches: VMID over +-64 mV, the ramp's top about VMID's threshold over +-2 mV,
# its first step about VMID's offset over +-8 mV
STEPS = {"mid": (32e-3, 16e-3, 8e-3, 4e-3, 2e-3, 1e-3, 0.5e-3), "ramp64": (1e-3, 0.5e-3),
         "ramp1": (4e-3, 2e-3, 1e-3, 0.5e-3)}
TARGETS = {"mid": V_MID, "ramp64": V_RST + 64 * RAMP_STEP, "ramp1": V_RST + RAMP_STEP}


def compare_time(slot):
    """Rising CMP edge of a compare slot; RST falls 1.5 clocks before slot 0, as at
    k = 3.5 and 5 of the frame."""
    return T_RELEASE + (1.5 + slot) * T_CLK


def threshold_schedule():
    """The slots of the threshold run: (kind, block, step), kind 'move' (no compare,
    VOUT moved to the next level), 'score' (a search compare) or 'ramp' (a compare
    one ramp step lower, as the ramp's step 63 before its step 64)."""
    slots = [("move", "mid", 0.0)] * 2 + [("score", "mid", step) for step in STEPS["mid"]]
    for step in STEPS["ramp64"]:
        slots += [("ramp", "ramp64", 0.0), ("score", "ramp64", step)]
    slots += [("move", "ramp1", 0.0)] * 2
    slots += [("score", "ramp1", step) for step in STEPS["ramp1"]]
    return slots


def threshold_deck(corner, high_range, skim_code, capacitance, data="params_threshold.txt"):
    slots = threshold_schedule()
    vdd = corner["vdd"]
    half = T_CLK / 2
    compares = [(0.0, 0.0)]
    base = [(0.0, V_RST)]
    steps = {block: [(0.0, 0.0)] for block in STEPS}
    moves = [(0.0, 0.0)]
    level = V_RST
    swing = {"mid": V_MID - V_RST, "ramp1": RAMP_STEP - (V_MID - V_RST)}
    for slot, (kind, block, step) in enumerate(slots):
        edge = compare_time(slot)
        if kind == "move":
            if slot == 0 or slots[slot - 1][0] != "move":
                # VOUT moved by a current drawn from S (INT low, nothing else integrates)
                start = edge - half
                current = capacitance * swing[block] / MOVE_TIME
                moves += [(start, 0.0), (start + CONTROL_EDGE, current),
                          (start + MOVE_TIME, current), (start + MOVE_TIME + CONTROL_EDGE, 0.0)]
            continue
        wanted = TARGETS[block] - (RAMP_STEP if kind == "ramp" else 0.0)
        if wanted != level:
            base += [(edge - half, level), (edge - half + CONTROL_EDGE, wanted)]
            level = wanted
        compares += [(edge, 0.0), (edge + COMPARE_EDGE, vdd),
                     (edge + half, vdd), (edge + half + COMPARE_EDGE, 0.0)]
        if kind == "score":
            start, end = edge + UPDATE[0], edge + UPDATE[1]
            steps[block] += [(start, 0.0), (start + CONTROL_EDGE, step),
                             (end, step), (end + CONTROL_EDGE, 0.0)]
    stop = compare_time(len(slots) - 1) + UPDATE[1] + 1e-6

    def gate(first):
        return pwl([(0.0, 0.0), (first, 0.0), (first + CONTROL_EDGE, 1.0)])

    def start_of(block):
        return compare_time(next(slot for slot, (kind, name, _) in enumerate(slots)
                                 if name == block and kind != "move")) - half

    return THRESHOLD_DECK.format(
        slice=slice_text(corner, high_range, skim_code, detector=False, request=False,
                         decision=True), vdd="{vdd}",
        release=T_RELEASE, release_end=T_RELEASE + CONTROL_EDGE, compares=pwl(compares),
        moves=pwl(moves), base=pwl(base), decision=corner["vddd"] / 2,
        gate_top=gate(start_of("ramp64")), gate_first=gate(start_of("ramp1")),
        step_mid=pwl(steps["mid"]), step_top=pwl(steps["ramp64"]),
        step_first=pwl(steps["ramp1"]), stop=stop, data=data,
        bound=simulate.tran_bound(THRESHOLD_TIMEPOINTS))


def threshold_figures(path, vddd):
    """VOUT step above its level at the end of CDS sampling at which the comparator
    flips, for each search's target VTH (V), and VOUT's step at the reset edge."""
    slots = threshold_schedule()
    times, (vout, vth, decision) = read_columns(path, 3)
    stop = compare_time(len(slots) - 1) + UPDATE[1]
    if times[-1] < stop:
        raise ParameterError(f"threshold run stopped at {times[-1]:.4g} s")
    reference = sample(times, vout, T_RELEASE)
    figures = {"reset_step": sample(times, vout, compare_time(0) - T_CLK) - reference}

    def one(slot):
        return sample(times, decision, compare_time(slot) + READ) > vddd / 2

    for block in TARGETS:
        scored = [slot for slot, (kind, name, _) in enumerate(slots)
                  if name == block and kind == "score"]
        ones = [one(slot) for slot in scored]
        if all(ones) or not any(ones):
            raise ParameterError(f"the search at {block} ended at its range: every "
                                 f"decision was {int(ones[0])}")
        if not all(one(slot) for slot, (kind, name, _) in enumerate(slots)
                   if name == block and kind == "ramp"):
            raise ParameterError(f"a compare one ramp step below the {block} "
                                 "threshold decided 0")
        last = compare_time(scored[-1])
        found = sample(times, vth, last + UPDATE[1] + 0.5e-6)
        step = sample(times, vout, last - 10e-9) - reference
        figures[block] = step + TARGETS[block] - found
    return figures


# ============================================================================
# Noise, an estimate from .noise
# ============================================================================
def read_raw(path):
    """Vectors of an ASCII raw file: list of (name, values)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"no noise file {path.name}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:]
                  if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise ParameterError(f"{path.name} is not an ASCII raw file") from None
    if len(values) != count * points or names[0] != "frequency":
        raise ParameterError(f"{path.name}: {len(values)} values, {count * points} expected")
    return [(name, values[index::count]) for index, name in enumerate(names)]


def device_noise(vectors):
    """Frequencies, total output density and each device's output density (V/rtHz):
    a device's vector is one that no other vector extends by a '_' part."""
    by_name = dict(vectors)
    names = {name for name, _ in vectors if name.startswith("onoise_")} - {"onoise_spectrum"}
    if "onoise_spectrum" not in by_name or not names:
        raise ParameterError("no output noise in the noise file")
    devices = {}
    for name in names:
        parts = [index for index, letter in enumerate(name) if letter == "_"][1:]
        if not any(name[:index] in names for index in parts):
            devices[name[len("onoise_"):]] = by_name[name]
    total = by_name["onoise_spectrum"]
    for device, density in devices.items():
        if not all(math.isfinite(value) and value >= 0 for value in density):
            raise ParameterError(f"noise of {device} is negative or not finite")
    for index, value in enumerate(total):
        summed = math.sqrt(sum(density[index] ** 2 for density in devices.values()))
        if abs(summed - value) > 1e-3 * value:
            raise ParameterError("device noise does not add up to the total")
    return by_name["frequency"], total, by_name.get("inoise_spectrum"), devices


def instance(device):
    """Instance path of a device's noise name: 'n.xctia.x2.nsg13_hv_pmos' is xctia.x2."""
    return re.sub(r"^[a-z]\.", "", device)


def group_density(devices, prefixes):
    """Summed power density of the devices whose instance path starts with a prefix."""
    chosen = [density for device, density in devices.items()
              if instance(device).startswith(prefixes)]
    if not chosen:
        raise ParameterError(f"no noise from {', '.join(prefixes)}")
    return [sum(density[index] ** 2 for density in chosen) for index in range(len(chosen[0]))]


def interpolate(freqs, density, frequency):
    """Power density at a frequency, log-log between the analysis points, held at
    the first point's value below them."""
    if frequency <= freqs[0]:
        return density[0]
    low, high = bracket(freqs, frequency)
    if density[low] <= 0 or density[high] <= 0:
        share = (frequency - freqs[low]) / (freqs[high] - freqs[low])
        return density[low] + share * (density[high] - density[low])
    share = math.log(frequency / freqs[low]) / math.log(freqs[high] / freqs[low])
    return math.exp(math.log(density[low]) + share * math.log(density[high] / density[low]))


def weighted_integral(freqs, density, weight, average, period):
    """Integral of a power density times a rippling weight from zero frequency:
    exact weight on a fine grid over 200 ripples, the weight's ripple average above."""
    split = 200 / period
    step = 1 / (32 * period)
    total = 0.0
    frequency = step / 2
    while frequency < split:
        total += interpolate(freqs, density, frequency) * weight(frequency) * step
        frequency += step
    grid = [split] + [f for f in freqs if f > split]
    values = [interpolate(freqs, density, f) * average(f) * f for f in grid]
    for index in range(1, len(grid)):
        total += (values[index - 1] + values[index]) / 2 * math.log(grid[index] / grid[index - 1])
    return total


def integrated_charge(freqs, density, period=T_INT):
    """rms charge of a current density integrated for `period` (C)."""
    def weight(f):
        return (math.sin(math.pi * f * period) / (math.pi * f)) ** 2

    def average(f):
        return 1 / (2 * math.pi ** 2 * f ** 2)

    return math.sqrt(weighted_integral(freqs, density, weight, average, period))


def sampled_difference(freqs, density, interval):
    """rms of a voltage density's difference between two samples `interval` apart."""
    def weight(f):
        return 4 * math.sin(math.pi * f * interval) ** 2

    def average(f):
        return 2.0

    return math.sqrt(weighted_integral(freqs, density, weight, average, interval))


def total_power(freqs, density):
    """Integral of a power density over the analysis range (trapezoid in log f)."""
    return sum((density[index - 1] * freqs[index - 1] + density[index] * freqs[index]) / 2
               * math.log(freqs[index] / freqs[index - 1]) for index in range(1, len(freqs)))


# The last compare of stage 1 (k = 260) ends the integration, 256.5 clocks after CDS
# sampling (k = 3.5); later compares add only the CTIA's own VOUT noise.
CDS_INTERVAL = 256.5 * T_CLK
DETECTOR = ("rdet",)
SKIMMING = ("xskim.", "xbias.")
INTEGRATOR = ("xctia.", "xcaps.")


def noise_deck(corner, high_range, skim_code, files, probe):
    stage = NOISE_STAGE.format(signal=SIGNALS[high_range]["high"], vmid=f"{V_MID:.6g}",
                               vdd=corner["vdd"])
    return NOISE_DECK.format(slice=slice_text(corner, high_range, skim_code, request=False),
                             stage=stage,
                             probe=probe, feed=V_MID - V_RST, vmid=f"{V_MID:.6g}", **files)


def noise_figures(workdir, files, temp, top_capacitance):
    """Noise estimates from the three .noise runs: charge of the detector and of the
    skimming source over T_INT, the CTIA's VOUT noise across CDS, and a packet's
    charge noise (C, V)."""
    workdir = pathlib.Path(workdir)
    freqs, total, referred, devices = device_noise(read_raw(workdir / files["loop"]))
    if referred is None:
        raise ParameterError("no input-referred noise in the loop's noise file")
    gain = [(inp / out) ** 2 for inp, out in zip(referred, total)]
    figures = {}
    for name, prefixes in (("bolo", DETECTOR), ("skim", SKIMMING), ("skim_cell", SKIMMING[:1]),
                           ("bias", SKIMMING[1:])):
        density = [power * share for power, share in zip(group_density(devices, prefixes), gain)]
        figures[name] = integrated_charge(freqs, density)
        if name == "bolo":
            kelvin = temp + 273.15
            expected = 4 * BOLTZMANN * kelvin / R_DET
            middle = min(range(len(freqs)), key=lambda index: abs(math.log(freqs[index] / 1e3)))
            if abs(density[middle] / expected - 1) > 0.02:
                raise ParameterError(f"detector noise {math.sqrt(density[middle]):.4g} A/rtHz, "
                                     f"{math.sqrt(expected):.4g} expected at {temp:g} C")
    figures["ctia"] = sampled_difference(freqs, group_density(devices, INTEGRATOR), CDS_INTERVAL)

    # kTC of the DAC's switches: C_DAC sampled on VRST, then released from S. The
    # end of a packet has no DC operating point in ngspice (gmin and source
    # stepping and the transient op all fail with PK high), so the release from S
    # is taken to sample the same noise as the one from VRST.
    freqs, total, _, _ = device_noise(read_raw(workdir / files["idle"]))
    power = total_power(freqs, [value ** 2 for value in total])
    ratio = power * top_capacitance / (BOLTZMANN * (temp + 273.15))
    if not 0.3 < ratio < 3:
        raise ParameterError(f"TP holds {ratio:.3g} kT/C of noise between packets: implausible")
    figures["dac"] = top_capacitance * math.sqrt(2 * power)
    return figures


# ============================================================================
# Parameters
# ============================================================================
def within(name, value, low, high):
    if not (math.isfinite(value) and low <= value <= high):
        raise ParameterError(f"{name} = {value:.4g} lies outside {low:.4g}..{high:.4g}")
    return value


def measure(corner, workdir, high_range):
    """Every parameter of the model at the corner and range; raises on a failed run
    or an implausible figure. Cross-checks go to params_checks.txt in `workdir`."""
    workdir = pathlib.Path(workdir)
    if high_range not in (0, 1):
        raise ParameterError(f"range {high_range} is neither 0 nor 1")
    temp = float(corner["temp"])
    signals = SIGNALS[high_range]
    nominal = C_NOMINAL[high_range]
    params = {"hirange": high_range, "temp": temp, "t_clk": T_CLK}
    checks = {}

    # skimming trim at zero signal, and its step from the search's own runs
    skim_code, residual_na, _ = skim_trim.trim(corner, workdir)
    params["skim_code"] = skim_code
    params["i_residual"] = within("i_residual", residual_na * 1e-9, 0, 1e-9)
    params["i_skim_step"] = within("i_skim_step", skim_trim.code_step(
        (workdir / "skim_trim.log").read_text(), vddsk=False), 0.1e-9, 0.4e-9)

    # packets, ramp slopes and C_INT
    runs = packet_runs(high_range)
    run_deck(workdir, "params_packet.sp", packet_deck(corner, high_range, skim_code, runs))
    packets = packet_figures(workdir, runs)
    params["c_int"] = within("c_int", packets["c_int"], 0.75 * nominal, 1.25 * nominal)
    currents = [signals[name] for name in ("low", "mid", "high")]
    slopes = [packets["slopes"][name] for name in ("low", "mid", "high")]
    params["k_s"] = within("k_s", detector_loss(currents, slopes, params["c_int"]), 0, 0.2)
    for name in ("mid", "low", "high"):
        params[f"dv_packet_{name}"] = within(f"dv_packet_{name}", packets[name], 0.8, 1.2)
    params["dv_last"] = within("dv_last", packets["last"], 0.97 * packets["mid"],
                               1.03 * packets["mid"])
    gain = (1 - params["k_s"]) / params["c_int"]
    checks["i_residual_ramps"] = slopes[1] / gain - currents[1]

    # trim legs from the array's capacitances
    capacitors = array_capacitors(pathlib.Path(corner["netlist"]).read_text(),
                                  *kit_capacitance(pathlib.Path(corner["header"]).read_text()))
    capacitance, legs = array_packet(capacitors, high_range)
    for bit, step in enumerate(trim_steps(params["dv_packet_mid"], capacitance, legs)):
        params[f"dv_trim_bit{bit}"] = within(f"dv_trim_bit{bit}", step,
                                             0.001 * 2 ** bit, 0.01 * 2 ** bit)
    checks["c_packet"] = capacitance

    # comparator thresholds
    run_deck(workdir, "params_threshold.sp",
             threshold_deck(corner, high_range, skim_code, params["c_int"]))
    thresholds = threshold_figures(workdir / "params_threshold.txt", corner["vddd"])
    span = 4 * RAMP_STEP
    params["v_th_mid"] = within("v_th_mid", thresholds["mid"], V_MID - V_RST - span,
                                V_MID - V_RST + span)
    params["v_th_ramp1"] = within("v_th_ramp1", thresholds["ramp1"], RAMP_STEP - span,
                                  RAMP_STEP + span)
    params["v_th_ramp64"] = within("v_th_ramp64", thresholds["ramp64"], 64 * RAMP_STEP - span,
                                   64 * RAMP_STEP + span)
    checks["v_reset_step"] = thresholds["reset_step"]

    # noise estimates from .noise
    files = {"loop": "params_noise_loop.raw", "idle": "params_noise_idle.raw"}
    probe, top = top_probe(capacitors)
    check_solver(run_deck(workdir, "params_noise.sp",
                          noise_deck(corner, high_range, skim_code, files, probe)))
    noise = noise_figures(workdir, files, temp, top)
    params["q_noise_bolo"] = within("q_noise_bolo", noise["bolo"], 1e-16, 1e-14)
    params["q_noise_skim"] = within("q_noise_skim", noise["skim"], 1e-16, 1e-14)
    params["v_noise_ctia"] = within("v_noise_ctia", noise["ctia"], 1e-6, 0.05)
    params["q_noise_dac"] = within("q_noise_dac", noise["dac"], 1e-18, 1e-15)
    checks["q_noise_skim_cell"] = noise["skim_cell"]
    checks["q_noise_bias"] = noise["bias"]

    (workdir / "params_checks.txt").write_text(
        "".join(f"{name} = {value:.6e}\n" for name, value in checks.items()))
    return {name: params[name] for name in NAMES}


def write(params, path):
    """The parameters as `name value` lines, in the interface's order."""
    missing = [name for name in NAMES if name not in params]
    extra = sorted(set(params) - set(NAMES))
    if missing or extra:
        raise ParameterError(f"parameters missing {missing}, unknown {extra}")
    lines = []
    for name in NAMES:
        value = float(params[name])
        if not math.isfinite(value):
            raise ParameterError(f"{name} is not finite")
        lines.append(f"{name} {value:.9e}\n")
    pathlib.Path(path).write_text("".join(lines))


def read(path):
    """Parameters of a file that `write` made; refuses a missing, duplicate, unknown
    or garbled line."""
    params = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in NAMES:
            raise ParameterError(f"line {number} is garbled: {line.strip()}")
        if fields[0] in params:
            raise ParameterError(f"{fields[0]} is given twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise ParameterError(f"line {number} is garbled: {line.strip()}") from None
        if not math.isfinite(value):
            raise ParameterError(f"{fields[0]} is not finite")
        params[fields[0]] = value
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ParameterError(f"parameters missing: {', '.join(missing)}")
    for name in WHOLE_NAMES:
        if params[name] != round(params[name]):
            raise ParameterError(f"{name} = {params[name]} is not a whole number")
        params[name] = int(params[name])
    if params["hirange"] not in (0, 1):
        raise ParameterError(f"hirange = {params['hirange']} is neither 0 nor 1")
    return {name: params[name] for name in NAMES}


def main():
    corner = corners.from_environment("params")
    high_range = corners.parse_range(float(os.environ.get("SIGNOFF_HIRANGE", "nan")), "params")
    try:
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        params = measure(corner, corner["dir"], high_range)
        path = corner["dir"] / "model_parameters.txt"
        write(params, path)
        params = read(path)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        checks = (corner["dir"] / "params_checks.txt").read_text()
    except (ParameterError, skim_trim.TrimError, OSError) as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    for name in NAMES:
        value = params[name]
        print(f"{name} = {value}" if name in WHOLE_NAMES else f"{name} = {value:.6e}")
    print(checks, end="")
    print(f"params_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
