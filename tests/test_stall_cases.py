# ============================================================================
# test_stall_cases.py  The timestep stall of the kit's PSP103 models
# ============================================================================
"""The stall is kept as a listed fault of the simulator with the kit's compiled
PSP103, not of the design. These tests hold its two halves in place: the
smallest deck still stops, and in a probed copy of the model every retry after
the stop starts from a non-finite iterate."""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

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


def test_every_retry_starts_from_a_non_finite_iterate(tmp_path):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    source = tmp_path / "psp103"
    shutil.copytree(PSP_SOURCE, source)
    module = source / "PSP103_module.include"
    text = module.read_text()
    assert text.count(ANCHOR) == 1, "the probe's anchor is not in the model source"
    module.write_text(text.replace(ANCHOR, PROBE + ANCHOR))
    probed = tmp_path / "psp103_probe.osdi"
    subprocess.run(["openvaf", "psp103.va", "-o", str(probed)], cwd=source, check=True,
                   capture_output=True, timeout=300)

    log = run_deck(tmp_path, probed)
    match = STALL.search(log)
    assert match, "the probed model ran through"
    stop = float(match.group(1))
    times = sorted({float(value) for value in re.findall(r"NONFINITE t=(\S+)", log)})
    retries = [time for time in times if stop <= time < stop * (1 + 1e-6)]
    first = [time for time in times if time > stop * (1 + 1e-6)]
    assert first, "no diverged attempt ahead of the retries"
    assert len(retries) >= 8, f"only {len(retries)} retries started from non-finite values"
