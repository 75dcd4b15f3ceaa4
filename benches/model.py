"""Model bench: block simulations at the corner, the real-number model on their figures, and the transistor filter's centre.

With --osc it compares the oscillator mode instead: the model's start-up and frequency against the
transistors' frequency from the osc deck.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path[0] = str(ROOT)  # the script folder holds model.py, which would hide the model package

import numpy as np  # noqa: E402

from meas import blocks  # noqa: E402
from meas.centre import centre  # noqa: E402
from meas.errors import MeasureError  # noqa: E402
from meas.raw import RawError, find_plot, read_raw, vector  # noqa: E402
from model import run as model_run  # noqa: E402
from model.run import ModelError  # noqa: E402

CELLS = ROOT / "cells" / "genshade.spice"
BLOCKS_DECK = ROOT / "benches" / "model_blocks.sp"
FC_DECK = ROOT / "benches" / "fc.sp"
OSC_DECK = ROOT / "benches" / "osc.sp"
# the amplitude block's figures, targets until the block benches measure them
AMPLITUDE = ROOT / "tests" / "cases" / "model_amplitude.params"
SIMULATORS = {"icarus": "build/model/icarus", "verilator": "build/model/verilator"}
SIMULATOR_AGREEMENT = 1e-3
NGSPICE_MINUTES = 10
CURVE_STEP = 5e-3

# wells of one ddta in genshade_core, by the port that each sits on
WELLS = ("bp", "bm", "yp1", "yp2", "ym1", "ym2", "ta_in", "ta_ref")
WIRES = ("v1", "vo", "va1", "va2", "fb1", "fb2", "fb3", "fb4")


class BenchError(Exception):
    pass


def environment():
    names = ("HEADER", "NETLIST", "DIR", "CORNER")
    values = {}
    for name in names:
        value = os.environ.get(f"SIGNOFF_{name}")
        if not value:
            raise BenchError(f"SIGNOFF_{name} is not set; the bench runs under signoff")
        values[name.lower()] = value
    for name in ("header", "netlist"):
        if not Path(values[name]).is_file():
            raise BenchError(f"SIGNOFF_{name.upper()} names no file: {values[name]}")
    return values


# Passives, wells and wire loads of the filter, from its device lines

def filter_values(path=CELLS):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None

    values = {}
    parameters = {}
    units = {"c1": [], "c2": []}
    for line in lines:
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0].lower()
        keys = dict(field.split("=", 1) for field in fields if "=" in field)
        if name == ".param":
            parameters.update((key.lower(), value) for key, value in keys.items())
            continue
        resistor = {"xr_lead": "l_lead", "xr_s1": "l_rs1", "xr_s2": "l_rs2"}.get(name)
        if resistor:
            if "sky130_fd_pr__res_xhigh_po_0p35" not in fields:
                raise BenchError(f"{name} in {path} is not a res_xhigh_po_0p35")
            # the length is its parameter scaled by rtc, which model_blocks.sp applies itself
            if keys.get("l", "").lower() != f"{{{resistor}*rtc}}":
                raise BenchError(f"{name} in {path} must have l={{{resistor}*rtc}}, found l={keys.get('l')}")
            if resistor not in parameters:
                raise BenchError(f"no .param {resistor} in {path}")
            values[resistor] = blocks.spice_number(parameters[resistor])
        elif re.fullmatch(r"xc[12]_\d+", name):
            if "sky130_fd_pr__cap_mim_m3_1" not in fields:
                raise BenchError(f"{name} in {path} is not a cap_mim_m3_1")
            units[name[1:3]].append((blocks.spice_number(keys["w"]), blocks.spice_number(keys["l"])))
        elif re.fullmatch(r"cw_\w+", name) and name[3:] in WIRES:
            values[name] = blocks.spice_number(fields[3])
        elif re.fullmatch(r"dwell_\w+_1", name) and name[6:-2] in WELLS:
            values[f"well_{name[6:-2]}_area"] = blocks.spice_number(keys["area"])
            values[f"well_{name[6:-2]}_pj"] = blocks.spice_number(keys["pj"])

    sizes = set(units["c1"] + units["c2"])
    if not units["c1"] or not units["c2"] or len(sizes) != 1:
        raise BenchError(f"C1 and C2 in {path} must be units of one size, found {sorted(sizes)}")
    values["mim_w"], values["mim_l"] = sizes.pop()
    values["c1_units"] = len(units["c1"])
    values["c2_units"] = len(units["c2"])

    wanted = ["l_lead", "l_rs1", "l_rs2"] + [f"cw_{wire}" for wire in WIRES]
    wanted += [f"well_{well}_{size}" for well in WELLS for size in ("area", "pj")]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise BenchError(f"no device line in {path} for {', '.join(missing)}")
    return values


# Decks and ngspice

def write_deck(source, target, header, netlist, params=None):
    lines = source.read_text().splitlines()
    here = source.parent
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not match.group(1).startswith("/"):
            line = f".include {(here / match.group(1).strip(chr(34))).resolve()}"
        body.append(line)
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    deck += [f".param {name}={value:.10g}" for name, value in (params or {}).items()]
    target.write_text("\n".join(deck + body) + "\n")


def ngspice(deck, raws):
    folder = deck.parent
    shutil.copy(ROOT / "sim" / "spiceinit", folder / ".spiceinit")
    for raw in raws:
        (folder / raw).unlink(missing_ok=True)
    log = deck.with_suffix(".log")
    try:
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=60 * NGSPICE_MINUTES)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name} ran over {NGSPICE_MINUTES} minutes") from None
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck.name} (exit {done.returncode}): {'; '.join(errors[:3])}; see {log}")
    return [read_raw(folder / raw) for raw in raws]


# Block figures

def at(plot, name, freq):
    scale = vector(plot, plot.scale).real
    index = np.nonzero(np.isclose(scale, freq, rtol=1e-6))[0]
    if len(index) != 1:
        raise BenchError(f"no point at {freq:g} Hz in plot '{plot.name}'")
    return complex(vector(plot, name)[index[0]])


def current(plot, source, freq):
    return at(plot, f"i({source})", freq)


def block_simulation(folder):
    raws = ngspice(folder / "model_blocks.sp",
                   ["model_op.raw", "model_inputs.raw", "model_outputs.raw", "model_curves.raw"])
    return [find_plot(plots, kind) for plots, kind in zip(raws, ("op", "ac", "ac", "tran"))]


def block_parameters(plots, filter_, figures):
    op, inputs, outputs, curves = plots
    low, centre_hz = 100.0, 1e3
    params = {}

    # passives
    unit = blocks.capacitance(-current(inputs, "vcap", centre_hz), centre_hz)
    params["c1"] = filter_["c1_units"] * unit
    params["c2"] = filter_["c2_units"] * unit
    for name, source in (("r_lead", "vlead_end"), ("r_s1", "vrs1_end"), ("r_s2", "vrs2_end")):
        params[name] = blocks.resistance(current(inputs, source, low))

    # TA curves, g at the operating point, output admittance
    u = (vector(curves, "v(ta_in)") - vector(curves, "v(hold_ta)")).real
    for k in range(1, 5):
        transconductance = current(inputs, f"vout{k}", centre_hz)
        slope, slope_imag = transconductance.real, transconductance.imag
        grid, output = blocks.ramp_average(u, vector(curves, f"i(vout{k})").real, CURVE_STEP)
        curve = blocks.fit_curve(grid, output, slope=slope)
        params[f"ta{k}_g"] = curve.g
        for n, term in enumerate(curve.terms, start=2):
            params[f"ta{k}_a{n}"] = term
        params[f"ta{k}_umax"] = curve.umax
        admittance = -current(outputs, f"vout{k}", centre_hz)
        params[f"ta{k}_ro"] = blocks.resistance(admittance)
        params[f"ta{k}_cx"] = -slope_imag / (2 * math.pi * centre_hz)
        figures[f"ta{k}_cx_pf"] = params[f"ta{k}_cx"] * 1e12
        figures[f"ta{k}_cout"] = blocks.capacitance(admittance, centre_hz)
    params["ta3_ictl"] = float(vector(op, "i(vsense_f)")[0].real)
    params["ta4_ictl"] = float(vector(op, "i(vsense_q)")[0].real)
    for name in ("ta3_ictl", "ta4_ictl"):
        if not params[name] > 0:
            raise BenchError(f"{name} is {params[name]:g} A")

    # DDAs from their split copies at the centre, and the divider from the bulk that each drives
    # in its filter connection. x1's plus inputs carry no signal, so its divider is read from bm
    # against the mean of ym1 and w.
    def signal(plot, node, freq, hold="hold_f"):
        return at(plot, f"v({node})", freq) - at(plot, f"v({hold})", freq)

    def split(plot, k, node):
        return signal(plot, f"s{k}_w", centre_hz, "hold_s") / signal(plot, f"s{k}_{node}", centre_hz, "hold_s")

    dividers = {
        1: 2 * signal(inputs, "x1_bm", centre_hz) / (signal(inputs, "x1_ym1", centre_hz) + signal(inputs, "x1_w", centre_hz)),
        2: 2 * signal(inputs, "x2_bp", centre_hz) / signal(inputs, "x2_yp1", centre_hz),
        3: signal(inputs, "x3_bp", centre_hz) / signal(inputs, "x3_yp", centre_hz),
        4: signal(inputs, "x4_bp", centre_hz) / signal(inputs, "x4_yp", centre_hz),
    }
    for k in range(1, 5):
        d = abs(dividers[k])
        try:
            dda = blocks.split_follower(split(outputs, k, "ym1"), split(inputs, k, "yp1"), centre_hz, d)
        except MeasureError as error:
            raise BenchError(f"x{k}: {error}") from None
        params[f"dda{k}_div"] = d
        params[f"dda{k}_gain"] = dda.gain
        params[f"dda{k}_pole"] = dda.pole_hz
        params[f"dda{k}_balance"] = dda.balance
        params[f"dda{k}_leak"] = dda.leak

        # each follower in its filter connection against the gain these figures predict
        if k == 1:
            measured = -signal(inputs, "x1_w", centre_hz) / signal(inputs, "x1_ym1", centre_hz)
            predicted = -dda.follower(d, 1, centre_hz, plus=False)
        else:
            node = "x2_yp1" if k == 2 else f"x{k}_yp"
            measured = signal(inputs, f"x{k}_w", centre_hz) / signal(inputs, node, centre_hz)
            predicted = dda.follower(d, 1 if k == 2 else 2, centre_hz)
        figures[f"x{k}_gain"] = abs(measured)
        figures[f"x{k}_model_gain"] = abs(predicted)
        figures[f"dda{k}_balance"] = dda.balance

    # node capacitances: TA output, the DDA inputs on the node, and the node's wire load
    def input_capacitance(plot, source):
        return blocks.capacitance(-current(plot, source, centre_hz), centre_hz)

    params["c_v1"] = figures["ta1_cout"] + input_capacitance(inputs, "vx2_yp1") + filter_["cw_v1"]
    params["c_vo"] = (figures["ta2_cout"] + input_capacitance(inputs, "vx3_yp") + input_capacitance(inputs, "vx4_yp")
                      + filter_["cw_vo"])
    params["c_va1"] = figures["ta3_cout"] + input_capacitance(inputs, "vx1_ym1") + filter_["cw_va1"]
    params["c_va2"] = figures["ta4_cout"] + input_capacitance(outputs, "vx2_ym1") + filter_["cw_va2"]

    # x2's input capacitors couple to its bulks. With x2 closed as in the filter, its minus bulk
    # stands still while ym1 alone is driven, so that capacitor reads whole; on the plus side the
    # bulk takes d/2 of yp1, so the capacitor is the reading over 1 - d/2, and in drives d/2 of it.
    params["cc_va2"] = input_capacitance(outputs, "vx2_ym1")
    half = abs(dividers[2]) / 2
    params["cc_v1"] = input_capacitance(inputs, "vx2_yp1") * half / (1 - half)
    return params


PARAMETER_ORDER = (
    ["c1", "c2", "c_v1", "c_vo", "c_va1", "c_va2", "cc_v1", "cc_va2", "r_lead", "r_s1", "r_s2"]
    + [f"ta{k}_{name}" for k in range(1, 5) for name in ["g", "a2", "a3", "a4", "a5", "a6", "a7", "umax", "ro", "cx"]]
    + ["ta3_ictl", "ta4_ictl"]
    + [f"dda{k}_{name}" for k in range(1, 5) for name in ("div", "gain", "pole", "balance", "leak")]
)


def write_parameters(path, params, corner):
    if sorted(params) != sorted(PARAMETER_ORDER):
        raise BenchError(f"parameter set differs from the file format: {sorted(set(params) ^ set(PARAMETER_ORDER))}")
    lines = [f"# genshade model parameters from the block benches at {corner}; written by benches/model.py"]
    for name in PARAMETER_ORDER:
        if not math.isfinite(params[name]):
            raise BenchError(f"{name} is {params[name]}")
        lines.append(f"{name} {params[name]:.9g}")
    path.write_text("\n".join(lines) + "\n")


# The transistor filter and the model

def transistor_centre(folder):
    (plots,) = ngspice(folder / "model_fc.sp", ["fc.raw"])
    plot = find_plot(plots, "ac")
    return centre(vector(plot, plot.scale), vector(plot, "v(out)"))


def transistor_oscillator(folder):
    (plots,) = ngspice(folder / "model_osc.sp", ["osc.raw"])
    sweeps = [plot for plot in plots if plot.name.lower().startswith("ac analysis")]
    if len(sweeps) != 2:
        raise BenchError(f"osc.raw holds {len(sweeps)} AC plots, expected the filter's and the oscillator's")
    return centre(vector(sweeps[1], sweeps[1].scale), vector(sweeps[1], "v(out)"))


def model_startups(params_path):
    merged = model_run.with_amplitude(params_path, AMPLITUDE, params_path.parent / "model_osc.params")
    results = {}
    for sim, build in SIMULATORS.items():
        results[sim] = model_run.startup(sim, build, merged, workdir=params_path.parent / f"model_osc_{sim}")
    return results


def model_centres(params_path):
    results = {}
    for sim, build in SIMULATORS.items():
        results[sim] = model_run.centre(sim, build, params_path, workdir=params_path.parent / f"model_{sim}")
    return results


def print_figures(figures):
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]:.5g}")
    sys.stdout.flush()


FIGURES = (
    ["g1_ns", "g2_ns", "a1", "a2", "c1_pf", "c2_pf"]
    + [f"ta{k}_cx_pf" for k in range(1, 5)]
    + [f"{name}{k}_{figure}" for k in range(1, 5) for name, figure in (("dda", "balance"), ("x", "gain"), ("x", "model_gain"))]
    + ["transistors_fc_hz", "transistors_q", "model_icarus_fc_hz", "model_verilator_fc_hz"]
    + ["model_fc_hz", "model_q", "fc_error_pct"]
    + ["transistors_f_osc_hz", "transistors_q_osc", "model_icarus_f_osc_hz", "model_verilator_f_osc_hz"]
    + ["model_startup_ms", "model_growth_per_s", "model_amp_out_mv", "model_amp_q_mv", "model_f_osc_hz", "osc_error_pct"]
)


def main():
    oscillator = sys.argv[1:] == ["--osc"]
    if sys.argv[1:] and not oscillator:
        raise BenchError(f"unknown arguments {' '.join(sys.argv[1:])}, the only one is --osc")
    env = environment()
    folder = Path(env["dir"])
    filter_ = filter_values()
    deck_params = {name: value for name, value in filter_.items() if not name.endswith("_units")}
    write_deck(BLOCKS_DECK, folder / "model_blocks.sp", env["header"], env["netlist"], deck_params)
    write_deck(FC_DECK, folder / "model_fc.sp", env["header"], env["netlist"])
    if oscillator:
        write_deck(OSC_DECK, folder / "model_osc.sp", env["header"], env["netlist"])
    plots = block_simulation(folder)
    transistors = transistor_centre(folder)

    print("model bench: figures from the real-number model (Icarus and Verilator) against the extracted ddta")
    figures = {"transistors_fc_hz": transistors.fc_hz, "transistors_q": transistors.q}
    try:
        params = block_parameters(plots, filter_, figures)
    finally:
        print_figures(figures)
    figures = {
        "g1_ns": params["ta1_g"] * 1e9,
        "g2_ns": params["ta2_g"] * 1e9,
        "a1": params["ta3_g"] / (1 / params["r_s1"] + 1 / params["ta3_ro"]),
        "a2": params["ta4_g"] / (1 / params["r_s2"] + 1 / params["ta4_ro"]),
        "c1_pf": params["c1"] * 1e12,
        "c2_pf": params["c2"] * 1e12,
    }
    print_figures(figures)
    params_path = folder / "model.params"
    write_parameters(params_path, params, env["corner"])
    if oscillator:
        compare_oscillators(folder, params_path)
        return

    results = model_centres(params_path)
    figures = {f"model_{sim}_fc_hz": result.fc_hz for sim, result in results.items()}
    print_figures(figures)
    spread = abs(results["icarus"].fc_hz - results["verilator"].fc_hz) / results["icarus"].fc_hz
    if spread > SIMULATOR_AGREEMENT:
        raise BenchError(f"Icarus and Verilator differ by {spread * 100:.3g}% on the centre")
    model = results["icarus"]
    print_figures({
        "model_fc_hz": model.fc_hz,
        "model_q": model.q,
        "fc_error_pct": 100 * abs(model.fc_hz - transistors.fc_hz) / transistors.fc_hz,
    })


def compare_oscillators(folder, params_path):
    print(f"model bench: the amplitude block's parameters are the targets in {AMPLITUDE.relative_to(ROOT)}, not measured")
    transistors = transistor_oscillator(folder)
    print_figures({"transistors_f_osc_hz": transistors.fc_hz, "transistors_q_osc": transistors.q})
    results = model_startups(params_path)
    print_figures({f"model_{sim}_f_osc_hz": result["f_osc_hz"] for sim, result in results.items()})
    spread = abs(results["icarus"]["startup_ms"] - results["verilator"]["startup_ms"]) / results["icarus"]["startup_ms"]
    if spread > SIMULATOR_AGREEMENT:
        raise BenchError(f"Icarus and Verilator differ by {spread * 100:.3g}% on the start-up")
    model = results["icarus"]
    print_figures({
        "model_startup_ms": model["startup_ms"],
        "model_growth_per_s": model["growth_per_s"],
        "model_amp_out_mv": model["amp_out_mv"],
        "model_amp_q_mv": model["amp_q_mv"],
        "model_f_osc_hz": model["f_osc_hz"],
        "osc_error_pct": 100 * abs(model["f_osc_hz"] - transistors.fc_hz) / transistors.fc_hz,
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, ModelError, RawError, KeyError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
