#!/usr/bin/env python3
"""Each block of the filter on transistors against the model's linear equations, node by node.

python3 sim/model_nodes.py RUN_FOLDER [OUT_FOLDER] takes the header, netlist and model.params that
the model bench left in RUN_FOLDER, runs an AC analysis of the filter at the nominal setting, and
prints, for each block, its output on transistors over the model's prediction from the same
inputs at 0.5, 1 and 2 kHz, as a gain error in percent and a phase error in degrees.
"""

import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.raw import find_plot, read_raw, vector  # noqa: E402
from model.run import read_params  # noqa: E402

FREQUENCIES = (500.0, 1000.0, 2000.0)
NODES = ("in", "w1", "w2", "out", "w4", "xdut.v1", "xdut.vo", "xdut.va1", "xdut.va2", "xdut.c1_top")

DECK = """genshade model nodes: block transfers of the filter at the nominal setting
.include {header}
.include {netlist}
.include {root}/cells/genshade.spice
.include {root}/benches/fixture.spice

vsig src 0 dc {{vdd/2}} ac 1
rsource src in 10k
xdut in vcm ibias ictl_f ictl_q vdd 0 w1 w1 w2 w2 out out w4 w4 0 out_q genshade_core
cload out 0 2p

.control
save {saves}
ac lin 3 500 1500
write nodes_low.raw {saves}
ac lin 1 2000 2000
write nodes_high.raw {saves}
.endc
.end
"""


def follower(p, k, s):
    loop = p[f"dda{k}_gain"] * p[f"dda{k}_div"] * (0.5 if k <= 2 else 1.0)
    return loop / (p[f"dda{k}_leak"] + loop + s / (2 * math.pi * p[f"dda{k}_pole"]))


def blocks(p, s, v):
    """Each block's output on transistors and as the model predicts it from the same inputs."""
    t1, t2, t3, t4 = (follower(p, k, s) for k in range(1, 5))
    g1, g2, g3, g4 = (p[f"ta{k}_g"] - s * p[f"ta{k}_cx"] for k in range(1, 5))
    y1 = 1 / p["ta1_ro"] + s * p["c_v1"] + s * p["c1"] / (1 + s * p["r_lead"] * p["c1"])
    bm2 = p["dda2_div"] * (v["xdut.va2"] + v["w2"]) / 2
    va1 = ((g3 + 1 / p["r_s1"]) * v["out"]) / (1 / p["ta3_ro"] + 1 / p["r_s1"] + s * p["c_va1"])
    va2 = ((g4 + 1 / p["r_s2"]) * v["w4"] + s * p["cc_va2"] * bm2) / (1 / p["ta4_ro"] + 1 / p["r_s2"] + s * p["c_va2"])
    w2 = p["dda2_balance"] * t2 * (v["xdut.v1"] + v["in"]) - t2 * v["xdut.va2"]
    return {
        "w1 (x1)": (v["w1"], -t1 * v["xdut.va1"]),
        "w2 (x2)": (v["w2"], w2),
        "w3 (x3)": (v["out"], p["dda3_balance"] * t3 * v["xdut.vo"]),
        "w4 (x4)": (v["w4"], p["dda4_balance"] * t4 * v["xdut.vo"]),
        "va1 (TA3)": (v["xdut.va1"], va1),
        "va2 (TA4)": (v["xdut.va2"], va2),
        "v1 (TA1)": (v["xdut.v1"], (g1 * v["w1"] + s * p["cc_v1"] * v["in"]) / y1),
        "c1 (lead)": (v["xdut.c1_top"], v["xdut.v1"] / (1 + s * p["r_lead"] * p["c1"])),
        "vo (TA2)": (v["xdut.vo"], g2 * v["w2"] / (1 / p["ta2_ro"] + s * (p["c2"] + p["c_vo"]))),
    }


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    run = Path(sys.argv[1]).resolve()
    out = Path(sys.argv[2] if len(sys.argv) == 3 else "build/model_nodes").resolve()
    out.mkdir(parents=True, exist_ok=True)
    params = read_params(run / "model.params")
    saves = " ".join(f"v({node})" for node in NODES)
    deck = out / "nodes.sp"
    deck.write_text(DECK.format(header=run / "header.spice", netlist=run / "cells.spice", root=ROOT, saves=saves))
    shutil.copy(ROOT / "sim" / "spiceinit", out / ".spiceinit")
    with open(out / "nodes.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=out, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        sys.exit(f"ngspice failed, see {out / 'nodes.log'}")

    points = []
    for name in ("nodes_low.raw", "nodes_high.raw"):
        plot = find_plot(read_raw(out / name), "ac")
        for index, f in enumerate(vector(plot, "frequency").real):
            points.append((f, {node: complex(vector(plot, f"v({node})")[index]) for node in NODES}))

    print(f"{'block':10s} " + " ".join(f"{f:>8.0f} Hz: gain %, phase deg" for f, _ in points if f in FREQUENCIES))
    rows = {}
    for f, v in points:
        if f not in FREQUENCIES:
            continue
        for name, (actual, predicted) in blocks(params, 2j * math.pi * f, v).items():
            ratio = actual / predicted
            rows.setdefault(name, []).append((100 * (abs(ratio) - 1), math.degrees(cmath.phase(ratio))))
    for name, values in rows.items():
        print(f"{name:10s} " + " ".join(f"{gain:>+19.3f} {phase:>+8.3f}" for gain, phase in values))


if __name__ == "__main__":
    main()
