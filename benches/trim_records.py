#!/usr/bin/env python3
"""Records from the trim benches' runs under signoff sim: the drift with and without the resistors' coefficient, the drift at the crossings of supply and temperature, the trim on mismatch, and the trim at each corner."""

import argparse
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.spread import spread  # noqa: E402

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")

DRIFT_COLUMNS = ["rtc", "drift_rtc", "f_core_hz", "fc_hz", "q", "ictl_f_na", "ictl_q_na", "drift_fc_hz",
                 "drift_error_pct", "drift_q"]
CORNER_COLUMNS = ["f_core_hz", "q_core", "law_reads", "fc_hz", "fc_error_pct", "q", "ictl_f_na", "ictl_q_na", "v_ictl_f_mv",
                  "v_ictl_q_mv"]
MISMATCH_COLUMNS = ["f_core_hz", "q_core", "law_reads", "fc_error_pct", "q", "ictl_f_na", "ictl_q_na", "v_ictl_f_mv",
                    "v_ictl_q_mv", "ngspice_cpu_s"]


class RecordError(RuntimeError):
    pass


def figures(folder):
    log = folder / "command.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"cannot read {log}: {error.strerror}") from None
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    failure = [line for line in text.splitlines() if line.startswith("trim bench:")]
    return values, failure[0][len("trim bench:"):].strip() if failure else None


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"git rev-parse failed: {done.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def header(command, notes):
    today = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    lines = [f"# run: {command} (extracted ddta), commit {commit()}, {today}"]
    return lines + [f"# {note}" for note in notes]


def row(cells, widths):
    first = f"{cells[0]:<{widths[0]}}"
    return " ".join([first] + [f"{cell:>{width}}" for cell, width in zip(cells[1:], widths[1:])]).rstrip()


def table(args, notes, columns, first_width, keep_failed=False):
    """One line a run folder, named by the folder, with the run's figures in columns."""
    runs = sorted(path for path in Path(args.runs).iterdir() if path.is_dir())
    if not runs:
        raise RecordError(f"no runs in {args.runs}")
    lines = header(args.command, notes)
    lines.append("")
    widths = [first_width] + [15] * len(columns)
    lines.append(row(["# run"] + columns, widths))
    missing = []
    for run in runs:
        values, failure = figures(run)
        if failure or any(name not in values for name in columns):
            missing.append(f"{run.name}: {failure or 'figures missing'}")
            lines.append(f"{run.name:<{first_width}} {failure or 'figures missing'}")
            continue
        lines.append(row([run.name] + [f"{values[name]:.5g}" for name in columns], widths))
    Path(args.out).write_text("\n".join(lines) + "\n")
    if missing and not keep_failed:
        raise RecordError("runs without their figures: " + "; ".join(missing))


def drift(args):
    table(args, [
        "Trimmed at 27 C and 0.60 V on tt, then run at each temperature on the same PTAT pin currents.",
        "rtc scales R_S1, R_S2 and the C1 series resistor at the trim and at the run; 1 leaves the",
        "coefficient out. Errors are against 1 kHz."], DRIFT_COLUMNS, 30)


def crossings(args):
    table(args, [
        "Trimmed at 27 C and 0.60 V on each corner's process and passives, then run at each crossing",
        "of supply and temperature on the same PTAT pin currents. Errors are against 1 kHz."],
          DRIFT_COLUMNS, 42)


def corners(args):
    table(args, [
        "The trim at each corner's own temperature and supply. Errors are against 1 kHz, and",
        "law_reads counts the settings read after the core. A corner that cannot be trimmed",
        "gives its reason in place of figures."], CORNER_COLUMNS, 22, args.keep_failed)


def mismatch(args):
    runs = [path for path in Path(args.runs).iterdir() if path.is_dir() and "_sample_" in path.name]
    runs.sort(key=lambda path: (path.name.split("_sample_")[0], int(path.name.split("_sample_")[1])))
    if not runs:
        raise RecordError(f"no sample runs in {args.runs}")
    lines = header(args.command, [
        "The trim at the corner on every fixed-seed mismatch sample. A sample that cannot be trimmed",
        "gives its reason in place of figures."])
    lines.append("")
    widths = [34] + [13] * len(MISMATCH_COLUMNS)
    lines.append(row(["# sample"] + MISMATCH_COLUMNS, widths))
    corners = {}
    for run in runs:
        corner = run.name.split("_sample_")[0]
        values, failure = figures(run)
        group = corners.setdefault(corner, {"values": [], "failed": [], "outside": 0})
        if failure or any(name not in values for name in MISMATCH_COLUMNS):
            group["failed"].append(run.name)
            lines.append(f"{run.name:<34} {failure or 'figures missing'}")
            continue
        group["values"].append(values)
        if abs(values["fc_error_pct"]) > args.fc_limit or not args.q_low <= values["q"] <= args.q_high:
            group["outside"] += 1
        lines.append(row([run.name] + [f"{values[name]:.5g}" for name in MISMATCH_COLUMNS], widths))

    lines.append("")
    for corner, group in corners.items():
        count = len(group["values"]) + len(group["failed"])
        lines.append(f"# {corner}: {count} samples, {len(group['failed'])} not trimmed, {group['outside']} trimmed outside "
                     f"{args.fc_limit:g}% or Q {args.q_low:g} to {args.q_high:g}")
        if len(group["values"]) >= 3:
            for name in ("f_core_hz", "fc_error_pct", "q", "ngspice_cpu_s"):
                result = spread([values[name] for values in group["values"]])
                lines.append(f"#   {name}: mean {result['mean']:.5g}, sigma {result['sigma']:.4g}, "
                             f"{result['lowest']:.5g} to {result['highest']:.5g}")
            total = sum(values["ngspice_cpu_s"] for values in group["values"])
            lines.append(f"#   ngspice CPU over the trimmed samples: {total:.0f} s")
    Path(args.out).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="record", required=True)
    command = commands.add_parser("drift")
    command.set_defaults(run=drift)
    command = commands.add_parser("crossings")
    command.set_defaults(run=crossings)
    command = commands.add_parser("mismatch")
    command.add_argument("--fc-limit", type=float, default=1.0)
    command.add_argument("--q-low", type=float, default=1.9)
    command.add_argument("--q-high", type=float, default=2.1)
    command.set_defaults(run=mismatch)
    command = commands.add_parser("corners")
    command.add_argument("--keep-failed", action="store_true",
                         help="write a corner that could not be trimmed as a line of the record and exit 0")
    command.set_defaults(run=corners)
    for command in commands.choices.values():
        command.add_argument("--command", required=True, help="the run, as the record names it")
        command.add_argument("runs", help="the bench's folder under the signoff sim output, spec/BENCH")
        command.add_argument("out")
    args = parser.parse_args()
    args.run(args)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"trim records: {error}", file=sys.stderr)
        sys.exit(1)
