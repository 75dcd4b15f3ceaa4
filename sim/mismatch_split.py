#!/usr/bin/env python3
"""Centre and Q spread from mismatch in one group of devices at a time, at tt on the schematic.

Every lvt MOS is switched to a copy of the kit's model whose mismatch term carries an instance
factor. Each run turns one group on and keeps every random draw in place, so the runs split the
spread of the whole filter seed by seed. The capacitors' and resistors' own mismatch stays on in
every run, and the run "passives" has it alone.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# the kit's MOS models, under $PDK_ROOT, which the project's tools need set
KIT_MODELS = "sky130A/libs.tech/combined/continuous/models_fet.spice"
MODELS = {"sky130_fd_pr__nfet_01v8_lvt": "nfet_lvt_split", "sky130_fd_pr__pfet_01v8_lvt": "pfet_lvt_split",
          "sky130_fd_pr__nfet_01v8": "nfet_split"}

# groups by instance name, first match wins
BIAS_GROUPS = [
    ("bias_ibias", r"xref_p"),
    ("bias_ta_copy", r"xcopy_ta"),
    ("bias_ta_diode", r"xtaref_"),
    ("bias_ta_sink", r"xta[12]_"),
    ("bias_shunt", r"xshunt"),
    ("bias_well_diode", r"xwell_(diode|follower)"),
    ("bias_well_source", r"xwell_source"),
    ("bias_well_sink", r"xwell_sink"),
    ("bias_dda", r"x(copy_p|ref_n|dda)"),
]
DDTA_GROUPS = [
    ("ta_ref", r"x(ref|tail_[pn]|gate_[a-z]+)$"),
    ("ta_pair", r"x(in_|deg_)"),
    ("ta_nupper", r"x(diode_|sink_|flip_n|ppf_)\w*_top$"),
    ("ta_nlower", r"x(diode_|sink_|flip_n|ppf_)"),
    ("ta_pmirror", r"x(flip_p|source_\d+_(top|bot))"),
    ("dda", r"x"),
]
DDTA_SPLIT = ["ta_ref", "ta_pair", "ta_nupper", "ta_nlower", "ta_pmirror"]
# the shadow TAs' bleed counts with their reference
BLEED_GROUPS = [("ta_ref_shadow", r"x")]
PARAMS = ([name for name, _ in BIAS_GROUPS] + [f"{name}_{side}" for name in DDTA_SPLIT for side in ("core", "shadow")]
          + ["dda"])
RUNS = {
    "all": PARAMS,
    "passives": [],
    "bias": [name for name, _ in BIAS_GROUPS],
    "bias_ibias": ["bias_ibias"],
    "bias_ta_copy": ["bias_ta_copy"],
    "bias_ta_diode": ["bias_ta_diode"],
    "bias_ta_sink": ["bias_ta_sink"],
    "bias_shunt": ["bias_shunt"],
    "bias_well": ["bias_well_diode", "bias_well_source", "bias_well_sink"],
    "bias_well_diode": ["bias_well_diode"],
    "bias_well_source": ["bias_well_source"],
    "bias_well_sink": ["bias_well_sink"],
    "bias_dda": ["bias_dda"],
    "ta_ref_core": ["ta_ref_core"],
    "ta_pair_core": ["ta_pair_core"],
    "ta_nmirror_core": ["ta_nupper_core", "ta_nlower_core"],
    "ta_nupper_core": ["ta_nupper_core"],
    "ta_nlower_core": ["ta_nlower_core"],
    "ta_pmirror_core": ["ta_pmirror_core"],
    "ta_shadow": [f"{name}_shadow" for name in DDTA_SPLIT],
    "dda": ["dda"],
}
FIGURES = ["fc_hz", "q", "ib_ta1_na", "ib_ta2_na", "tail1_na", "tail2_na", "a1", "a2"]


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("mismatch_split: PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(root) / KIT_MODELS


def split_models(out):
    kit = kit_models()
    try:
        text = kit.read_text()
    except OSError as error:
        sys.exit(f"mismatch_split: cannot read {kit}: {error.strerror}")
    blocks = []
    for kit_name, name in MODELS.items():
        match = re.search(rf"^\.subckt\s+{kit_name}\s.*?^\.ends {kit_name}\s*$", text, re.M | re.S)
        if not match:
            sys.exit(f"mismatch_split: no {kit_name} in {kit}")
        block = match.group(0)
        block = re.sub(rf"^\.subckt\s+{kit_name}(.*)$", rf".subckt {name}\1 mmsel=1", block, count=1, flags=re.M)
        block, count = re.subn(r"mismatch_factor\*MC_MM_SWITCH", "mismatch_factor*MC_MM_SWITCH*mmsel", block)
        if count == 0:
            sys.exit(f"mismatch_split: no mismatch term in {kit_name}")
        blocks.append(block.replace(f".ends {kit_name}", f".ends {name}"))
    (out / "models.spice").write_text("\n".join(blocks) + "\n")


def mark(line, groups, sided):
    fields = line.split(";")[0].split()
    if not fields or not fields[0].lower().startswith("x") or fields[-1] not in MODELS and not any(
            f in MODELS for f in fields):
        return line
    model = next(f for f in fields if f in MODELS)
    name = fields[0].lower()
    group = next(group for group, pattern in groups if re.match(pattern, name))
    if sided and group in DDTA_SPLIT:
        factor = f"{{core*mm_{group}_core+(1-core)*mm_{group}_shadow}}"
    else:
        factor = f"{{mm_{group}}}"
    body = line.split(";")[0].rstrip().replace(model, MODELS[model])
    return f"{body} mmsel={factor}\n"


def netlists(out):
    ddta = (ROOT / "build/schematic/ddta.spice").read_text().splitlines(keepends=True)
    lines = []
    for line in ddta:
        if line.startswith(".subckt ddta "):
            line = line.rstrip() + " core=1\n"
        lines.append(mark(line, DDTA_GROUPS, True))
    (out / "ddta.spice").write_text("".join(lines))
    bias = (ROOT / "cells/bias.spice").read_text().splitlines(keepends=True)
    (out / "bias.spice").write_text("".join(mark(line, BIAS_GROUPS, False) for line in bias))
    bleed = (ROOT / "cells/bleed.spice").read_text().splitlines(keepends=True)
    (out / "bleed.spice").write_text("".join(mark(line, BLEED_GROUPS, False) for line in bleed))
    core = []
    for line in (ROOT / "cells/genshade.spice").read_text().splitlines(keepends=True):
        if re.match(r"x[34] .* ddta\s*$", line.split(";")[0].rstrip() + "\n"):
            line = line.rstrip() + " core=0\n"
        core.append(line)
    (out / "genshade.spice").write_text("".join(core))


def run(out, run_name, seed):
    folder = out / run_name / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = subprocess.run([str(ROOT / "sim/header.sh"), "tt", "27", "0.60", "typical", "typical", str(seed)],
                            check=True, capture_output=True, text=True).stdout
    switches = "".join(f".param mm_{name}={1 if name in RUNS[run_name] else 0}\n" for name in PARAMS)
    deck = (ROOT / "sim/mismatch_split.sp").read_text().splitlines(keepends=True)
    body = "".join(deck[1:]).replace(".include split/genshade.spice", f".include {out}/split/genshade.spice")
    body = body.replace(".include ../benches/fixture.spice", f".include {ROOT}/benches/fixture.spice")
    (folder / "run.sp").write_text(
        deck[0] + header + switches + f".include {out}/split/models.spice\n.include {out}/split/ddta.spice\n"
        f".include {out}/split/bias.spice\n.include {out}/split/bleed.spice\n.include {ROOT}/cells/vcm.spice\n" + body)
    (folder / ".spiceinit").write_text((ROOT / "sim/spiceinit").read_text())
    log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(log.stdout + log.stderr)
    if log.returncode or re.search(r"^(Error|ERROR)", log.stdout + log.stderr, re.M):
        raise RuntimeError(f"ngspice failed in {folder}")
    values = {key: float(value) for key, value in re.findall(r"^(\w+) += +([-+0-9.eE]+)", log.stdout, re.M)}
    centre = subprocess.run([sys.executable, "-m", "meas", "fc", str(folder / "fc.raw")], cwd=ROOT,
                            check=True, capture_output=True, text=True).stdout
    values.update({key: float(value) for key, value in re.findall(r"^(\w+) += +([-+0-9.eE]+)", centre, re.M)})
    return run_name, seed, values


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", type=Path)
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--runs", nargs="*", default=list(RUNS))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    out = args.out.resolve()
    (out / "split").mkdir(parents=True, exist_ok=True)
    split_models(out / "split")
    netlists(out / "split")

    jobs = [(name, seed) for name in args.runs for seed in range(1, args.seeds + 1)]
    results = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        for name, seed, values in pool.map(lambda job: run(out, *job), jobs):
            results.setdefault(name, {})[seed] = values

    with open(out / "samples.txt", "w") as samples:
        samples.write("run seed " + " ".join(FIGURES) + "\n")
        for name in args.runs:
            for seed, values in sorted(results[name].items()):
                samples.write(f"{name} {seed} " + " ".join(f"{values.get(f, float('nan')):.6g}" for f in FIGURES) + "\n")

    print(f"sigma/mean in % over {args.seeds} seeds at tt (schematic); a1 and a2 as sigma of A")
    print(f"{'run':16s} " + " ".join(f"{f:>9s}" for f in FIGURES))
    for name in args.runs:
        row = []
        for figure in FIGURES:
            data = np.array([values[figure] for values in results[name].values()])
            spread = np.std(data, ddof=1)
            row.append(spread if figure in ("a1", "a2") else 100 * spread / abs(np.mean(data)))
        print(f"{name:16s} " + " ".join(f"{value:9.3f}" for value in row))


if __name__ == "__main__":
    main()
