#!/usr/bin/env python3
# ============================================================
# skim_trim.py  Skimming trim search at zero signal
# ============================================================
"""Sweeps the 32 skimming codes in one ngspice run and picks the trim code.

The residual of a code is I_B - I_skim, the current that the bench source
holding DET at VRST must supply (positive: net current out of the
integrator's summing node). The chosen code has the smallest residual that
is not negative, so the net input never goes negative.
"""

import os
import re
import subprocess
import sys

CODES = 32
MID_CODE = 16
VRST = 0.6

LINE = re.compile(r"^residual_code_(\d+)\s*=\s*(\S+)\s*$")

DECK = """skimming trim search
* ============================================================
* skim_trim.sp  Zero-signal residual of every skimming code
* ============================================================
.include {header}
.include {netlist}

* supplies
vdda      vdda     0        {{vdd}}
vddsk     vddsk    0        {{vdd}}

* column bias from the 1 uA reference
ibias     0        ibias    1u
rbias     ibias    0        100meg
xbias     vdda 0 ibias vbp vcp vcn vbn vskp vskc  bias

* skimming source under test
xskim     vddsk 0 det vskp vskc trim4 trim3 trim2 trim1 trim0  skim

* trim pins from static drivers
.param leg4=0 leg3=0 leg2=0 leg1=0 leg0=0
{trim_sources}

* detector to DETCOM = VRST - 0.4 V
rdet      det      detcom   10meg
cdet      det      detcom   50f
vdetcom   detcom   0        {detcom}

* summing node held at VRST, its current is the residual
rhold     det      hold     1k
vhold     hold     0        {vrst}

.control
set num_threads=1
{sweep}
.endc
.end
"""


class TrimError(Exception):
    """A run, a line or a choice that cannot be trusted."""


def code_bits(code):
    """Leg levels of a code, MSB (leg 4) first."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} outside 0..{CODES - 1}")
    return [(code >> leg) & 1 for leg in range(4, -1, -1)]


def write_deck(path, header, netlist):
    trim_sources = "\n".join(
        f"vtrim{leg}    ntrim{leg}   0        {{vdd*leg{leg}}}\n"
        f"rtrim{leg}    ntrim{leg}   trim{leg}    1k"
        for leg in range(4, -1, -1))
    steps = []
    for code in range(CODES):
        for leg, bit in zip(range(4, -1, -1), code_bits(code)):
            steps.append(f"alterparam leg{leg} = {bit}")
        steps.append("reset")
        steps.append("op")
        steps.append("let residual = -i(vhold)")
        steps.append(f'echo "residual_code_{code:02d} = $&residual"')
    sweep = "\n".join(steps)
    with open(path, "w") as deck:
        deck.write(DECK.format(header=header, netlist=netlist,
                               trim_sources=trim_sources, sweep=sweep,
                               detcom=f"{VRST - 0.4:.3f}", vrst=f"{VRST:.3f}"))


def parse_residuals(text):
    """Residual current of each code in amperes, from the run's output."""
    residuals = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            if line.strip().startswith("residual_code_"):
                raise TrimError(f"garbled line: {line.strip()}")
            continue
        code = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise TrimError(f"garbled value: {line.strip()}") from None
        if value != value or abs(value) > 1e-6:
            raise TrimError(f"implausible residual: {line.strip()}")
        if code in residuals:
            raise TrimError(f"code {code} reported twice")
        if not 0 <= code < CODES:
            raise TrimError(f"code {code} outside 0..{CODES - 1}")
        residuals[code] = value
    missing = [code for code in range(CODES) if code not in residuals]
    if missing:
        raise TrimError(f"no residual for codes {missing}")
    return residuals


def pick_code(residuals):
    """The code with the smallest residual that is not negative."""
    candidates = [(value, code) for code, value in residuals.items() if value >= 0]
    if not candidates:
        raise TrimError("no code leaves a residual >= 0")
    value, code = min(candidates)
    return code, value


def report(residuals):
    code, value = pick_code(residuals)
    return [f"residual_na = {value * 1e9:.4f}",
            f"untrimmed_na = {residuals[MID_CODE] * 1e9:.4f}",
            f"code = {code}"]


def run():
    workdir = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(workdir, "skim_trim.sp")
    log = os.path.join(workdir, "skim_trim.log")
    write_deck(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck], cwd=workdir,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    with open(log) as out:
        text = out.read()
    if status != 0:
        raise TrimError(f"ngspice exited with {status}, see {log}")
    errors = [line for line in text.splitlines() if re.match(r"\s*Error", line)]
    if errors:
        raise TrimError(f"ngspice error: {errors[0].strip()}, see {log}")
    return report(parse_residuals(text))


def main():
    try:
        lines = run()
    except (TrimError, KeyError, OSError) as error:
        print(f"skim_trim: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
