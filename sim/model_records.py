#!/usr/bin/env python3
"""Records on the real-number model: tuning along the Q-hold law, THD against amplitude, and speed."""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import threading
import time
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.errors import MeasureError  # noqa: E402
from meas.law import control_current, q_hold  # noqa: E402
from meas.tuning import q_drift  # noqa: E402
from model import run as model  # noqa: E402
from model.run import ModelError  # noqa: E402

CONFIGURATION = "signoff/genshade.toml"
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_r_low_c_high", "ff_hot_r_high_c_low", "fs_room", "sf_hot_low_supply"]
BUILDS = {sim: ROOT / "build" / "model" / sim for sim in model.SIMULATORS}

TUNING_CORNERS = ["tt", "ss_cold", "ff_hot"]
TUNING_POINTS = np.geomspace(500.0, 2000.0, 16)
TUNING_RANGE = (800.0, 1600.0)
# the tuning bench's nominal setting, the law's 1 kHz point, whose Q is the drift's reference
TUNING_NOMINAL = 1000.0
Q_TARGET = 2.0
# Icarus repeats, taken in turn from the corners that ran
TUNING_REPEATS = [0, 8, 15]
AGREEMENT = 1e-3

# transistor tuning bench at each corner, from the datasheet's control law section
DATASHEET_TUNING = {
    "tt": dict(f_core=785.0, q_core=2.16, low=790.0, high=1764.0, drift="3.9%", q_span="2.05 to 2.18"),
    "ss_cold": dict(f_core=676.0, q_core=2.11, low=781.0, high=1779.0, drift="-", q_span="2.10 to 2.13"),
    "ff_hot": dict(f_core=989.0, q_core=2.32, low=995.0, high=1577.0, drift="-", q_span=None),
}

THD_AMPLITUDES_MV = [10, 20, 50, 100, 150, 200]
THD_REPEAT_MV = 50
# Both simulators run the same real arithmetic, so THD is held to the centre's agreement with a
# floor for the smallest figures.
THD_FLOOR_PCT = 1e-4
BENCH_MINUTES = 20

FIGURE_SIZE = (8, 5)
DPI = 100


class RecordError(RuntimeError):
    """A run that a record needs is missing or failed."""


# runs behind the records

def today():
    return datetime.now(timezone.utc).date().isoformat()


def commit():
    """The project's commit, marked where files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              timeout=60).stdout.strip()
        # the records and pictures that these commands write do not count as changes
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":!doc/records", ":!doc/*.png"], cwd=ROOT,
                               capture_output=True, text=True, timeout=60).stdout.strip()
    except (FileNotFoundError, subprocess.TimeoutExpired):
        raise RecordError("cannot run git to name the commit") from None
    if not head:
        raise RecordError("git names no commit")
    return f"commit {head}" + (" with local changes" if dirty else "")


def params_of(folder, corner):
    """The model bench's parameter file at a corner, with the date and netlist of its run."""
    run = Path(folder) / corner / "spec" / "model" / corner
    path = run / "model.params"
    if not path.is_file():
        log = Path(folder) / f"{corner}.log"
        reason = [line for line in (log.read_text(errors="replace").splitlines() if log.is_file() else [])
                  if line.startswith(f"model {corner}: ")]
        if reason:
            raise RecordError(f"the model bench wrote no parameters at {corner}: {reason[0].split(': ', 1)[1]}")
        raise RecordError(f"no {path}: run make model-params first")
    model.read_params(path)
    date = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).date().isoformat()
    cells = run / "cells.spice"
    if not cells.is_file():
        raise RecordError(f"no {cells}, so the netlist of the model bench's run is unknown")
    netlist = "extracted ddta" if "* ddta, extracted by Magic" in cells.read_text(errors="replace") else "schematic ddta"
    return dict(path=path, date=date, netlist=netlist)


def describe_params(runs):
    """One phrase naming the model bench's runs behind a record."""
    dates = sorted({run["date"] for run in runs.values()})
    netlists = ", ".join(sorted({run["netlist"] for run in runs.values()}))
    date = dates[0] if len(dates) == 1 else f"{dates[0]} to {dates[-1]}"
    return f"{CONFIGURATION}, bench model at {', '.join(runs)} ({netlists}, run {date})"


def tool_version(command):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        raise RecordError(f"cannot run {command[0]}") from None
    lines = (done.stdout + done.stderr).strip().splitlines()
    if not lines:
        raise RecordError(f"{' '.join(command)} printed nothing")
    return lines[0].strip()


def built():
    for sim, folder in BUILDS.items():
        if not (folder / "built").is_file():
            raise RecordError(f"no {sim} build in {folder}: run make model first")


def agree(a, b, floor=0.0):
    return abs(a - b) <= max(AGREEMENT * abs(b), floor)


# transistor THD bench

def read_figure(values, row, where):
    """One row's figure at one place from the values.csv of signoff sim."""
    try:
        with open(values, newline="") as table:
            rows = [line for line in csv.DictReader(table) if line.get("row") == row and line.get("where") == where]
    except OSError as error:
        raise RecordError(f"cannot read {values}: {error.strerror}") from None
    if len(rows) != 1:
        raise RecordError(f"{values} holds {len(rows)} {row} rows at {where}, expected one")
    try:
        value = float(rows[0]["value"])
    except (TypeError, ValueError):
        raise RecordError(f"{values}: {row} at {where} is '{rows[0].get('value')}', not a number") from None
    if not (math.isfinite(value) and value >= 0):
        raise RecordError(f"{values}: {row} at {where} is {value}")
    return value


def thd_bench(corner, out):
    """The thd bench at one corner without the v1 shifts, as (thd_pct, run date, seconds)."""
    out = Path(out)
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    log = out.parent / f"{out.name}.log"
    command = ["signoff", "sim", CONFIGURATION, "thd", "--corner", corner, "--at", "v1_shift=0", "--out", str(out)]
    start = time.monotonic()
    try:
        with open(log, "w") as text:
            subprocess.run(command, cwd=ROOT, stdout=text, stderr=subprocess.STDOUT, timeout=60 * BENCH_MINUTES)
    except FileNotFoundError:
        raise RecordError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RecordError(f"the thd bench at {corner} ran over {BENCH_MINUTES} minutes; see {log}") from None
    seconds = time.monotonic() - start
    # A missed row exits 1 with its figure written, so the figure in values.csv decides.
    values = out / "spec" / "values.csv"
    if not values.is_file():
        raise RecordError(f"the thd bench at {corner} wrote no {values}; see {log}")
    where = f"{corner} v1_shift=0.0"
    value = read_figure(values, "thd", where)
    cells = out / "spec" / "thd" / where.replace(" ", "_").replace("=", "_") / "cells.spice"
    if not cells.is_file():
        raise RecordError(f"no {cells}, so the netlist of the thd run is unknown")
    netlist = "extracted ddta" if "* ddta, extracted by Magic" in cells.read_text(errors="replace") else "schematic ddta"
    # ngspice starts once its command line is written and ends with its log
    ngspice = (cells.parent / "run.log").stat().st_mtime - (cells.parent / "run.log.cmd").stat().st_mtime
    return dict(thd_pct=value, seconds=seconds, ngspice_seconds=ngspice, netlist=netlist, log=log)


# tuning

def law_point(params, values, core, setting):
    a1, a2 = q_hold(setting, core.fc_hz, core.q, Q_TARGET)
    ictl_f, clipped_f = control_current(a1, values["ta3_g"], values["r_s1"], values["ta3_ro"], values["ta3_ictl"])
    ictl_q, clipped_q = control_current(a2, values["ta4_g"], values["r_s2"], values["ta4_ro"], values["ta4_ictl"])
    result = model.centre("verilator", BUILDS["verilator"], params, ictl_f=ictl_f, ictl_q=ictl_q)
    return dict(setting=setting, a1=a1, a2=a2, ictl_f=ictl_f, ictl_q=ictl_q,
                clipped=("f" if clipped_f else "") + ("q" if clipped_q else ""), fc=result.fc_hz, q=result.q)


def tuning_corner(params):
    values = model.read_params(params)
    core = model.centre("verilator", BUILDS["verilator"], params, ictl_f=0.0, ictl_q=0.0)
    bench = model.centre("verilator", BUILDS["verilator"], params)
    nominal = law_point(params, values, core, TUNING_NOMINAL)
    points = [law_point(params, values, core, setting) for setting in TUNING_POINTS]

    # settings held at zero current on both stages repeat one centre, which q_drift refuses
    distinct, seen = [], set()
    for point in sorted(points + [nominal], key=lambda point: point["setting"]):
        key = (point["ictl_f"], point["ictl_q"])
        if key not in seen:
            seen.add(key)
            distinct.append((point["fc"], point["q"]))
    try:
        drift, q_low, q_high = q_drift(distinct, *TUNING_RANGE, nominal["q"])
        drift_note = None
    except MeasureError as error:
        drift = q_low = q_high = None
        drift_note = str(error)
    return dict(core=core, bench=bench, ictl=(values["ta3_ictl"], values["ta4_ictl"]), nominal=nominal,
                points=points, drift=drift, q_low=q_low, q_high=q_high, drift_note=drift_note)


def tuning(args):
    built()
    runs, results, failures = {}, {}, []
    for corner in TUNING_CORNERS:
        try:
            runs[corner] = params_of(args.params, corner)
            print(f"== tuning at {corner}", flush=True)
            results[corner] = tuning_corner(runs[corner]["path"])
        except (RecordError, ModelError, MeasureError) as error:
            failures.append(f"{corner}: {error}")
            print(f"model_records: tuning at {corner}: {error}", file=sys.stderr)

    repeats = []
    for number, index in enumerate(TUNING_REPEATS if results else []):
        corner = list(results)[number % len(results)]
        point = results[corner]["points"][index]
        start = time.monotonic()
        try:
            result = model.centre("icarus", BUILDS["icarus"], runs[corner]["path"], point["ictl_f"], point["ictl_q"])
        except ModelError as error:
            failures.append(f"Icarus repeat at {corner}: {error}")
            continue
        same = agree(result.fc_hz, point["fc"]) and agree(result.q, point["q"])
        repeats.append((corner, point, result, time.monotonic() - start, same))
        if not same:
            failures.append(f"Icarus and Verilator differ by more than {100 * AGREEMENT:g}% at {corner}, "
                            f"{point['setting']:.0f} Hz")

    verilator = tool_version(["verilator", "--version"])
    icarus = tool_version(["iverilog", "-V"])
    lines = [f"# run: {describe_params(runs) if runs else 'no model bench run'}; "
             f"model centre along the Q-hold law by sim/model_records.py tuning on {today()}, "
             f"{verilator}, three points repeated in {icarus.split('(')[0].strip()}, {commit()}"]
    lines += [
        "# Centre and Q of the model (model.run.centre) at the control currents of the Q-hold law for Q = 2,",
        "# 16 settings from 0.5 to 2 kHz. f_core and Q_core are the model's own with both currents at zero.",
        "# A1 and A2 are the law's, and each current is A / (g (r_s || r_o)) times the current at which",
        "# the TA curve was taken. clipped names the stage (f, q) whose law asks for a negative A, whose",
        "# current is then zero. The transistor tuning bench was not run for this record: its figures are",
        "# the datasheet's, from the tuning runs of 2026-12-24 on the extracted ddta.",
        "",
        f"# {'corner':8s} {'setting_hz':>10s} {'a1':>7s} {'a2':>7s} {'ictl_f_na':>9s} {'ictl_q_na':>9s} "
        f"{'clipped':>7s} {'centre_hz':>9s} {'q':>6s}",
    ]
    for corner, result in results.items():
        for point in sorted(result["points"] + [result["nominal"]], key=lambda point: point["setting"]):
            lines.append(f"{corner:10s} {point['setting']:10.1f} {point['a1']:7.3f} {point['a2']:7.3f} "
                         f"{1e9 * point['ictl_f']:9.3f} {1e9 * point['ictl_q']:9.3f} {point['clipped'] or '-':>7s} "
                         f"{point['fc']:9.1f} {point['q']:6.3f}" + ("  nominal" if point is result["nominal"] else ""))

    lines += ["", "# summary, model against the transistor tuning bench (datasheet, control law section)",
              f"# {'corner':8s} {'side':11s} {'f_core_hz':>9s} {'q_core':>6s} {'q_nominal':>9s} {'lowest_hz':>9s} "
              f"{'highest_hz':>10s} {'q_drift':>8s}"]
    for corner in TUNING_CORNERS:
        if corner not in results:
            lines.append(f"# {corner:8s} model not run: {next(f for f in failures if f.startswith(corner)).split(': ', 1)[1]}")
            continue
        result, sheet = results[corner], DATASHEET_TUNING[corner]
        centres = [point["fc"] for point in result["points"]]
        drift = f"{result['drift']:.1f}%" if result["drift"] is not None else "-"
        lines.append(f"# {corner:8s} {'model':11s} {result['core'].fc_hz:9.1f} {result['core'].q:6.3f} "
                     f"{result['nominal']['q']:9.3f} {min(centres):9.1f} {max(centres):10.1f} {drift:>8s}")
        lines.append(f"# {corner:8s} {'transistors':11s} {sheet['f_core']:9.0f} {sheet['q_core']:6.2f} {'-':>9s} "
                     f"{sheet['low']:9.0f} {sheet['high']:10.0f} {sheet['drift']:>8s}")
    lines.append("")
    for corner, result in results.items():
        sheet = DATASHEET_TUNING[corner]
        lines.append(f"# {corner}: model f_core {100 * (result['core'].fc_hz / sheet['f_core'] - 1):+.1f}% and "
                     f"Q_core {100 * (result['core'].q / sheet['q_core'] - 1):+.1f}% against the transistors")
        if result["drift"] is not None:
            lines.append(f"# {corner}: model Q {result['q_low']:.3f} at 0.8 kHz and {result['q_high']:.3f} at 1.6 kHz, "
                         f"against {result['nominal']['q']:.3f} at the law's 1 kHz setting")
        else:
            lines.append(f"# {corner}: model q_drift not measured, {result['drift_note']}")
        inside = [point["q"] for point in result["points"] if TUNING_RANGE[0] <= point["fc"] <= TUNING_RANGE[1]]
        if sheet["q_span"] and inside:
            lines.append(f"# {corner}: model Q from {min(inside):.3f} to {max(inside):.3f} within 0.8 to 1.6 kHz, "
                         f"{'falling' if result['points'][-1]['q'] < result['nominal']['q'] else 'rising'} with the "
                         f"centre; transistors {sheet['q_span']} along their sweep")
        lines.append(f"# {corner}: at the model bench's own currents (ictl_f {1e9 * result['ictl'][0]:.3f} nA, "
                     f"ictl_q {1e9 * result['ictl'][1]:.3f} nA) the model gives {result['bench'].fc_hz:.1f} Hz, "
                     f"Q {result['bench'].q:.3f}")
    lines += [
        "# The datasheet gives no q_drift at ss_cold, where Q stays from 2.10 to 2.13 along its sweep, nor at",
        "# ff_hot, where its sweep starts at 995 Hz. Its sweep aims at 780 Hz to 1.7 kHz, this one at 0.5 to",
        "# 2 kHz, so the highest centres differ by the sweeps' ends. At ff_hot the transistor TA3 and TA4 keep",
        "# a g with no control current (A1 about 0.22 at 1 fA), which the model's proportional law does not",
        "# know: its f_core at ff_hot is the core's alone.",
    ]
    lines += ["", "# Icarus repeats (centre_hz, q in Icarus against Verilator)"]
    for corner, point, result, seconds, same in repeats:
        lines.append(f"# {corner:8s} {point['setting']:7.1f} Hz: {result.fc_hz:.2f} Hz, Q {result.q:.4f} against "
                     f"{point['fc']:.2f} Hz, Q {point['q']:.4f} ({'agree' if same else 'DIFFER'} to "
                     f"{100 * AGREEMENT:g}%, {seconds:.0f} s)")
    write_record(Path(args.out) / "records" / "model_tuning.txt", lines, failures)
    if results:
        draw_tuning(results, runs, Path(args.out) / "model_tuning.png")
    for failure in failures:
        print(f"model_records: {failure}", file=sys.stderr)
    return 1 if failures else 0


def draw_tuning(results, runs, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=FIGURE_SIZE)
    for corner, result in results.items():
        settings = [point["setting"] for point in result["points"]]
        left.plot(settings, [point["fc"] for point in result["points"]], "o-", markersize=3, label=corner)
        right.plot([point["fc"] for point in result["points"]], [point["q"] for point in result["points"]], "o-",
                   markersize=3, label=corner)
    left.plot(TUNING_POINTS, TUNING_POINTS, ":", color="0.4", label="law's target")
    right.axhline(Q_TARGET, linestyle=":", color="0.4", label="law's target")
    for axes in (left, right):
        axes.axvspan(*TUNING_RANGE, color="0.92", zorder=0)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
    left.set_xscale("log")
    left.set_yscale("log")
    left.set_xlabel("setting (Hz)")
    left.set_ylabel("centre reached (Hz)")
    left.set_title("Centre along the Q-hold law")
    right.set_xscale("log")
    right.set_xlabel("centre reached (Hz)")
    right.set_ylabel("Q")
    right.set_title("Q along the Q-hold law")
    for axes in (left, right):
        axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
        axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axes.set_xticks([500, 800, 1000, 1600, 2000])
    left.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    left.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    left.set_yticks([500, 800, 1000, 1600, 2000])
    caption = f"real-number model in Verilator on the parameters of {describe_params(runs)}; drawn {today()}"
    finish(pyplot, figure, caption, path)


def finish(pyplot, figure, caption, path):
    sys.path.insert(0, str(ROOT / "doc"))
    import curves

    curves.finish(pyplot, figure, caption, path, generator="sim/model_records.py", caption_size=7)


# THD against amplitude

def ta2_limit(values, centre):
    """Input amplitude at which TA2's input reaches the edge of its fitted curve, to first order.

    At the centre TA2 charges C2 with vo, so its input swings vo w0 C2 / g2 with
    w0 C2 / g2 = sqrt((1 + A1) g1 C2 / (g2 C1)), the largest of the four TA inputs.
    """
    a1 = values["ta3_g"] * values["r_s1"] * values["ta3_ro"] / (values["r_s1"] + values["ta3_ro"])
    swing = math.sqrt((1 + a1) * values["ta1_g"] * values["c2"] / (values["ta2_g"] * values["c1"]))
    return values["ta2_umax"] / (swing * centre.peak_gain), swing


def thd_model(params):
    centre = model.centre("verilator", BUILDS["verilator"], params)
    points = [(amplitude, model.thd("verilator", BUILDS["verilator"], params, centre.fc_hz, amplitude / 1e3))
              for amplitude in THD_AMPLITUDES_MV]
    start = time.monotonic()
    repeat = model.thd("icarus", BUILDS["icarus"], params, centre.fc_hz, THD_REPEAT_MV / 1e3)
    limit, swing = ta2_limit(model.read_params(params), centre)
    return dict(centre=centre, points=points, repeat=repeat, repeat_seconds=time.monotonic() - start,
                limit=limit, swing=swing)


def thd(args):
    built()
    runs_folder = Path(args.runs)

    # The transistor runs go one at a time beside the model, so two simulations run at once.
    transistors = {}

    def transistor_runs():
        for corner in CORNERS:
            print(f"== thd bench at {corner}", flush=True)
            try:
                transistors[corner] = thd_bench(corner, runs_folder / corner)
            except RecordError as error:
                transistors[corner] = error

    worker = threading.Thread(target=transistor_runs)
    worker.start()

    runs, models, failures = {}, {}, []
    for corner in CORNERS:
        try:
            runs[corner] = params_of(args.params, corner)
            print(f"== model THD at {corner}", flush=True)
            models[corner] = thd_model(runs[corner]["path"])
        except (RecordError, ModelError) as error:
            models[corner] = error
            failures.append(f"model at {corner}: {error}")
    worker.join()
    for corner in CORNERS:
        if isinstance(transistors.get(corner), RecordError):
            failures.append(f"transistors at {corner}: {transistors[corner]}")

    dates = sorted({datetime.fromtimestamp(run["log"].stat().st_mtime, timezone.utc).date().isoformat()
                    for run in transistors.values() if isinstance(run, dict)})
    netlists = sorted({run["netlist"] for run in transistors.values() if isinstance(run, dict)})
    transistor_run = (f"{CONFIGURATION}, bench thd at v1_shift=0 at "
                      f"{', '.join(corner for corner in CORNERS if isinstance(transistors.get(corner), dict))} "
                      f"({', '.join(netlists)}, run {', '.join(dates)})"
                      if dates else "no thd bench run")
    ran = [corner for corner in CORNERS if isinstance(models[corner], dict)]
    measured = [corner for corner in CORNERS if isinstance(transistors.get(corner), dict)]
    lines = [f"# run: genshade.toml, bench model at {len(ran)} of 7 corners, bench thd at {len(measured)} of 7 "
             f"({', '.join(netlists) or 'no netlist'}), {', '.join(sorted(set(dates) | {today()}))}; model in Verilator"]
    lines += [
        f"# Model: {describe_params(runs) if runs else 'no model bench run'}; model.run.centre, then model.run.thd",
        f"# at that centre, in Verilator on {today()}, with one point a corner repeated in Icarus. Transistors:",
        f"# {transistor_run}, at its own centre. Records written at {commit()}.",
        "# Both are at the nominal setting. The thd bench ran without the v1 shifts of the thd_v1_shifted row,",
        "# and only at 50 mV. Every fitted TA curve ends at its umax, beyond which the model holds the",
        "# current flat, so above the amplitude listed under limit_mv (TA2's input at umax, to first order)",
        "# the model's THD rests on that clamp rather than on a fitted curve.",
        "",
        "# corner amplitude_mv thd_pct [transistors]",
    ]
    for corner in CORNERS:
        result = models[corner]
        if isinstance(result, dict):
            lines.append(f"# {corner}: model centre {result['centre'].fc_hz:.1f} Hz, Q {result['centre'].q:.3f}, "
                         f"TA2 input {result['swing']:.2f} times out, limit_mv {1e3 * result['limit']:.0f}")
            lines += [f"{corner} {amplitude} {value:.4f}" for amplitude, value in result["points"]]
        else:
            lines.append(f"# {corner}: model not run: {result}")
        run = transistors.get(corner)
        if isinstance(run, dict):
            lines.append(f"{corner} {THD_REPEAT_MV} {run['thd_pct']:.4f} transistors")
        else:
            lines.append(f"# {corner}: transistors not run: {run}")

    lines += ["", f"# Icarus repeats at {THD_REPEAT_MV} mV (thd_pct in Icarus against Verilator)"]
    for corner in CORNERS:
        result = models[corner]
        if not isinstance(result, dict):
            continue
        verilator = dict(result["points"])[THD_REPEAT_MV]
        same = agree(result["repeat"], verilator, THD_FLOOR_PCT)
        lines.append(f"# {corner}: {result['repeat']:.5f} against {verilator:.5f} "
                     f"({'agree' if same else 'DIFFER'} to {100 * AGREEMENT:g}%, {result['repeat_seconds']:.0f} s)")
        if not same:
            failures.append(f"Icarus and Verilator THD differ at {corner}")
    record = write_record(Path(args.out) / "records" / "model_thd.txt", lines, failures)

    if any(isinstance(result, dict) for result in models.values()):
        drawn = subprocess.run([sys.executable, str(ROOT / "doc" / "curves.py"), "--thd-only", "--thd-record",
                                str(record), "--out", str(args.out)])
        if drawn.returncode != 0:
            failures.append("doc/curves.py could not draw the THD curve")
    for failure in failures:
        print(f"model_records: {failure}", file=sys.stderr)
    return 1 if failures else 0


# speed

def write_record(record, lines, failures):
    if failures:
        lines = lines + ["", "# failed"] + [f"# {failure}" for failure in failures]
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines + [""]))
    print(f"wrote {record}")
    return record


def timed(work):
    start = time.monotonic()
    value = work()
    return value, time.monotonic() - start


def speed(args):
    built()
    run = params_of(args.params, "tt")
    params = run["path"]
    load = os.getloadavg()[0]

    times = {}
    for sim in model.SIMULATORS:
        print(f"== model in {sim}", flush=True)
        centre, centre_seconds = timed(lambda: model.centre(sim, BUILDS[sim], params))
        value, thd_seconds = timed(lambda: model.thd(sim, BUILDS[sim], params, centre.fc_hz, THD_REPEAT_MV / 1e3))
        times[sim] = dict(centre=centre, thd=value, centre_seconds=centre_seconds, thd_seconds=thd_seconds)

    print("== thd bench on transistors", flush=True)
    transistors = thd_bench("tt", Path(args.runs) / "tt")

    total = {sim: entry["centre_seconds"] + entry["thd_seconds"] for sim, entry in times.items()}
    lines = [
        f"# run: {CONFIGURATION} at tt on {today()}: model on the parameters of {describe_params({'tt': run})}, "
        f"in {tool_version(['iverilog', '-V']).split('(')[0].strip()} and {tool_version(['verilator', '--version'])}; "
        f"transistors by signoff sim, bench thd at v1_shift=0 ({transistors['netlist']}); {commit()}; nothing else was run",
        "# One THD point, 50 mV peak at the filter's own centre, each side finding that centre first.",
        "# model: model.run.centre (a coarse and a fine multi-tone sweep), then model.run.thd, on the",
        "# prebuilt binaries of make model, so no build is timed. transistors: the whole signoff sim command,",
        "# which prepares the netlist, runs ngspice on the thd bench (an AC sweep for the centre, then a 12 ms",
        "# transient) and its post script; ngspice_s is ngspice's share, from its run folder's file times",
        "# (1 s resolution). The three ran one after another while other work shared the machine, with a",
        f"# 1-minute load average of {load:.1f} on {os.cpu_count()} cores when the record started.",
        "",
        f"# {'side':14s} {'centre_s':>8s} {'thd_s':>7s} {'total_s':>8s} {'ngspice_s':>9s} {'centre_hz':>9s} {'thd_pct':>8s}",
    ]
    for sim, entry in times.items():
        lines.append(f"{'model_' + sim:16s} {entry['centre_seconds']:8.1f} {entry['thd_seconds']:7.1f} "
                     f"{total[sim]:8.1f} {'-':>9s} {entry['centre'].fc_hz:9.1f} {entry['thd']:8.4f}")
    lines.append(f"{'transistors':16s} {'-':>8s} {'-':>7s} {transistors['seconds']:8.1f} "
                 f"{transistors['ngspice_seconds']:9.0f} {'-':>9s} {transistors['thd_pct']:8.4f}")
    lines += ["", "# transistors' total over the model's total"]
    lines += [f"ratio_{sim} {transistors['seconds'] / total[sim]:.1f}" for sim in model.SIMULATORS]
    for sim in model.SIMULATORS:
        print(f"{sim}: {total[sim]:.1f} s, transistors {transistors['seconds']:.1f} s, "
              f"ratio {transistors['seconds'] / total[sim]:.1f}")
    write_record(Path(args.out) / "records" / "model_speed.txt", lines, [])
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("tuning", "thd", "speed"):
        command = commands.add_parser(name)
        command.add_argument("--params", required=True, help="folder of make model-params")
        command.add_argument("--out", required=True, help="folder of the PNGs, with records/ below it")
        if name != "tuning":
            command.add_argument("--runs", required=True, help="folder for the transistor runs")
    args = parser.parse_args(argv)
    try:
        return dict(tuning=tuning, thd=thd, speed=speed)[args.command](args)
    except (RecordError, ModelError, MeasureError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
