#!/usr/bin/env python3
# ============================================================================
# conv_standin.py  The whole conversion on a scratch copy of the models
# ============================================================================
"""Stand-in for the conv bench while ngspice cannot finish a whole frame with the
kit's models. It SIGNS NOTHING: every figure it prints starts with `standin_`,
and no row of signoff reads it.

Why it exists (design notes, "The timestep stall"): the kit's compiled PSP103 has
no voltage limiting, so a Newton attempt at an edge or during power-up can put a
node tens of volts off; there the sg13_hv card's impact-ionisation term (SWIMPACT)
multiplies the drain current by more than one (above about 6 V of VDS), the
iterate never comes back, and ngspice 45 restarts every smaller step of an OSDI
device from it. The stand-in copies the kit's ngspice models into the build
folder, sets swimpact = 0 on every MOS card there, and runs the conv bench's own
code (skim trim, then the frame with the sequencer in d_cosim) on the pixel's
schematic netlists. Impact ionisation at the pixel's biases (VDS at most 3.6 V)
multiplies a drain current by less than about 1e-4, so the figures are expected
to match the kit's models closely; that is an expectation, not a sign-off.

Usage: conv_standin.py --corner typical --hirange 1 [--out build/standin] [--clocks N]

With --clocks N it runs only the head of the frame, up to clock N, and counts the
packets the pixel has taken (rising edges of its packet request PKh) against the
charge integrated so far: the short form that CI runs.
"""

import argparse
import math
import os
import pathlib
import re
import shutil
import sys
import tomllib

import conv
import skim_trim
import spicelog

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "nyalux.limits.toml"
PIXEL_BLOCKS = ("ctia", "caps", "dac", "cmp", "ls_up", "ls_dn", "declatch", "pkgate",
                "coldrv", "rowbuf", "skim", "bias", "counter")
PARAMETER_FILES = ("sg13g2_moshv_parm.lib", "sg13g2_moslv_parm.lib")
SWITCH = re.compile(r"(swimpact\s*=\s*)1\.0\b")
CARD = re.compile(r"^\.model\s+\S+\s+psp", re.M | re.I)


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("conv_standin: PDK_ROOT is not set")
    kit = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / "models").is_dir():
        raise SystemExit(f"conv_standin: no ngspice models under {kit}")
    return kit


def scratch_models(kit, folder):
    """A copy of the kit's models with impact ionisation off on every MOS card."""
    target = folder / "models"
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(kit / "models", target)
    for name in PARAMETER_FILES:
        path = target / name
        original = path.read_text()
        text, count = SWITCH.subn(r"\g<1>0.0", original)
        cards = len(CARD.findall(original))
        if count == 0 or count != cards:
            raise SystemExit(f"conv_standin: {name} has {count} swimpact = 1.0 switches for "
                             f"{cards} PSP cards; the kit changed")
        path.write_text(text)
    return target


def corner_table(name):
    """One corner of the locked limits, as signoff reads it."""
    limits = tomllib.loads(LIMITS.read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise SystemExit(f"conv_standin: no corner {name} in {LIMITS}")


def header_text(corner, models, high_range):
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    return "\n".join([
        f"* stand-in header, {corner['name']}: scratch models, impact ionisation off",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param vddd={corner['params']['vddd']}",
        f".param hirange={float(high_range)}",
        ""])


# The kit's MIM capacitor and poly resistors are subcircuits: an element line that
# names one becomes a subcircuit call, as signoff's own netlist writes it.
KIT_SUBCIRCUIT = re.compile(r"^([CR]\S*)(\s+\S+\s+\S+\s+)(cap_cmim|rppd|rhigh|rsil)\b",
                            re.M | re.I)


def netlist_text():
    text = "\n".join((ROOT / "cells" / f"{block}.spice").read_text() for block in PIXEL_BLOCKS)
    return KIT_SUBCIRCUIT.sub(r"X\1\2\3", text)


def spiceinit_text(kit):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted((kit / "osdi").glob("*.osdi"))]
    return "\n".join(lines) + "\n"


# Packet charge: half the swing of C_INT (architecture, the charge packet)
PACKET_CHARGE = {1: 1.0e-12 * 1.0, 0: 0.25e-12 * 1.0}
INT_RISE_CLOCK = 3.5      # INT rises at posedge 3.5 (the sequencer's frame)
PACKET_TOLERANCE = 1.5    # packets: the loop's residue and the skim residual


def count_rises(times, values, threshold):
    """Number of upward crossings of `threshold`; inputs must be finite and sorted."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("need two or more samples of equal length")
    count = 0
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if not (math.isfinite(v0) and math.isfinite(v1)) or t1 < t0:
            raise ValueError(f"garbled sample near t = {t1}")
        if v0 < threshold <= v1:
            count += 1
    return count


def expected_packets(high_range, clocks, signal):
    """Packets due by the posedge of `clocks`: integrated charge over the packet."""
    time = (clocks - INT_RISE_CLOCK) * conv.T
    return signal * time / PACKET_CHARGE[high_range]


def read_wrdata(path):
    times, values = [], []
    for line in path.read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}: garbled line {line!r}")
        times.append(float(fields[0]))
        values.append(float(fields[1]))
    return times, values


def head_deck(corner, high_range, trim_code, sequencer, clocks):
    controls = conv.SEQUENCER.format(clock_file=conv.CLOCK_FILE, sequencer=sequencer,
                                     vddd=corner["vddd"])
    stop = conv.posedge(clocks)
    return f"""* conv stand-in: the head of the frame, up to clock {clocks}
{conv.circuit(corner, high_range, trim_code, controls)}
.control
set num_threads=1
save v(xpix.pkh) v(xpix.vout) v(vskp)
tran {conv.TSTEP} {stop:.9g} uic
meas tran vskp_start find v(vskp) at={conv.posedge(0):.9g}
meas tran vskp_end find v(vskp) at={stop:.9g}
meas tran vout_end find v(xpix.vout) at={stop:.9g}
let n_frame = length(time)
echo "timepoints = $&n_frame"
wrdata pkh.txt v(xpix.pkh)
.endc
.end
"""


def frame_head(corner, high_range, workdir, clocks):
    figures = {}
    trim_code, residual_na, _ = skim_trim.trim(corner, workdir)
    figures["skim_code"] = trim_code
    figures["skim_residual_na"] = residual_na
    sequencer = conv.build_sequencer(workdir)
    (workdir / conv.CLOCK_FILE).write_text(conv.clock_events())
    deck_path = workdir / "conv_head.sp"
    deck_path.write_text(head_deck(corner, high_range, trim_code, sequencer.name, clocks))
    log = conv.run_ngspice(deck_path)
    measured = spicelog.require(spicelog.read_figures(log),
                                ["timepoints", "vskp_start", "vskp_end", "vout_end"])
    times, levels = read_wrdata(workdir / "pkh.txt")
    packets = count_rises(times, levels, corner["vdd"] / 2)
    due = expected_packets(high_range, clocks, conv.SIGNAL[high_range])
    figures.update(measured)
    figures["clocks"] = clocks
    figures["packets"] = packets
    figures["packets_due"] = due
    figures["packets_off"] = packets - due
    return figures


PENDING = ROOT / "signoff" / "pending"
PENDING_KEY = "standin_head"


def listed_outcome(miss, pending=PENDING):
    """The stand-in signs nothing, but its outcome is kept honest against the one list
    of unmet items: a miss passes only while signoff/pending lists it, and a pass
    while it is listed fails, so that the list is mended."""
    listed = any(line.split()[:1] == [PENDING_KEY] for line in pending.read_text().splitlines())
    if miss is None:
        if listed:
            print(f"standin: the head of the frame passed; remove {PENDING_KEY} from {pending}")
            return 1
        print("standin: the head of the frame passed (signs nothing)")
        return 0
    print(f"standin: {miss}")
    if listed:
        print(f"standin: a listed miss ({PENDING_KEY} in {pending}); it signs nothing")
        return 0
    print(f"standin: the miss is not listed in {pending}")
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--hirange", type=float, required=True)
    parser.add_argument("--out", default=str(ROOT / "build" / "standin"))
    parser.add_argument("--sequencer", choices=("cosim", "replay"), default="cosim",
                        help="d_cosim as in conv, or its RTL outputs replayed as PWL sources")
    parser.add_argument("--clocks", type=int, default=0,
                        help="run only the head of the frame, up to this clock")
    args = parser.parse_args(argv)
    high_range = conv.parse_range(args.hirange)
    table = corner_table(args.corner)
    kit = kit_root()

    folder = pathlib.Path(args.out).resolve()
    workdir = folder / f"{args.corner}_hirange_{high_range}"
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    models = scratch_models(kit, folder)
    (workdir / "header.spice").write_text(header_text(table, models, high_range))
    (workdir / "cells.spice").write_text(netlist_text())
    (workdir / ".spiceinit").write_text(spiceinit_text(kit))
    os.environ["SPICE_USERINIT_DIR"] = str(workdir)

    corner = {"vdd": table["vdd"], "vddd": table["params"]["vddd"],
              "header": str(workdir / "header.spice"),
              "netlist": str(workdir / "cells.spice"), "dir": workdir}
    print(f"standin: {args.corner}, hirange {high_range}, sequencer {args.sequencer}: "
          "scratch models with swimpact = 0; signs nothing", flush=True)
    if args.clocks:
        if not 5 <= args.clocks <= 260:
            raise SystemExit("conv_standin: --clocks must lie in stage 1, 5 to 260")
        try:
            figures = frame_head(corner, high_range, workdir, args.clocks)
        except (RuntimeError, spicelog.LogError, skim_trim.TrimError, ValueError) as failure:
            return listed_outcome(f"the head of the frame did not finish: {failure}")
        conv.report(figures, prefix="standin_head_")
        if abs(figures["packets_off"]) > PACKET_TOLERANCE:
            return listed_outcome(f"{figures['packets']} packets taken, "
                                  f"{figures['packets_due']:.2f} due")
        return listed_outcome(None)
    figures = conv.convert(corner, high_range, workdir, replay=args.sequencer == "replay")
    conv.report(figures, prefix="standin_")
    return 0


if __name__ == "__main__":
    sys.exit(main())
