"""Builds and runs the real-number model of the biquad in Icarus or Verilator."""

import argparse
import io
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from meas.centre import centre as measure_centre
from meas.errors import MeasureError
from meas.oscillation import frequency as measure_frequency
from meas.oscillation import startup as measure_startup
from meas.oscillation import swing as measure_swing
from meas.spectrum import thd as measure_thd

SOURCES = Path(__file__).resolve().parent
BENCHES = ("genshade_check", "genshade_ac", "genshade_thd", "genshade_osc_check", "genshade_osc")
SIMULATORS = ("icarus", "verilator")

# step and DFT spacing of the testbenches (model/sine.svh)
STEP = 100e-9
DECIMATION = 8

TIMEOUT_S = 1800

NAMES = ["c1", "c2", "c_v1", "c_vo", "c_va1", "c_va2", "cc_v1", "cc_va2", "r_lead", "r_s1", "r_s2", "ta3_ictl", "ta4_ictl"]
for _k in range(1, 5):
    NAMES += [f"ta{_k}_g"] + [f"ta{_k}_a{n}" for n in range(2, 8)] + [f"ta{_k}_umax", f"ta{_k}_ro", f"ta{_k}_cx"]
    NAMES += [f"dda{_k}_div", f"dda{_k}_gain", f"dda{_k}_pole", f"dda{_k}_balance", f"dda{_k}_leak"]

# the amplitude block's, which only the oscillator with its loop closed needs, all or none
AMPLITUDE_NAMES = ["amp_ref", "amp_gain", "amp_tau"]

# Start-up: ictl_q sits EXCESS above A2 = 1, as the SoC sets it (A2 = 1.15 in filter mode; the
# amplitude block's sink at rest, about 8% more at tt on transistors, is left out), and a burst on
# in rings out to SEED, the .noise rms there, before the edge, as the osc_startup bench does on
# transistors. The burst runs for BURST_TIME, some ten envelope time constants of the filter at that
# ictl_q.
SEED = 0.2e-3
EXCESS = 0.15
BURST_TIME = 5e-3
STARTUP_STOP = 90e-3
STARTUP_EVERY = 20

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

# Coarse sweep: tones on a 100 Hz grid from 200 Hz to 6 kHz, driven together, so one run of
# 18 ms finds any centre from 300 Hz to 3 kHz to within a grid step.
COARSE_BASE = 100.0
COARSE_TONES = [200, 300, 400, 500, 600, 700, 800, 1000, 1200, 1400, 1700, 2000, 2400, 2900, 3500, 4200, 5000, 6000]
COARSE_SETTLE = 8e-3

# Fine sweep: tones spaced fc / (FINE_POINTS_PER_Q Q) or closer, out to where the response is
# well below half power, settled for FINE_SETTLE envelope time constants (2Q / w0)
FINE_SPACING = 1 / 12
FINE_POINTS_PER_Q = 6
FINE_SETTLE = 8
SMALL_AMPLITUDE = 0.5e-3


class ModelError(RuntimeError):
    """The model could not be built or run, or its output is unusable."""


def read_params(path):
    """The parameter file as a dict, checked as the model checks it."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read parameter file {path}: {error.strerror}") from None

    values, lines = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{path} line {number}: {words[0]} should be followed by one value, found {len(words) - 1}")
        name, value = words
        if name not in NAMES + AMPLITUDE_NAMES:
            raise ModelError(f"{path} line {number}: unknown parameter {name}")
        if name in values:
            raise ModelError(f"{path} line {number}: {name} given again (first on line {lines[name]})")
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise ModelError(f"{path} line {number}: value of {name} is not a number: {value}")
        values[name] = float(value)
        lines[name] = number

    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"{path}: parameter {missing[0]} is missing" + (f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""))
    given = [name for name in AMPLITUDE_NAMES if name in values]
    if given and len(given) != len(AMPLITUDE_NAMES):
        raise ModelError(f"{path}: give {', '.join(AMPLITUDE_NAMES)} together, found only {', '.join(given)}")
    return values


def with_amplitude(params, amplitude, target):
    """Writes the filter's parameter file and the amplitude block's into one file at target."""
    values = read_params(params)
    if any(name in values for name in AMPLITUDE_NAMES):
        raise ModelError(f"{params} already holds amplitude block parameters")
    try:
        extra = Path(amplitude).read_text()
    except OSError as error:
        raise ModelError(f"cannot read amplitude block parameters {amplitude}: {error.strerror}") from None
    Path(target).write_text(Path(params).read_text().rstrip("\n") + f"\n# amplitude block, from {amplitude}\n" + extra)
    merged = read_params(target)
    missing = [name for name in AMPLITUDE_NAMES if name not in merged]
    if missing:
        raise ModelError(f"{amplitude} holds no {', '.join(missing)}")
    return target


def sustaining_ictl_q(values):
    """The ictl_q at which TA4's g times R_S2 is 1, A2 = 1 in the model's terms."""
    return values["ta4_ictl"] / (values["ta4_g"] * values["r_s2"])


def _tool(name):
    found = shutil.which(name)
    if found is None:
        raise ModelError(f"{name} is not on PATH")
    return found


def _check_sim(sim):
    if sim not in SIMULATORS:
        raise ModelError(f"unknown simulator {sim!r}, expected one of {', '.join(SIMULATORS)}")


def _run(command, what, cwd=None):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise ModelError(f"{what}: {command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{what}: no result after {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    fatal = re.search(r"^.*(FATAL|%Fatal|%Error).*$", log, re.MULTILINE)
    if result.returncode != 0 or fatal:
        reason = fatal.group(0).strip() if fatal else "\n".join(log.strip().splitlines()[-5:])
        raise ModelError(f"{what} failed (exit {result.returncode}): {reason}")
    return result.stdout


def build(sim, build_dir):
    """Compiles the three testbenches with the model into build_dir."""
    _check_sim(sim)
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    model = SOURCES / "genshade.sv"
    for bench in BENCHES:
        source = SOURCES / f"{bench}.sv"
        if sim == "icarus":
            command = [_tool("iverilog"), "-g2012", "-Wall", "-I", str(SOURCES), "-s", bench,
                       "-o", str(build_dir / f"{bench}.vvp"), str(source), str(model)]
        else:
            command = [_tool("verilator"), "--binary", "--timing", "-j", "2", "-I" + str(SOURCES),
                       "--top-module", bench, "-Mdir", str(build_dir / bench), "-o", bench,
                       str(source), str(model)]
        _run(command, f"{sim} build of {bench}")
        if not _executable(sim, build_dir, bench).exists():
            raise ModelError(f"{sim} build of {bench} wrote no executable")


def _executable(sim, build_dir, bench):
    build_dir = Path(build_dir)
    return build_dir / f"{bench}.vvp" if sim == "icarus" else build_dir / bench / bench


def _simulate(sim, build_dir, bench, params, plusargs):
    _check_sim(sim)
    read_params(params)
    executable = _executable(sim, build_dir, bench)
    if not executable.exists():
        raise ModelError(f"{executable} is missing: build the model for {sim} first")
    arguments = [f"+params={Path(params).resolve()}"] + [f"+{name}={value}" for name, value in plusargs.items()]
    command = [_tool("vvp"), "-n", str(executable)] if sim == "icarus" else [str(executable)]
    return _run(command + arguments, f"{bench} in {sim} on {params}")


def _controls(ictl_f, ictl_q):
    plusargs = {}
    for name, value in (("ictl_f", ictl_f), ("ictl_q", ictl_q)):
        if value is not None:
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"{name} must be a current of at least zero, not {value}")
            plusargs[name] = f"{value:.12e}"
    return plusargs


def _table(path, columns, what):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{what}: cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise ModelError(f"{what}: {path} holds 0 rows")
    try:
        rows = np.loadtxt(io.StringIO(text), ndmin=2)
    except ValueError as error:
        raise ModelError(f"{what}: cannot read {path}: {error}") from None
    if rows.shape[1] != columns:
        raise ModelError(f"{what}: {path} holds rows of {rows.shape[1]} columns, expected {columns} columns")
    if not np.all(np.isfinite(rows)):
        raise ModelError(f"{what}: {path} holds NaN or inf")
    return rows


def _workdir(workdir):
    if workdir is None:
        return tempfile.TemporaryDirectory(prefix="genshade_model_")
    Path(workdir).mkdir(parents=True, exist_ok=True)
    return _Kept(workdir)


class _Kept:
    def __init__(self, path):
        self.path = str(path)

    def __enter__(self):
        return self.path

    def __exit__(self, *exception):
        return False


def ac(sim, build_dir, params, freqs, ictl_f=None, ictl_q=None, workdir=None, base=None, settle=None,
       amplitude=None):
    """vout / vin of the model at each frequency, as (freqs, complex h).

    Without base each frequency is driven alone after the settle; with base they are driven
    together and each must be a whole multiple of base.
    """
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or len(freqs) == 0 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ModelError("frequencies must be a non-empty list of positive numbers")
    plusargs = _controls(ictl_f, ictl_q)
    for name, value in (("base", base), ("settle", settle), ("amplitude", amplitude)):
        if value is not None:
            plusargs[name] = f"{value:.12e}"

    with _workdir(workdir) as folder:
        freqs_path = Path(folder) / "freqs.txt"
        out_path = Path(folder) / "ac.txt"
        freqs_path.write_text("".join(f"{f:.9e}\n" for f in freqs))
        out_path.unlink(missing_ok=True)
        plusargs.update(freqs=freqs_path, out=out_path)
        _simulate(sim, build_dir, "genshade_ac", params, plusargs)
        rows = _table(out_path, 3, "genshade_ac")

    if len(rows) != len(freqs) or not np.allclose(rows[:, 0], freqs, rtol=1e-6, atol=0):
        raise ModelError(f"genshade_ac answered {len(rows)} frequencies for {len(freqs)} asked")
    return freqs, rows[:, 1] + 1j * rows[:, 2]


def _grid_base(spacing):
    # a base whose period is a whole number of DFT points, so the window holds whole periods
    points = max(1, round(1 / (spacing * STEP * DECIMATION)))
    return 1 / (points * STEP * DECIMATION)


def centre(sim, build_dir, params, ictl_f=None, ictl_q=None, workdir=None):
    """Centre frequency, Q and peak gain of the model, from a coarse sweep and a fine one."""
    freqs, h = ac(sim, build_dir, params, COARSE_TONES, ictl_f, ictl_q, workdir, base=COARSE_BASE,
                  settle=COARSE_SETTLE, amplitude=SMALL_AMPLITUDE)
    peak = int(np.argmax(np.abs(h)))
    if peak == 0 or peak == len(freqs) - 1:
        raise ModelError(f"the coarse sweep peaks at {freqs[peak]:g} Hz, at its end: no centre from 300 Hz to 3 kHz")
    try:
        coarse = measure_centre(freqs, h)
        fc, q = coarse.fc_hz, coarse.q
    except MeasureError:
        fc, q = freqs[peak], 2.0

    for attempt in range(2):
        q = min(max(q, 0.5), 20.0)
        base = _grid_base(fc * min(FINE_SPACING, 1 / (FINE_POINTS_PER_Q * q)))
        low, high = fc / (1 + 1.0 / q), fc * (1 + 1.0 / q)
        tones = np.arange(max(1, math.floor(low / base)), math.ceil(high / base) + 1) * base
        settle = FINE_SETTLE * q / (math.pi * fc)
        freqs, h = ac(sim, build_dir, params, tones, ictl_f, ictl_q, workdir, base=base, settle=settle,
                      amplitude=SMALL_AMPLITUDE)
        try:
            return measure_centre(freqs, h)
        except MeasureError as error:
            # once more around the fine sweep's own peak, wider
            if attempt == 1:
                raise ModelError(f"no centre in the fine sweep from {tones[0]:.4g} to {tones[-1]:.4g} Hz: {error}") from None
            fc, q = freqs[int(np.argmax(np.abs(h)))], q / 2


def thd(sim, build_dir, params, freq, amplitude, ictl_f=None, ictl_q=None, workdir=None):
    """THD in percent of vout for a sine of the given peak amplitude at freq."""
    if not (math.isfinite(freq) and freq > 0 and math.isfinite(amplitude) and amplitude > 0):
        raise ModelError(f"tone of {amplitude} V at {freq} Hz: both must be positive")
    plusargs = _controls(ictl_f, ictl_q)
    with _workdir(workdir) as folder:
        out_path = Path(folder) / "thd.txt"
        out_path.unlink(missing_ok=True)
        plusargs.update(freq=f"{freq:.12e}", amplitude=f"{amplitude:.12e}", out=out_path)
        _simulate(sim, build_dir, "genshade_thd", params, plusargs)
        rows = _table(out_path, 2, "genshade_thd")
    if rows[-1, 0] - rows[0, 0] < 9.5 / freq:
        raise ModelError(f"genshade_thd wrote {rows[-1, 0] - rows[0, 0]:.3g} s, less than 10 periods of {freq:g} Hz")
    try:
        return measure_thd(rows[:, 0], rows[:, 1], freq)
    except MeasureError as error:
        raise ModelError(f"THD of genshade_thd's record: {error}") from None


def startup(sim, build_dir, params, ictl_f=None, excess=EXCESS, seed=SEED, stop=STARTUP_STOP, workdir=None,
            amplitude_loop=True, burst=True):
    """Start-up of the oscillator mode with ictl_q at excess above A2 = 1.

    With burst, a tone on in at the filter's own centre at that ictl_q rings out to seed before
    the mode edge; without it, seed is put on C2 at the edge.

    Returns a dict of the start-up time from the mode edge to 90% of out's final amplitude, the
    final amplitudes of out and out_q, the oscillation frequency over the last tenth of the run
    and the growth rate on the way up.
    """
    values = read_params(params)
    if amplitude_loop and not all(name in values for name in AMPLITUDE_NAMES):
        raise ModelError(f"{params} holds no amplitude block parameters ({', '.join(AMPLITUDE_NAMES)})")
    if not (math.isfinite(excess) and excess > -1 and math.isfinite(seed) and seed > 0):
        raise ModelError(f"excess {excess} and seed {seed} must be numbers, the excess above -1 and the seed above 0")
    ictl_q = (1 + excess) * sustaining_ictl_q(values)
    plusargs = _controls(ictl_f, ictl_q)
    plusargs.update(stop=f"{stop:.12e}", every=STARTUP_EVERY, amp_enable=int(amplitude_loop))
    if burst:
        from .linear import pole, response

        scale4 = ictl_q / values["ta4_ictl"]
        scale3 = 1.0 if ictl_f is None else ictl_f / values["ta3_ictl"]
        w0 = math.sqrt(values["ta1_g"] * values["ta2_g"] * (1 + scale3 * values["ta3_g"] * values["r_s1"])
                       / (values["c1"] * values["c2"]))
        burst_freq = abs(pole(values, complex(-w0 / 4, w0), False, scale4, scale3)) / (2 * math.pi)
        gain = abs(response(values, burst_freq, scale4, scale3))
        plusargs.update(burst=f"{seed / gain:.12e}", burst_freq=f"{burst_freq:.12e}", edge=f"{BURST_TIME:.12e}")
    else:
        plusargs.update(seed=f"{seed:.12e}", edge=f"{1e-3:.12e}")
    with _workdir(workdir) as folder:
        out_path = Path(folder) / "osc.txt"
        out_path.unlink(missing_ok=True)
        plusargs["out"] = out_path
        _simulate(sim, build_dir, "genshade_osc", params, plusargs)
        rows = _table(out_path, 4, "genshade_osc")

    t, mode, out, quadrature = rows.T
    rises = np.nonzero(np.diff(mode) > 0.5)[0]
    if len(rises) != 1:
        raise ModelError(f"genshade_osc raised osc {len(rises)} times")
    edge = t[rises[0] + 1]
    try:
        result = measure_startup(t, out, edge, growth_band=(0.02, 0.2))
        settle = t[-1] - 0.1 * (t[-1] - edge)
        f_osc, _ = measure_frequency(t, out, settle=settle)
        out_swing = measure_swing(t, out, f_osc, settle=settle)
        q_swing = measure_swing(t, quadrature, f_osc, settle=settle)
    except MeasureError as error:
        raise ModelError(f"start-up of the model on {params}: {error}") from None
    return {
        "startup_ms": 1e3 * result.time,
        "growth_per_s": result.growth_per_s,
        "f_osc_hz": f_osc,
        "amp_out_mv": 1e3 * out_swing.peak,
        "amp_q_mv": 1e3 * q_swing.peak,
        "ictl_q_na": 1e9 * ictl_q,
    }


def check(sim, build_dir, params, bench="genshade_check"):
    """Runs a self-check (genshade_check or genshade_osc_check) on a parameter file and returns its printout; raises on a failed point."""
    if bench not in ("genshade_check", "genshade_osc_check"):
        raise ModelError(f"{bench} is not a self-check")
    # Verilator's own report lines start with "- "
    output = "".join(line for line in _simulate(sim, build_dir, bench, params, {}).splitlines(True)
                     if not line.startswith("- "))
    if f"{bench}: PASS" not in output:
        raise ModelError(f"{bench} in {sim} on {params} did not pass:\n{output}")
    return output


def linear_figures(paths, without):
    from .linear import oscillator

    for path in paths:
        values = read_params(path)
        for name in without:
            if name not in values:
                raise ModelError(f"{path} has no parameter {name}")
            values[name] = 0.0
        f_filter, f_osc, a2 = oscillator(values)
        print(f"{path}: filter {f_filter:.2f} Hz, oscillator {f_osc:.2f} Hz ({100 * (f_osc / f_filter - 1):+.2f}%), "
              f"sustaining A2 {a2:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.run", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    def add(name, params=True, controls=False):
        command = commands.add_parser(name)
        command.add_argument("--sim", required=True, choices=SIMULATORS)
        command.add_argument("--build", required=True, type=Path)
        if params:
            command.add_argument("--params", required=True, type=Path)
        if controls:
            command.add_argument("--ictl-f", type=float)
            command.add_argument("--ictl-q", type=float)
            command.add_argument("--workdir", type=Path)
        return command

    linear_command = commands.add_parser("linear", help="the filter's natural frequency and the oscillator's, from the linear equations")
    linear_command.add_argument("params", nargs="+", type=Path)
    linear_command.add_argument("--without", nargs="*", default=[], metavar="NAME",
                                help="parameters set to zero first, to show what each contributes")
    add("build", params=False)
    add("check")
    add("osc-check")
    startup_command = add("startup", controls=True)
    startup_command.add_argument("--amplitude", type=Path, help="amplitude block parameters to add to --params")
    startup_command.add_argument("--excess", type=float, default=EXCESS, help="A2 - 1 that ictl_q is set to")
    startup_command.add_argument("--seed", type=float, default=SEED, help="amplitude at out before the edge (V)")
    startup_command.add_argument("--seed-on-c2", dest="seed_on_c2", action="store_true",
                                 help="put the seed on C2 at the edge instead of ringing the filter up to it")
    startup_command.add_argument("--stop", type=float, default=STARTUP_STOP)
    add("centre", controls=True)
    thd_command = add("thd", controls=True)
    thd_command.add_argument("--freq", required=True, type=float)
    thd_command.add_argument("--amplitude", required=True, type=float)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "linear":
            linear_figures(arguments.params, arguments.without)
        elif arguments.command == "build":
            build(arguments.sim, arguments.build)
        elif arguments.command == "check":
            print(check(arguments.sim, arguments.build, arguments.params), end="")
        elif arguments.command == "osc-check":
            print(check(arguments.sim, arguments.build, arguments.params, "genshade_osc_check"), end="")
        elif arguments.command == "startup":
            if arguments.ictl_q is not None:
                raise ModelError("the start-up sets ictl_q from --excess")
            with _workdir(arguments.workdir) as folder:
                params = arguments.params
                if arguments.amplitude is not None:
                    params = with_amplitude(params, arguments.amplitude, Path(folder) / "startup.params")
                figures = startup(arguments.sim, arguments.build, params, arguments.ictl_f, arguments.excess,
                                  arguments.seed, arguments.stop, folder, burst=not arguments.seed_on_c2)
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
        elif arguments.command == "centre":
            result = centre(arguments.sim, arguments.build, arguments.params, arguments.ictl_f, arguments.ictl_q,
                            arguments.workdir)
            print(f"fc_hz = {result.fc_hz:.6g}")
            print(f"q = {result.q:.6g}")
            print(f"peak_db = {20 * math.log10(result.peak_gain):.6g}")
        else:
            value = thd(arguments.sim, arguments.build, arguments.params, arguments.freq, arguments.amplitude,
                        arguments.ictl_f, arguments.ictl_q, arguments.workdir)
            print(f"thd_pct = {value:.6g}")
    except ModelError as error:
        print(f"model.run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
