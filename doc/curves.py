#!/usr/bin/env python3
"""Draws the datasheet's curves from the runs of make datasheet-runs: python3 doc/curves.py --runs DIR --out DIR"""

import argparse
import math
import re
import sys
from datetime import datetime
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.centre import centre  # noqa: E402
from meas.errors import MeasureError  # noqa: E402
from meas.raw import RawError, find_plot, find_plots, read_raw, vector  # noqa: E402

CONFIGURATION = "genshade"
FC_CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_r_low_c_high", "ff_hot_r_high_c_low", "fs_room", "sf_hot_low_supply"]
TUNING_CORNERS = ["tt", "ss_cold", "ff_hot"]
THD_RECORD = ROOT / "doc" / "records" / "model_thd.txt"
OSC_TUNING_RECORD = ROOT / "doc" / "records" / "osc_tuning.txt"

# the noise row's band
NOISE_BAND = (100.0, 10e3)

# 800 x 500 pixels
FIGURE_SIZE = (8, 5)
DPI = 100


class CurveError(Exception):
    """A run or record that a curve needs is missing or cannot be read."""


# run folders

def run_folder(runs, bench, corner):
    """The folder that signoff sim --out RUNS/BENCH/CORNER leaves for one bench at one corner."""
    folder = Path(runs) / bench / corner / "spec" / bench / corner
    if not folder.is_dir():
        raise CurveError(f"no run folder {folder}: run make datasheet-runs first")
    return folder


def raw_of(folder, bench):
    path = folder / f"{bench}.raw"
    if not path.is_file():
        raise CurveError(f"no raw file {path}: the run did not finish")
    try:
        return path, read_raw(path)
    except RawError as error:
        raise CurveError(str(error)) from None


def run_date(path):
    """Date of an ngspice raw file, from its first Date line, as YYYY-MM-DD."""
    with open(path, "rb") as raw:
        for _ in range(20):
            line = raw.readline().decode("latin-1").strip()
            if line.lower().startswith("date:"):
                text = " ".join(line[5:].split())
                try:
                    return datetime.strptime(text, "%a %b %d %H:%M:%S %Y").date().isoformat()
                except ValueError:
                    raise CurveError(f"{path}: cannot read the date '{text}'") from None
    raise CurveError(f"{path}: no Date line in its header")


def netlist_of(folder):
    """Whether the run simulated the drawn ddta or its schematic."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise CurveError(f"no cells.spice in {folder}, so the netlist of the run is unknown")
    return "extracted ddta" if "* ddta, extracted by Magic" in path.read_text(errors="replace") else "schematic ddta"


def describe(bench, corners, dates, netlists):
    netlist = ", ".join(sorted(set(netlists)))
    days = sorted(set(dates))
    date = days[0] if len(days) == 1 else f"{days[0]} to {days[-1]}"
    return f"{CONFIGURATION}, bench {bench}, {netlist}, {', '.join(corners)}; run {date}"


# transistor data

def ac_response(runs, corner):
    folder = run_folder(runs, "fc", corner)
    path, plots = raw_of(folder, "fc")
    try:
        plot = find_plot(plots, "ac")
        freq = np.real(vector(plot, plot.scale))
        response = vector(plot, "v(out)")
        result = centre(freq, response)
    except (RawError, MeasureError) as error:
        raise CurveError(f"{path}: {error}") from None
    return dict(freq=freq, response=response, centre=result, date=run_date(path), netlist=netlist_of(folder))


_PRINTED = re.compile(r"^(ictl_f_na|ictl_q_na|a1)_(\d+)\s*=\s*([-+0-9.eE]+)\s*$")
_CORE = re.compile(r"^(f_core|f_low|f_high)\s*=\s*([-+0-9.eE]+)(\s|$)")


def tuning_log(text, where):
    """f_core, Q_core, and the control currents and A1 of each setting, as benches/tuning.sp prints them."""
    found, core = {}, {}
    for line in text.splitlines():
        match = _PRINTED.match(line.strip())
        if match:
            name, setting, value = match.groups()
            found.setdefault(int(setting), {})[name] = float(value)
        match = _CORE.match(line.strip())
        if match:
            core[match.group(1)] = float(match.group(2))
    missing = [name for name in ("f_core", "f_low", "f_high") if name not in core]
    if missing:
        raise CurveError(f"{where}: no {', '.join(missing)} for the core alone")
    if not 0 < core["f_low"] < core["f_core"] < core["f_high"]:
        raise CurveError(f"{where}: the core's band edges {core['f_low']:g} and {core['f_high']:g} Hz do not bracket {core['f_core']:g} Hz")
    core = dict(f_core=core["f_core"], q_core=core["f_core"] / (core["f_high"] - core["f_low"]))
    if not found:
        raise CurveError(f"{where}: no settings printed")
    settings = []
    for setting, values in found.items():
        missing = [name for name in ("ictl_f_na", "ictl_q_na", "a1") if name not in values]
        if missing:
            raise CurveError(f"{where}: setting {setting} Hz has no {', '.join(missing)}")
        if not all(math.isfinite(value) for value in values.values()):
            raise CurveError(f"{where}: setting {setting} Hz has a value that is not finite")
        settings.append(dict(setting=setting, **values))
    return core, settings


def tuning_sweep(runs, corner):
    folder = run_folder(runs, "tuning", corner)
    path, plots = raw_of(folder, "tuning")
    log = folder / "run.log"
    if not log.is_file():
        raise CurveError(f"no run.log in {folder}")
    core, settings = tuning_log(log.read_text(errors="replace"), log)
    try:
        sweeps = find_plots(plots, "ac")
    except RawError as error:
        raise CurveError(f"{path}: {error}") from None
    if len(sweeps) != len(settings):
        raise CurveError(f"{path}: {len(sweeps)} AC sweeps for {len(settings)} settings in its log")
    for setting, plot in zip(settings, sweeps):
        try:
            result = centre(np.real(vector(plot, plot.scale)), vector(plot, "v(out)"))
        except (RawError, MeasureError) as error:
            raise CurveError(f"{path}, setting {setting['setting']} Hz: {error}") from None
        setting.update(fc_hz=result.fc_hz, q=result.q)
    return dict(settings=settings, date=run_date(path), netlist=netlist_of(folder), **core)


def _integrated(plot, name):
    for key in (name, f"v({name})"):
        if key in plot.vectors:
            value = np.abs(plot.vectors[key])
            if len(value) == 1 and math.isfinite(value[0]):
                return float(value[0])
    raise CurveError(f"no single finite '{name}' in the integrated noise plot")


def noise_density(runs, corner="tt"):
    """Output noise density at out, and the centre gain that refers it to the input."""
    folder = run_folder(runs, "noise", corner)
    path, plots = raw_of(folder, "noise")
    try:
        gain = float(np.max(np.abs(vector(find_plot(plots, "ac"), "v(out)"))))
        spectrum = find_plot(plots, "noise")
        freq = np.real(vector(spectrum, spectrum.scale))
        density = np.abs(vector(spectrum, "onoise_spectrum"))
    except RawError as error:
        raise CurveError(f"{path}: {error}") from None
    summaries = [plot for plot in plots if plot.name.lower().startswith("integrated noise")]
    if len(summaries) != 1:
        raise CurveError(f"{path}: {len(summaries)} integrated noise plots, expected one")
    total = _integrated(summaries[0], "onoise_total")
    if not gain > 0:
        raise CurveError(f"{path}: the AC gain is zero")

    # The spectrum must integrate to ngspice's own total over the band, which also
    # proves that it is a density in V/sqrt(Hz) and not its square.
    band = (freq >= NOISE_BAND[0] * (1 - 1e-9)) & (freq <= NOISE_BAND[1] * (1 + 1e-9))
    if np.count_nonzero(band) < 10:
        raise CurveError(f"{path}: the spectrum holds {np.count_nonzero(band)} points from 100 Hz to 10 kHz")
    squared = density[band] ** 2
    integral = math.sqrt(float(np.sum((squared[1:] + squared[:-1]) / 2 * np.diff(freq[band]))))
    if not math.isclose(integral, total, rel_tol=0.03):
        raise CurveError(
            f"{path}: the spectrum integrates to {integral:.4g} V rms, the summary total is {total:.4g} V rms"
        )
    return dict(freq=freq, density=density, gain=gain, total=total, date=run_date(path), netlist=netlist_of(folder))


# model record

def read_thd_record(path):
    """THD against amplitude from the model's record, or None when there is no record yet.

    The first line is '# run: ...', naming the run that wrote it. Every other line that is
    neither blank nor a comment is 'corner amplitude_mv thd_pct' from the model, or
    'corner 50 thd_pct transistors' for a transistor point.
    """
    path = Path(path)
    if not path.exists():
        return None
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("# run:") or not lines[0][6:].strip():
        raise CurveError(f"{path}: the first line must be '# run: ...' naming the run")
    model, transistors = {}, {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path}, line {number}"
        if len(fields) not in (3, 4) or (len(fields) == 4 and fields[3] != "transistors"):
            raise CurveError(f"{where}: expected 'corner amplitude_mv thd_pct [transistors]', found '{line.strip()}'")
        try:
            amplitude, thd = float(fields[1]), float(fields[2])
        except ValueError:
            raise CurveError(f"{where}: amplitude and THD must be numbers, found '{line.strip()}'") from None
        if not (math.isfinite(amplitude) and amplitude > 0 and math.isfinite(thd) and thd >= 0):
            raise CurveError(f"{where}: amplitude must be positive and THD at least zero, found '{line.strip()}'")
        if len(fields) == 4:
            if fields[0] in transistors:
                raise CurveError(f"{where}: a second transistor point for {fields[0]}")
            transistors[fields[0]] = (amplitude, thd)
        else:
            model.setdefault(fields[0], []).append((amplitude, thd))
    if not model:
        raise CurveError(f"{path}: no model rows")
    for corner, points in model.items():
        amplitudes = [amplitude for amplitude, _ in points]
        if len(points) < 2 or len(set(amplitudes)) != len(amplitudes):
            raise CurveError(f"{path}: {corner} needs two or more distinct amplitudes")
        model[corner] = sorted(points)
    return dict(run=lines[0][6:].strip(), model=model, transistors=transistors)


# drawing

def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    return pyplot


def finish(pyplot, figure, caption, path, generator="doc/curves.py", caption_size=8):
    figure.text(0.5, 0.01, caption, ha="center", va="bottom", fontsize=caption_size, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)

    # a palette of 64 colours keeps each picture well under 100 kB
    from PIL import Image, PngImagePlugin

    note = PngImagePlugin.PngInfo()
    note.add_text("Software", f"generated by {generator}; do not edit")
    note.add_text("Source", caption)
    with Image.open(path) as image:
        picture = image.convert("RGB").quantize(colors=64)
    picture.save(path, optimize=True, pnginfo=note)
    print(f"wrote {path}")


def draw_ac(runs, out):
    data = {corner: ac_response(runs, corner) for corner in FC_CORNERS}
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    for corner, run in data.items():
        keep = (run["freq"] >= 100) & (run["freq"] <= 10e3)
        label = f"{corner}: {run['centre'].fc_hz:.0f} Hz, Q {run['centre'].q:.2f}"
        axes.semilogx(run["freq"][keep], 20 * np.log10(np.abs(run["response"][keep])), label=label)
    axes.set_xlim(100, 10e3)
    axes.set_ylim(-30, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("out / source (dB)")
    axes.set_title("AC response at the nominal setting")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower center")
    caption = describe("fc", ["seven corners"], [run["date"] for run in data.values()], [run["netlist"] for run in data.values()])
    finish(pyplot, figure, caption, Path(out) / "curve_ac.png")


def draw_tuning(runs, out):
    data = {corner: tuning_sweep(runs, corner) for corner in TUNING_CORNERS}
    pyplot = _pyplot()
    figure, (left, right) = pyplot.subplots(1, 2, figsize=FIGURE_SIZE)
    for corner, run in data.items():
        fc = [setting["fc_hz"] for setting in run["settings"]]
        line = left.plot(fc, [setting["q"] for setting in run["settings"]], "o-", markersize=3, label=corner)[0]
        right.plot(fc, [setting["ictl_f_na"] for setting in run["settings"]], "o-", markersize=3,
                   color=line.get_color(), label=f"ictl_f, {corner}")
        right.plot(fc, [setting["ictl_q_na"] for setting in run["settings"]], "s--", markersize=3,
                   color=line.get_color(), label=f"ictl_q, {corner}")
    for axes in (left, right):
        axes.axvspan(800, 1600, color="0.92", zorder=0)
        axes.set_xlabel("centre (Hz)")
        axes.grid(True, which="both", alpha=0.3)
    left.set_ylim(1.8, 2.4)
    right.set_ylim(bottom=0)
    left.set_ylabel("Q")
    left.set_title("Q along the Q-hold law")
    left.legend(fontsize=8)
    right.set_ylabel("control current at 27 C (nA)")
    right.set_title("control law")
    right.legend(fontsize=8)
    caption = describe("tuning", TUNING_CORNERS, [run["date"] for run in data.values()], [run["netlist"] for run in data.values()])
    finish(pyplot, figure, caption, Path(out) / "curve_tuning.png")


def draw_noise(runs, out):
    run = noise_density(runs)
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    keep = (run["freq"] >= NOISE_BAND[0] * (1 - 1e-9)) & (run["freq"] <= NOISE_BAND[1] * (1 + 1e-9))
    axes.loglog(run["freq"][keep], 1e6 * run["density"][keep], label="at out (output noise)")
    axes.loglog(run["freq"][keep], 1e6 * run["density"][keep] / run["gain"], "--",
                label=f"at out, divided by the centre gain of {run['gain']:.3f} (referred to in)")
    axes.set_xlim(*NOISE_BAND)
    from matplotlib.ticker import FormatStrFormatter

    formatter = FormatStrFormatter("%g")
    axes.yaxis.set_major_formatter(formatter)
    axes.yaxis.set_minor_formatter(formatter)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (uV/sqrt(Hz))")
    axes.set_title(f"Output noise density at the nominal setting ({1e6 * run['total'] / run['gain']:.0f} uVrms "
                   "over the centre gain, 100 Hz to 10 kHz)", fontsize=11)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    caption = describe("noise", ["tt"], [run["date"]], [run["netlist"]])
    finish(pyplot, figure, caption, Path(out) / "curve_noise.png")
    return run


def draw_thd(record, out):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    for corner, points in record["model"].items():
        line = axes.plot(*zip(*points), ".-", label=f"{corner}, model")[0]
        if corner in record["transistors"]:
            axes.plot(*record["transistors"][corner], "o", color=line.get_color(), label=f"{corner}, transistors")
    for corner in sorted(set(record["transistors"]) - set(record["model"])):
        axes.plot(*record["transistors"][corner], "o", label=f"{corner}, transistors")
    axes.axhline(2, color="0.5", linewidth=0.8, linestyle=":", label="THD row, 2%")
    # THD spans three decades over the sweep
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("input amplitude (mV peak)")
    axes.set_ylabel("THD (%)")
    axes.set_title("THD at the centre against input amplitude")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    finish(pyplot, figure, f"{record['run']}", Path(out) / "curve_thd.png")


# tables for the datasheet

def print_tables(runs):
    print("== control law: setting, centre (Hz), Q, ictl_f and ictl_q at 27 C (nA), A1")
    for corner in TUNING_CORNERS:
        run = tuning_sweep(runs, corner)
        print(f"-- tuning at {corner} ({run['netlist']}, {run['date']}): f_core {run['f_core']:.1f} Hz, Q_core {run['q_core']:.3f}")
        for setting in run["settings"]:
            print(f"{setting['setting']:5d} {setting['fc_hz']:8.1f} {setting['q']:6.3f} "
                  f"{setting['ictl_f_na']:7.3f} {setting['ictl_q_na']:7.3f} {setting['a1']:6.3f}")
    print("== AC response: corner, centre (Hz), Q, peak gain (dB)")
    for corner in FC_CORNERS:
        run = ac_response(runs, corner)
        print(f"{corner:22s} {run['centre'].fc_hz:8.1f} {run['centre'].q:6.3f} {20 * math.log10(run['centre'].peak_gain):6.2f}")


# oscillator mode

def osc_startup_wave(runs, corner="tt"):
    """out and out_q of the osc_startup bench's transient, with the edge from v(osc)."""
    folder = run_folder(runs, "osc_startup", corner)
    path, plots = raw_of(folder, "osc_startup")
    try:
        plot = find_plot(plots, "tran")
        signals = {name: np.real(np.asarray(vector(plot, name), dtype=complex)) for name in ("time", "v(out)", "v(out_q)", "v(osc)")}
    except (RawError, MeasureError) as error:
        raise CurveError(f"{path}: {error}") from None
    high = np.nonzero(signals["v(osc)"] > 0.5 * np.max(signals["v(osc)"]))[0]
    if high.size == 0:
        raise CurveError(f"{path}: osc never rises, so there is no mode edge")
    signals["edge"] = signals["time"][high[0]]
    return dict(signals, date=run_date(path), netlist=netlist_of(folder))


def read_osc_tuning(path):
    """The oscillator against the filter per corner from make osc-tuning's record."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("# run:"):
        raise CurveError(f"{path}: the first line does not name its run")
    corners, current = {}, None
    for number, line in enumerate(lines[1:], start=2):
        if line.startswith("== "):
            current = corners.setdefault(line[3:].replace("oscillator against filter at ", "").strip(), {})
            continue
        match = re.fullmatch(r"(f_filter_hz|f_osc_hz|match_pct|ictl_f_na)_(\d+) = ([-+0-9.eE]+)", line.strip())
        if match is None:
            continue
        if current is None:
            raise CurveError(f"{path} line {number}: a figure before any corner")
        current.setdefault(int(match.group(2)), {})[match.group(1)] = float(match.group(3))
    if not corners:
        raise CurveError(f"{path}: no corner in the record")
    for corner, settings in corners.items():
        for setting, figures in settings.items():
            missing = {"f_filter_hz", "f_osc_hz", "match_pct", "ictl_f_na"} - set(figures)
            if missing:
                raise CurveError(f"{path}: {corner} at {setting} Hz has no {', '.join(sorted(missing))}")
    return dict(run=lines[0][6:].strip(), corners=corners)


def draw_osc_wave(runs, out):
    run = osc_startup_wave(runs)
    pyplot = _pyplot()
    figure, (left, right) = pyplot.subplots(1, 2, figsize=FIGURE_SIZE)
    t = (run["time"] - run["edge"]) * 1e3
    mid = np.mean(run["v(out)"][t > t[-1] - 10])
    mid_q = np.mean(run["v(out_q)"][t > t[-1] - 10])
    left.plot(t, (run["v(out)"] - mid) * 1e3, lw=0.5, label="out", zorder=3)
    left.plot(t, (run["v(out_q)"] - mid_q) * 1e3, lw=0.5, label="out_q")
    left.set_xlabel("time after the mode edge (ms)")
    left.set_ylabel("about its mean (mV)")
    left.set_title("start-up from the burst seed")
    left.legend(fontsize=8)
    left.grid(True, alpha=0.3)
    last = t > t[-1] - 3
    right.plot(t[last], (run["v(out)"][last] - mid) * 1e3, label="out")
    right.plot(t[last], (run["v(out_q)"][last] - mid_q) * 1e3, label="out_q")
    right.set_xlabel("time after the mode edge (ms)")
    right.set_title("the last 3 ms, out_q in quadrature")
    right.legend(fontsize=8)
    right.grid(True, alpha=0.3)
    caption = describe("osc_startup", ["tt"], [run["date"]], [run["netlist"]])
    finish(pyplot, figure, caption, Path(out) / "curve_osc_wave.png")


def draw_osc_tuning(record, out):
    pyplot = _pyplot()
    figure, (left, right) = pyplot.subplots(1, 2, figsize=FIGURE_SIZE)
    for corner, settings in record["corners"].items():
        keys = sorted(settings)
        current = [settings[k]["ictl_f_na"] for k in keys]
        line = left.plot(current, [settings[k]["f_osc_hz"] for k in keys], "o-", label=f"oscillator, {corner}")[0]
        left.plot(current, [settings[k]["f_filter_hz"] for k in keys], "x--", color=line.get_color(), label=f"filter, {corner}")
        right.plot([settings[k]["f_filter_hz"] for k in keys], [settings[k]["match_pct"] for k in keys], "o-", color=line.get_color(), label=corner)
    left.set_xlabel("ictl_f at 27 C (nA)")
    left.set_ylabel("frequency (Hz)")
    left.set_title("tuning by ictl_f alone")
    left.legend(fontsize=7)
    left.grid(True, alpha=0.3)
    right.axhspan(-1, 1, color="0.9")
    right.set_xlabel("filter's centre (Hz)")
    right.set_ylabel("oscillator against the filter (%)")
    right.set_title("the match, within the 1% row (shaded)")
    right.legend(fontsize=7)
    right.grid(True, alpha=0.3)
    finish(pyplot, figure, f"run: {record['run']}", Path(out) / "curve_osc_tuning.png", caption_size=6)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from the runs of make datasheet-runs.")
    parser.add_argument("--runs", default=str(ROOT / "build" / "datasheet"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--thd-record", default=str(THD_RECORD))
    parser.add_argument("--tables", action="store_true", help="print the control-law and centre tables, draw nothing")
    parser.add_argument("--thd-only", action="store_true", help="draw the THD curve alone, from its record")
    parser.add_argument("--osc-only", action="store_true",
                        help="draw the oscillator's curves alone, from the osc_startup run at tt and make osc-tuning's record")
    parser.add_argument("--osc-tuning-record", default=str(OSC_TUNING_RECORD))
    args = parser.parse_args(argv)

    if args.osc_only:
        failed = []
        try:
            draw_osc_wave(args.runs, args.out)
        except CurveError as error:
            failed.append(f"oscillator wave: {error}")
        try:
            draw_osc_tuning(read_osc_tuning(args.osc_tuning_record), args.out)
        except CurveError as error:
            failed.append(f"oscillator tuning: {error}")
        for line in failed:
            print(f"curves: {line}", file=sys.stderr)
        return 1 if failed else 0

    if args.thd_only:
        try:
            record = read_thd_record(args.thd_record)
            if record is None:
                raise CurveError(f"no THD record {args.thd_record}")
        except CurveError as error:
            print(f"curves: {error}", file=sys.stderr)
            return 1
        draw_thd(record, args.out)
        return 0

    if args.tables:
        try:
            print_tables(args.runs)
        except CurveError as error:
            print(f"curves: {error}", file=sys.stderr)
            return 1
        return 0

    failed = []
    for name, draw in (("AC response", draw_ac), ("tuning", draw_tuning), ("noise density", draw_noise)):
        try:
            draw(args.runs, args.out)
        except CurveError as error:
            failed.append(f"{name}: {error}")

    # The THD record comes from the model bench; until it exists the curve is listed as missing.
    try:
        record = read_thd_record(args.thd_record)
    except CurveError as error:
        failed.append(f"THD: {error}")
    else:
        if record is None:
            print(f"missing: {args.thd_record}, so the THD curve is not drawn")
        else:
            draw_thd(record, args.out)

    for line in failed:
        print(f"curves: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
