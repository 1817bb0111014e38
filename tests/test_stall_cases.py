# ============================================================================
# test_stall_cases.py  The timestep stall of the kit's PSP103 models
# ============================================================================
"""The stall is kept as a listed fault of the simulator with the kit's compiled
PSP103, not of the design. These tests hold its parts in place: the smallest
decks still stop; in a probed copy of the model every retry after the stop
starts from a non-finite iterate; in thick oxide the diverged attempt meets the
impact-ionisation term with a multiplication above one, and with that term off
in a scratch copy of the models (conv_standin.py's copy) the same deck runs."""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

import conv_standin

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK / "ihp-sg13g2/libs.tech/ngspice/osdi"
PSP_SOURCE = PDK / "ihp-sg13g2/libs.tech/verilog-a/psp103"
STALL = re.compile(r"Timestep too small; time = ([^,]+), timestep = ([^:]+):")

# Probe placed ahead of the model's current contributions
ANCHOR = "            // Convert back for NMOS-PMOS and Source-Drain interchange\n"
PROBE = ('            if (!(Vds == Vds) || !(VgsPrime == VgsPrime)) begin\n'
         '                $strobe("NONFINITE t=%.12e", $abstime);\n'
         '            end\n')


def run_deck(folder, psp_osdi):
    deck = (ROOT / "tests/cases/stall_flop.sp").read_text().replace("{pdk}", str(PDK))
    (folder / "stall_flop.sp").write_text(deck)
    models = [OSDI / "mosvar.osdi", psp_osdi, OSDI / "psp103_nqs.osdi", OSDI / "r3_cmc.osdi"]
    (folder / ".spiceinit").write_text(
        "".join(f"osdi {path}\n" for path in models) + "set num_threads=1\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "stall_flop.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    return result.stdout + result.stderr


def test_flop_stops_with_the_kit_model(tmp_path):
    log = run_deck(tmp_path, OSDI / "psp103.osdi")
    match = STALL.search(log)
    assert match, "the kit's flop ran through: the stall case no longer shows the fault"
    assert float(match.group(2)) < 1e-15


def probed_model(folder, anchor, replacement):
    """A scratch build of the kit's PSP103 source with a probe at `anchor`
    (diagnosis only; the kit's own files are not touched)."""
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    source = folder / "psp103"
    shutil.copytree(PSP_SOURCE, source)
    module = source / "PSP103_module.include"
    text = module.read_text()
    assert text.count(anchor) == 1, "the probe's anchor is not in the model source"
    module.write_text(text.replace(anchor, replacement))
    probed = folder / "psp103_probe.osdi"
    subprocess.run(["openvaf", "psp103.va", "-o", str(probed)], cwd=source, check=True,
                   capture_output=True, timeout=300)
    return probed


def test_every_retry_starts_from_a_non_finite_iterate(tmp_path):
    probed = probed_model(tmp_path, ANCHOR, PROBE + ANCHOR)
    log = run_deck(tmp_path, probed)
    match = STALL.search(log)
    assert match, "the probed model ran through"
    stop = float(match.group(1))
    times = sorted({float(value) for value in re.findall(r"NONFINITE t=(\S+)", log)})
    retries = [time for time in times if stop <= time < stop * (1 + 1e-6)]
    first = [time for time in times if time > stop * (1 + 1e-6)]
    assert first, "no diverged attempt ahead of the retries"
    assert len(retries) >= 8, f"only {len(retries)} retries started from non-finite values"


# ---------------------------------------------------------------------------
# Thick oxide: the pixel's counter at power-up
# ---------------------------------------------------------------------------
AVALANCHE_ANCHOR = "                    Iimpact      =  mavl * (Ids + Idsedge);\n"
AVALANCHE_PROBE = ('                    if (mavl > 1.0) begin\n'
                   '                        $strobe("AVALANCHE t=%.12e vds=%g", $abstime, Vds);\n'
                   '                    end\n')


def counter_netlist(folder):
    path = folder / "counter.spice"
    path.write_text((ROOT / "cells/counter.spice").read_text())
    return path


def run_counter(folder, models, psp_osdi=OSDI / "psp103.osdi"):
    deck = (ROOT / "tests/cases/stall_counter_powerup.sp").read_text()
    deck = deck.replace("{models}", str(models)).replace("{netlist}", str(counter_netlist(folder)))
    (folder / "counter_powerup.sp").write_text(deck)
    osdi = [OSDI / "mosvar.osdi", psp_osdi, OSDI / "psp103_nqs.osdi", OSDI / "r3_cmc.osdi"]
    (folder / ".spiceinit").write_text(
        "".join(f"osdi {path}\n" for path in osdi) + "set num_threads=1\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "counter_powerup.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=300,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    return result.stdout + result.stderr


KIT_MODELS = PDK / "ihp-sg13g2/libs.tech/ngspice/models"


def test_counter_powerup_stops_with_the_kit_models(tmp_path):
    log = run_counter(tmp_path, KIT_MODELS)
    match = STALL.search(log)
    assert match, "the counter's power-up ran through: the thick-oxide case no longer shows the fault"
    assert float(match.group(1)) < 1e-6, "the stall left the supply ramp"


def test_counter_powerup_runs_with_impact_ionisation_off(tmp_path):
    models = conv_standin.scratch_models(KIT_MODELS.parent, tmp_path)
    log = run_counter(tmp_path, models)
    assert not STALL.search(log), "the scratch models stall too: the stand-in lost its ground"
    match = re.search(r"dout_end\s*=\s*(\S+)", log)
    assert match, "no result from the scratch run"
    assert abs(float(match.group(1))) < 0.1, "the cleared counter does not read 0"


def test_the_diverged_attempt_meets_avalanche(tmp_path):
    probed = probed_model(tmp_path, AVALANCHE_ANCHOR, AVALANCHE_ANCHOR + AVALANCHE_PROBE)
    log = run_counter(tmp_path, KIT_MODELS, probed)
    match = STALL.search(log)
    assert match, "the probed model ran through"
    stop = float(match.group(1))
    hits = [(float(t), float(v)) for t, v in re.findall(r"AVALANCHE t=(\S+) vds=(\S+)", log)]
    # The attempt that diverges is the step after the last accepted time point
    near = [vds for time, vds in hits if stop < time <= stop + 1e-6]
    assert near, "no device sees a multiplication above one in the attempt that stalls"
    assert max(abs(v) for v in near) > 4.0, "the avalanche is not at a diverged VDS"
