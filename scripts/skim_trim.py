#!/usr/bin/env python3
# ============================================================
# skim_trim.py  Skimming trim at zero signal, CTIA in the loop
# ============================================================
"""Chooses the skimming code on the pixel's analog path, as the datasheet's
trim procedure does: detector on the summing node, reset released, no signal,
and the sign of VOUT's slope decides each bit of a successive approximation.

VOUT rises when the bolometer draws more than the skimming source gives, so
the residual I_B - I_skim is C_EFF * dVOUT/dt and is positive while VOUT
rises. C_EFF is measured in the same run with a known current drawn from
DET, which also takes in the detector's loss at the summing node. A code is
kept while its residual is not negative, so the chosen code has the smallest
residual >= 0 on a monotonic trim.
"""

import os
import pathlib
import re
import sys

import simulate

CODES = 32
BITS = 5
MID_CODE = 16

# Bench conditions (architecture, Conditions)
V_RST = 0.6
V_SAT = 2.6
V_DETCOM = V_RST - 0.4
PACKET_TRIM = 8
VDDSK_OFFSET = 0.010
CAL_CURRENT = 2e-9
# Each slope run is bounded by a count of accepted timepoints, about twenty times
# the 84 it takes; the wall-clock time-out only guards against a hung run
RUN_TIMEPOINTS = 2000
TIMEOUT = simulate.HANG_GUARD_S

# Slope window; 5 nA moves VOUT 0.25 V by its end, inside the output range
T_RELEASE = 5e-6
T_START = 15e-6
T_STOP = 55e-6

SLOPE = re.compile(r"^slope_(trial|cal|vddsk_hi|vddsk_lo)_code_(\d+)\s*=\s*(\S+)\s*$")
# When gmin and source stepping both fail, ngspice starts the run from a short
# transient ("Transient op") instead: the bias is then unsettled and the slope
# is not the pixel's, so that start fails the run like an error.
FATAL = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted"
                   r"|no convergence|run simulation\(s\) aborted|source stepping failed"
                   r"|transient op\b|tran simulation interrupted", re.I)

DECK = """skimming trim on the pixel's analog path
* ============================================================
* skim_trim.sp  Zero-signal VOUT slope over the trim codes
* ============================================================
.include {header}
.include {netlist}

.param skimcode = 0
.param ical     = 0
.param dsk      = 0

* supplies
vdda      vdda     0        {{vdd}}
vddsk     vddsk    0        {{vdd + dsk}}

* references through 1 kOhm and 2 pF of line
vrst0     vrst0    0        {vrst}
rrst      vrst0    vrst     1k
crst      vrst     0        2p
vsat0     vsat0    0        {vsat}
rsat      vsat0    vsat     1k
csat      vsat     0        2p
vth0      vth0     0        {vrst}
rth       vth0     vth      1k
cth       vth      0        2p
vdetcom0  detcom0  0        {detcom}
rdetcom   detcom0  detcom   1k
cdetcom   detcom   0        2p

* column bias from the bench reference
.include {ibias}
xbias     vdda vddsk 0 ibias vbp vcp vcn vbn vskp vskc  bias

* detector, and the calibration current drawn like a signal
rdet      det      detcom   10meg
cdet      det      detcom   50f
ibcal     det      detcom   {{ical}}

* skimming source, trim pins from the code
{trim_sources}
xskim     vddsk 0 det vskp vskc skt4h skt3h skt2h skt1h skt0h  skim

* integrator in the high range, packet input low, comparator idle
xctia     vdda 0 s det vout vrst cx vbp vcp vcn vbn rsth inth hirh boosth  ctia
xcaps     s vout cx tp bp bh bl ti h0 h1 h2 h3 l0 l1 l2 l3 lm0 lm1 vrst 0  caps
xdac      vdda 0 s tp bp bh bl ti h0 h1 h2 h3 l0 l1 l2 l3 lm0 lm1
+         vrst vsat vbp vbn pkh inth hirh pkt0h pkt1h pkt2h pkt3h boosth  dac
xcmp      vdda 0 vout vth vrst cmph rsth q qb  cmp

* control pins, 3.3 V level through 1 kOhm
vrst_in   rst_in   0        pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)
rrst_in   rst_in   rsth     1k
vint_in   int_in   0        {{vdd}}
rint_in   int_in   inth     1k
vhir_in   hir_in   0        {{vdd}}
rhir_in   hir_in   hirh     1k
vcmp_in   cmp_in   0        0
rcmp_in   cmp_in   cmph     1k
vpk_in    pk_in    0        0
rpk_in    pk_in    pkh      1k
{packet_sources}

.save v(vout)

.control
set num_threads=1
let chosen = 0
let bit = {top_bit}
let count = 0
while count < {bits}
  let trial = chosen + bit
  alterparam skimcode = $&trial
{trial_run}
  if slope >= 0
    let chosen = trial
  end
  let bit = bit / 2
  let count = count + 1
end
alterparam skimcode = $&chosen
if chosen < 0.5
{zero_run}
end
{extra_runs}
.endc
.end
"""

SLOPE_RUN = """reset
{bound}
tran 0.1u {end} 0 1u
meas tran vstart find v(vout) at={start}
meas tran vstop find v(vout) at={stop}
let slope = (vstop - vstart) / {window}
echo "slope_{name}_code_$&{code} = $&slope"
"""


def slope_run(name, code, indent, window):
    """One run at the current code, printing VOUT's slope over the window."""
    text = SLOPE_RUN.format(name=name, code=code, bound=simulate.tran_bound(RUN_TIMEPOINTS),
                            **window)
    return "\n".join(indent + line for line in text.splitlines())


class TrimError(Exception):
    """A run, a line or a choice that cannot be trusted."""


def code_bits(code):
    """Trim pin levels of a code, MSB (SKT4) first."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} outside 0..{CODES - 1}")
    return [(code >> bit) & 1 for bit in range(BITS - 1, -1, -1)]


def deck_text(header, netlist, vddsk=True):
    """The trim deck: the search, then the calibration run and, with `vddsk`, the runs
    with VDDSK 10 mV off VDDA, at the chosen code."""
    trim_sources = "\n".join(
        f"vskt{bit}     skt{bit}_in  0        "
        f"{{vdd*(floor(skimcode/{2 ** bit}) - 2*floor(skimcode/{2 ** (bit + 1)}))}}\n"
        f"rskt{bit}     skt{bit}_in  skt{bit}h    1k"
        for bit in range(BITS - 1, -1, -1))
    packet_sources = "\n".join(
        f"vpkt{bit}     pkt{bit}_in  0        {{vdd*{(PACKET_TRIM >> bit) & 1}}}\n"
        f"rpkt{bit}     pkt{bit}_in  pkt{bit}h    1k"
        for bit in range(3, -1, -1))
    window = dict(start=f"{T_START:.6g}", stop=f"{T_STOP:.6g}", end=f"{T_STOP + 1e-6:.6g}",
                  window=f"{T_STOP - T_START:.6g}")
    extra_runs = "\n".join(
        f"alterparam {param} = {value}\n{slope_run(name, 'chosen', '', window)}\n"
        f"alterparam {param} = 0"
        for name, param, value in (("cal", "ical", f"{CAL_CURRENT:.6g}"),
                                   ("vddsk_hi", "dsk", f"{VDDSK_OFFSET:.6g}"),
                                   ("vddsk_lo", "dsk", f"{-VDDSK_OFFSET:.6g}"))
        if vddsk or name == "cal")
    ibias = pathlib.Path(__file__).resolve().parents[1] / "benches" / "ibias.inc"
    return DECK.format(
        header=header, netlist=netlist, ibias=ibias,
        vrst=f"{V_RST:.3f}", vsat=f"{V_SAT:.3f}", detcom=f"{V_DETCOM:.3f}",
        release=f"{T_RELEASE:.6g}", release_end=f"{T_RELEASE + 20e-9:.6g}",
        trim_sources=trim_sources, packet_sources=packet_sources,
        top_bit=2 ** (BITS - 1), bits=BITS, extra_runs=extra_runs,
        trial_run=slope_run("trial", "trial", "  ", window),
        zero_run=slope_run("trial", "chosen", "  ", window), **window)


def parse_slopes(text):
    """Search trials in order, and the slopes of the runs at the chosen code (V/s)."""
    trials = []
    runs = {}
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped.startswith("slope_"):
            continue
        match = SLOPE.match(stripped)
        if not match:
            raise TrimError(f"garbled line: {stripped}")
        kind, code = match.group(1), int(match.group(2))
        try:
            value = float(match.group(3))
        except ValueError:
            raise TrimError(f"garbled value: {stripped}") from None
        if value != value or abs(value) > 1e5:
            raise TrimError(f"implausible slope: {stripped}")
        if not 0 <= code < CODES:
            raise TrimError(f"code {code} outside 0..{CODES - 1}")
        if kind == "trial":
            trials.append((code, value))
        elif kind in runs:
            raise TrimError(f"{kind} run reported twice")
        else:
            runs[kind] = (code, value)
    return trials, runs


def search(trials):
    """Code of the successive approximation, checked against the trial order."""
    if len(trials) < BITS:
        raise TrimError(f"{len(trials)} search runs reported, {BITS} expected")
    chosen = 0
    slopes = {}
    for index, (code, slope) in enumerate(trials[:BITS]):
        expected = chosen + 2 ** (BITS - 1 - index)
        if code != expected:
            raise TrimError(f"search run {index} tried code {code}, expected {expected}")
        slopes[code] = slope
        if slope >= 0:
            chosen = code
    extra = trials[BITS:]
    if chosen == 0:
        if [code for code, _ in extra] != [0]:
            raise TrimError("code 0 chosen but its run is missing")
        slopes[0] = extra[0][1]
    elif extra:
        raise TrimError(f"unexpected run of code {extra[0][0]} after the search")
    return chosen, slopes


def results(text, vddsk=True):
    """Residual of the chosen code, untrimmed residual and, with `vddsk`, the VDDSK
    figures (A)."""
    trials, runs = parse_slopes(text)
    code, slopes = search(trials)
    kinds = ("cal", "vddsk_hi", "vddsk_lo") if vddsk else ("cal",)
    for kind in kinds:
        if kind not in runs:
            raise TrimError(f"no {kind} run in the output")
        if runs[kind][0] != code:
            raise TrimError(f"{kind} run at code {runs[kind][0]}, chosen code {code}")
    unexpected = sorted(set(runs) - set(kinds))
    if unexpected:
        raise TrimError(f"unexpected {unexpected[0]} run in the output")
    slope = slopes[code]
    gain = runs["cal"][1] - slope
    if gain <= 0:
        raise TrimError("VOUT did not rise faster with current drawn from DET: "
                        "slope sign or calibration wrong")
    capacitance = CAL_CURRENT / gain
    if not 0.5e-12 < capacitance < 2e-12:
        raise TrimError(f"integration capacitance {capacitance:.3e} F is implausible")
    residual = capacitance * slope
    if residual < 0:
        raise TrimError(f"no code leaves a residual >= 0 (code {code}: {residual:.3e} A)")
    figures = {"code": code, "residual": residual,
               "untrimmed": capacitance * slopes[MID_CODE], "capacitance": capacitance}
    if vddsk:
        figures["residual_vddsk_hi"] = capacitance * runs["vddsk_hi"][1]
        figures["residual_vddsk_lo"] = capacitance * runs["vddsk_lo"][1]
    return figures


def code_step(text, vddsk=True):
    """Skimming current of one trim code (A): the least-squares slope of the residual
    over the codes that the search tried, with its sign turned, as a higher code
    skims more."""
    capacitance = results(text, vddsk)["capacitance"]
    _, slopes = search(parse_slopes(text)[0])
    if len(slopes) < 3:
        raise TrimError(f"{len(slopes)} codes tried, 3 needed for the step")
    codes = sorted(slopes)
    mean_code = sum(codes) / len(codes)
    mean_slope = sum(slopes[code] for code in codes) / len(codes)
    spread = sum((code - mean_code) ** 2 for code in codes)
    gain = sum((code - mean_code) * (slopes[code] - mean_slope) for code in codes) / spread
    step = -capacitance * gain
    if step <= 0:
        raise TrimError(f"the residual does not fall as the code rises ({step:.3e} A a code)")
    return step


def report(figures):
    shift = max(abs(figures["residual_vddsk_hi"] - figures["residual"]),
                abs(figures["residual_vddsk_lo"] - figures["residual"]))
    return [f"residual_na = {figures['residual'] * 1e9:.4f}",
            f"untrimmed_na = {figures['untrimmed'] * 1e9:.4f}",
            f"code = {figures['code']}",
            f"residual_vddsk_hi_na = {figures['residual_vddsk_hi'] * 1e9:.4f}",
            f"residual_vddsk_lo_na = {figures['residual_vddsk_lo'] * 1e9:.4f}",
            f"vddsk_shift_na = {shift * 1e9:.4f}",
            f"cint_eff_pf = {figures['capacitance'] * 1e12:.4f}"]


def run_deck(workdir, header, netlist, vddsk=True):
    workdir = pathlib.Path(workdir)
    deck = workdir / "skim_trim.sp"
    log = workdir / "skim_trim.log"
    deck.write_text(deck_text(header, netlist, vddsk))
    try:
        text = simulate.run(["ngspice", "-b", str(deck)], workdir, TIMEOUT)
    except simulate.SimulationError as failure:
        log.write_text(failure.output + f"\n{failure}\n")
        raise TrimError(f"{failure}, see {log}") from None
    log.write_text(text)
    fatal = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if fatal:
        raise TrimError(f"ngspice: {fatal[0]}, see {log}")
    return text


def trim(corner, workdir):
    """(code, residual_na, untrimmed_na) at the corner; raises on a failed run. The
    conversion needs only the code, so the two VDDSK runs are left out here."""
    figures = results(run_deck(workdir, corner["header"], corner["netlist"], vddsk=False),
                      vddsk=False)
    return figures["code"], figures["residual"] * 1e9, figures["untrimmed"] * 1e9


def main():
    try:
        text = run_deck(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                        os.environ["SIGNOFF_NETLIST"])
        lines = report(results(text))
    except (TrimError, KeyError, OSError) as error:
        print(f"skim_trim: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
