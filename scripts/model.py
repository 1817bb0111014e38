# ============================================================================
# model.py  Block runs at the corner, then the real-number model
# ============================================================================
"""Command bench model: measures the model's parameters from block runs at the
corner, then runs the SystemVerilog model for its trim, linearity and noise
figures. With --parameters it runs the model alone on a parameter file."""

import argparse
import math
import os
import pathlib
import re
import resource
import sys

import corner as corners
import model_params
import simulate
import spicelog

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "nyalux_model.sv", ROOT / "model" / "model_bench.sv")
PARAMETER_FILE = "model_parameters.txt"
BINARY = "model_bench.vvp"

# Records of the sign-off run
DNL_HITS = 16
SNR_FRAMES = 400

# The model bench is bounded by its own count of frames and hits; these guards
# only stop a hung Icarus run, which then fails
COMPILE_TIMEOUT = simulate.HANG_GUARD_S
BENCH_TIMEOUT = simulate.HANG_GUARD_S
CODE_TIMEOUT = simulate.HANG_GUARD_S

# Figures of every range, and of the high range alone
FIGURES = ("packet_trim_code", "packet_trim_error_lsb", "packet_code", "skim_code",
           "inl_code_low", "inl_code_mid", "inl_code_high", "inl_lsb",
           "dnl_lsb", "dnl_low_lsb", "dnl_high_lsb", "dnl_worst_code", "dnl_hits_per_code",
           "dnl_conversions", "dnl_worst_shift_packet_trim_code", "dnl_worst_shift_lsb")
SNR_FIGURES = ("snr_frames", "snr_mean_code", "snr_std_code_lsb", "snr_rms_code_lsb",
               "snr_noise_quantization_lsb", "snr_noise_bolo_lsb", "snr_noise_skim_lsb",
               "snr_noise_ctia_lsb", "snr_noise_dac_lsb", "snr_db")
WHOLE = ("packet_trim_code", "packet_code", "skim_code", "inl_code_low", "inl_code_mid",
         "inl_code_high", "dnl_worst_code", "dnl_conversions",
         "dnl_worst_shift_packet_trim_code", "snr_frames")

# Lines of Icarus that void a run even when it exits 0
ICARUS_FAILURE = re.compile(r"^\s*(VVP )?(ERROR|FATAL|WARNING)", re.M)


class ModelError(RuntimeError):
    """A model run whose figures are missing, garbled or out of range."""


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def compile_bench(workdir):
    binary = workdir / BINARY
    simulate.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in SOURCES],
                 workdir, COMPILE_TIMEOUT)
    return binary


def run_vvp(binary, plusargs, workdir, timeout, log_name):
    """Output of the compiled bench, written to `log_name` in `workdir`."""
    output = simulate.run(["vvp", "-n", str(binary)] + plusargs, workdir, timeout)
    (workdir / log_name).write_text(output)
    failure = ICARUS_FAILURE.search(output)
    if failure:
        line = output[failure.start():].splitlines()[0].strip()
        raise ModelError(f"vvp: {line}; see {workdir / log_name}")
    return spicelog.read_figures(output)


def whole(figures, names):
    """Refuses a figure that should be a whole number and is not."""
    for name in names:
        if name in figures and figures[name] != round(figures[name]):
            raise ModelError(f"figure {name} = {figures[name]} is not a whole number")
        if name in figures:
            figures[name] = int(figures[name])
    return figures


def model_code(params, signal_a, skim_code, packet_code, workdir):
    """Code of one noiseless conversion of `signal_a` amperes by the model, with
    the skimming and packet trim pins at the given codes."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if not (isinstance(skim_code, int) and 0 <= skim_code <= 31):
        raise ValueError(f"skimming code {skim_code!r} is not a code of 0..31")
    if not (isinstance(packet_code, int) and 0 <= packet_code <= 15):
        raise ValueError(f"packet code {packet_code!r} is not a code of 0..15")
    if not math.isfinite(signal_a):
        raise ValueError(f"signal {signal_a!r} is not a number")

    path = workdir / PARAMETER_FILE
    model_params.write(params, path)
    binary = compile_bench(workdir)
    figures = run_vvp(binary, [f"+parameters={path}", f"+signal={signal_a:.9e}",
                               f"+skim_code={skim_code}", f"+packet_code={packet_code}"],
                      workdir, CODE_TIMEOUT, "model_code.log")
    code = whole(spicelog.require(figures, ["code"]), ["code"])["code"]
    if not 0 <= code <= 8191:
        raise ModelError(f"code {code} lies outside 0..8191")
    return code


def packet_trim_code(params, workdir):
    """The packet trim code that best aligns the joins, as the model chooses it
    after the skimming trim (the datasheet's trim procedure)."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / PARAMETER_FILE
    model_params.write(params, path)
    binary = compile_bench(workdir)
    figures = run_vvp(binary, [f"+parameters={path}", "+signal=0"], workdir, CODE_TIMEOUT,
                      "packet_trim.log")
    code = whole(spicelog.require(figures, ["packet_trim_code"]), ["packet_trim_code"])
    return code["packet_trim_code"]


def bench_figures(parameter_path, high_range, workdir, dnl_hits=DNL_HITS,
                  snr_frames=SNR_FRAMES, transfer=None):
    """The model bench's figures in print order, each present and finite."""
    binary = compile_bench(workdir)
    plusargs = [f"+parameters={parameter_path}", f"+dnl_hits={dnl_hits}",
                f"+snr_frames={snr_frames}"]
    if transfer is not None:
        plusargs.append(f"+transfer={pathlib.Path(transfer).resolve()}")

    # The time-out grows with the records asked, as they set the run's length
    scale = max(1.0, dnl_hits / DNL_HITS, snr_frames / SNR_FRAMES)
    figures = run_vvp(binary, plusargs, workdir, BENCH_TIMEOUT * scale, "model_bench.log")
    names = FIGURES + (SNR_FIGURES if high_range else ())
    values = whole(spicelog.require(figures, names), WHOLE)
    if values["skim_code"] < 0 or values["packet_trim_code"] not in range(16):
        raise ModelError("a trim code lies outside its pins' range")
    if values["dnl_hits_per_code"] < dnl_hits:
        raise ModelError(f"{values['dnl_hits_per_code']} hits a code, {dnl_hits} asked")
    return values


def run(args):
    """Parameters, then the model's figures; the parameters are printed too."""
    figures = {}
    if args.parameters is not None:
        parameter_path = args.parameters.resolve()
        parameters = model_params.read(parameter_path)
        high_range = int(parameters["hirange"])
        workdir = (args.out or pathlib.Path("build/model")).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
    else:
        corner = corners.from_environment("model")
        high_range = corners.parse_range(args.hirange, "model")
        workdir = corner["dir"]
        before = cpu_seconds()
        parameters = model_params.measure(corner, workdir, high_range)
        figures["parameters_cpu_s"] = cpu_seconds() - before
        parameter_path = workdir / PARAMETER_FILE
        model_params.write(parameters, parameter_path)
        parameters = model_params.read(parameter_path)
    if parameters["hirange"] != high_range:
        raise ModelError(f"the parameters are of range {parameters['hirange']}, "
                         f"the run of range {high_range}")

    before = cpu_seconds()
    figures.update(bench_figures(parameter_path, high_range, workdir, args.dnl_hits,
                                 args.snr_frames, args.transfer))
    figures["model_cpu_s"] = cpu_seconds() - before
    for name, value in parameters.items():
        figures[f"parameter_{name}"] = value
    return figures


def report(figures):
    """`name = value` lines: codes as integers, parameters in SI units."""
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif name.startswith("parameter_"):
            print(f"{name} = {value:.6e}")
        else:
            print(f"{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--hirange", type=float,
                        default=float(os.environ.get("SIGNOFF_HIRANGE", "nan")))
    parser.add_argument("--parameters", type=pathlib.Path,
                        help="parameter file to run the model on, in place of the block runs")
    parser.add_argument("--out", type=pathlib.Path, help="work folder with --parameters")
    parser.add_argument("--dnl-hits", type=int, default=DNL_HITS)
    parser.add_argument("--snr-frames", type=int, default=SNR_FRAMES)
    parser.add_argument("--transfer", type=pathlib.Path,
                        help="CSV of the transfer curve over every code of the DNL ramp")
    args = parser.parse_args(argv)
    try:
        figures = run(args)
    except Exception as failure:  # noqa: BLE001 - any failure fails the bench
        print(f"model: {failure}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
