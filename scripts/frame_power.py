# ============================================================================
# frame_power.py  Pixel power of a frame, by part
# ============================================================================
"""Power of the conversion bench: the analog supplies of the frame, the pixel's
logic from short transistor runs (it runs as event-driven models in the frame),
and the shares of the shared bias block and line drivers, at 1/256 each."""

import math

import conversion
import simulate
import spicelog

SHARED_CELLS = conversion.SHARED_CELLS
CLOCKS = 344
COMPARE_CLOCKS = tuple(range(5, 261)) + tuple(range(269, 333))
SHIFT_CLOCKS = 13

# ----------------------------------------------------------------------------
# The pixel's logic at transistor level
# ----------------------------------------------------------------------------
# Clocks of the short run: cleared in 0-1, two compares deciding 0 in 2-3, four
# deciding 1 in 4-7 (each counts; 7 toggles in 4 counts, where a long count
# averages 2), three read clocks in 8-10, quiet in 12.
IDLE_CLOCKS = (2, 4)
ONE_CLOCKS = (4, 8)
SHIFT_WINDOW = (8, 11)
QUIET_CLOCK = 12
LOGIC_CLOCKS = 13
# about twenty times the 1,210 to 1,340 accepted timepoints of the logic's run
LOGIC_TIMEPOINTS = 30000
EDGE = 5e-9

LOGIC_DECK = """* conv: the pixel's logic at transistor level, energy by clock
.include {header}
.include {netlist}
.options method=gear reltol=1e-4

Vvddd    vddd    0 {vddd}

* row lines and the decision, through 1 kOhm as the bench drivers give them
{sources}
Xpkg     vddd 0 dec xfr stg pk pkgate
Xlat     vddd 0 dec cmp clr ql declatch
Xcnt     vddd 0 cnt ql clr stg shift sck dout counter
Cpk      pk      0 20f
Cdout    dout    0 20f

.control
set num_threads=1
{bound}
tran 10n {stop} 0 1u
{measures}
.endc
.end
"""


def pulses(clocks, start, end, period, level):
    """PWL points of a pulse in each clock of `clocks`, from `start` to `end` of
    the clock (fractions of the period)."""
    points = [(0.0, 0.0)]
    for clock in clocks:
        rise, fall = (clock + start) * period, (clock + end) * period
        points += [(rise, 0.0), (rise + EDGE, level), (fall, level), (fall + EDGE, 0.0)]
    return points


def pwl_text(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def logic_deck(corner, period):
    vddd = corner["vddd"]
    compares = range(IDLE_CLOCKS[0], ONE_CLOCKS[1])
    reads = range(*SHIFT_WINDOW)
    signals = {
        "cmp": pulses(compares, 0.0, 0.5, period, vddd),
        "xfr": pulses(compares, 0.0, 0.5, period, vddd),
        "cnt": pulses(compares, 0.5, 1.0, period, vddd),
        # the decision follows the comparator: high a few ns into CMP, low after it
        "dec": pulses(range(*ONE_CLOCKS), 0.001, 0.501, period, vddd),
        "stg": [(0.0, vddd)],
        "clr": [(0.0, vddd), (1.5 * period, vddd), (1.5 * period + EDGE, 0.0)],
        "shift": [(0.0, 0.0), (SHIFT_WINDOW[0] * period, 0.0), (SHIFT_WINDOW[0] * period + EDGE, vddd),
                  (SHIFT_WINDOW[1] * period, vddd), (SHIFT_WINDOW[1] * period + EDGE, 0.0)],
        "sck": pulses(reads, 0.5, 1.0, period, vddd),
    }
    sources = "\n".join(f"V{name:<7} {name}_s 0 {pwl_text(points)}\nR{name:<7} {name}_s {name} 1k"
                        for name, points in signals.items())
    sources += "\n\n* step marks after each edge\n"
    sources += simulate.step_marks(sorted({time for points in signals.values()
                                           for time, _ in points if time > 0}))
    windows = {"idle": IDLE_CLOCKS, "one": ONE_CLOCKS, "shift": SHIFT_WINDOW,
               "quiet": (QUIET_CLOCK, QUIET_CLOCK + 1)}
    measures = "\n".join(f"meas tran q_{name} integ i(Vvddd) from={first * period:.9g} to={last * period:.9g}"
                         for name, (first, last) in windows.items())
    measures += f"\nmeas tran dout_end find v(dout) at={(LOGIC_CLOCKS - 0.5) * period:.9g}"
    return LOGIC_DECK.format(header=corner["header"], netlist=corner["netlist"], vddd=vddd,
                             sources=sources, stop=f"{LOGIC_CLOCKS * period:.9g}", measures=measures,
                             bound=simulate.tran_bound(LOGIC_TIMEPOINTS))


def logic_energies(measured, corner, period):
    """Energy (J) of a compare clock deciding 0, of one deciding 1 (it counts), of a
    read clock, and the logic's leakage power (W)."""
    values = spicelog.require(measured, ["q_idle", "q_one", "q_shift", "q_quiet"])
    vddd = corner["vddd"]
    energies = {
        "idle_j": -values["q_idle"] * vddd / (IDLE_CLOCKS[1] - IDLE_CLOCKS[0]),
        "one_j": -values["q_one"] * vddd / (ONE_CLOCKS[1] - ONE_CLOCKS[0]),
        "shift_j": -values["q_shift"] * vddd / (SHIFT_WINDOW[1] - SHIFT_WINDOW[0]),
        "leak_w": -values["q_quiet"] * vddd / period,
    }
    for name, value in energies.items():
        if not math.isfinite(value) or value < 0:
            raise spicelog.LogError(f"logic {name} = {value}: the supply delivered no energy")
    if not energies["one_j"] > energies["idle_j"]:
        raise spicelog.LogError("a counting clock took no more energy than an idle one")
    return energies


def characterise_logic(corner, workdir, period):
    deck_path = workdir / "logic.sp"
    deck_path.write_text(logic_deck(corner, period))
    log = simulate.ngspice(deck_path)
    return logic_energies(spicelog.read_figures(log), corner, period)


def logic_power(energies, ones, period):
    """Average logic power (W) over a frame with `ones` compares deciding 1."""
    compares = len(COMPARE_CLOCKS)
    if not 0 <= ones <= compares:
        raise ValueError(f"{ones} decisions of 1 in {compares} compares")
    quiet = CLOCKS - compares - SHIFT_CLOCKS
    energy = (ones * energies["one_j"] + (compares - ones) * energies["idle_j"]
              + SHIFT_CLOCKS * energies["shift_j"] + quiet * energies["leak_w"] * period)
    return energy / (CLOCKS * period)


# ----------------------------------------------------------------------------
# Frame supplies, clock by clock
# ----------------------------------------------------------------------------
def clock_energies(times, currents, volts, first_edge, period, clocks=CLOCKS):
    """Energy (J) from a supply in each clock k, from posedge k to posedge k + 1, for
    every clock the samples cover whole; the supply's current is negative where it
    delivers power (ngspice's branch current)."""
    if len(times) != len(currents) or len(times) < 2:
        raise ValueError("need two or more samples of equal length")
    energies = []
    index = 0
    for clock in range(clocks):
        start, end = first_edge + clock * period, first_edge + (clock + 1) * period
        if times[-1] < end:
            break
        while times[index + 1] <= start:
            index += 1
        energy = 0.0
        position = index
        while position + 1 < len(times) and times[position] < end:
            t0, t1 = max(times[position], start), min(times[position + 1], end)
            if t1 > t0:
                i0 = interpolate(times, currents, position, t0)
                i1 = interpolate(times, currents, position, t1)
                energy += -0.5 * (i0 + i1) * (t1 - t0) * volts
            position += 1
        energies.append(energy)
    return energies


def interpolate(times, values, index, time):
    t0, t1 = times[index], times[index + 1]
    if t1 <= t0:
        raise ValueError(f"time does not increase near t = {t1}")
    for value in (values[index], values[index + 1]):
        if not math.isfinite(value):
            raise ValueError(f"garbled sample near t = {t1}")
    return values[index] + (values[index + 1] - values[index]) * (time - t0) / (t1 - t0)


def frame_supply_power(per_clock, packet_clocks, period):
    """Average power (W over the frame's 344 clocks) of a supply whose energy per
    clock is `per_clock` (J, clocks 0 onward). A frame that stopped early is
    completed by estimates: each missing stage-1 clock at the mean of the
    stage-1 clocks that ran, each later clock at the mean of those among them that
    took no packet. The second value says whether any clock was estimated."""
    if len(per_clock) == CLOCKS:
        return sum(per_clock) / (CLOCKS * period), False
    stage_one = [energy for clock, energy in enumerate(per_clock) if 4 <= clock <= 260]
    quiet = [energy for clock, energy in enumerate(per_clock)
             if 4 <= clock <= 260 and clock not in packet_clocks]
    if not stage_one or not quiet:
        raise ValueError(f"the frame stopped after {len(per_clock)} clocks, before any stage-1 clock")
    energies = list(per_clock)
    for clock in range(len(per_clock), CLOCKS):
        energies.append(sum(stage_one) / len(stage_one) if clock <= 260 else sum(quiet) / len(quiet))
    return sum(energies) / (CLOCKS * period), True
