"""Command line: python3 -m meas COMMAND ..."""

import argparse
import math
import sys

import numpy as np

from .centre import centre
from .errors import MeasureError
from .loop import margins, middlebrook
from .noise import split
from .oscillation import excursion, frequency, phase, startup, swing
from .settle import settle_time
from .spread import read_figure, spread
from .tuning import q_drift
from .raw import RawError, find_plot, find_plots, read_raw, vector
from .spectrum import amplitude, rejection_db, thd
from .worst import worst


class UsageError(Exception):
    pass


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        command = self.prog.split()[1:]
        raise UsageError(f"{' '.join(command)}: {message}" if command else message)


def _figure(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} came out as {value}")
    return f"{name} = {value:.6g}"


def _frequency_label(hz):
    return f"{hz:.0f}" if hz == round(hz) else f"{hz:g}".replace(".", "p")


def _trace(plot, node):
    return vector(plot, plot.scale), vector(plot, node)


def run_fc(args):
    plot = find_plot(read_raw(args.raw), "ac")
    result = centre(*_trace(plot, args.node))
    return [
        ("fc_hz", result.fc_hz),
        ("q", result.q),
        ("peak_db", 20 * math.log10(result.peak_gain)),
    ]


def run_tuning(args):
    plots = find_plots(read_raw(args.raw), "ac")
    results = []
    for index, plot in enumerate(plots):
        try:
            results.append(centre(*_trace(plot, args.node)))
        except MeasureError as error:
            raise MeasureError(f"setting {index}: {error}") from None
    if not 0 <= args.nominal < len(results):
        raise MeasureError(f"nominal setting {args.nominal} is not among the {len(results)} settings")

    if args.range_only:
        lines = [
            ("fc_min_hz", min(result.fc_hz for result in results)),
            ("fc_max_hz", max(result.fc_hz for result in results)),
        ]
        for index, result in enumerate(results):
            lines += [(f"fc_{index}_hz", result.fc_hz), (f"q_{index}", result.q)]
        return lines

    q_nominal = results[args.nominal].q
    drift, q_low, q_high = q_drift([(result.fc_hz, result.q) for result in results], args.low, args.high, q_nominal)
    lines = [
        ("fc_min_hz", min(result.fc_hz for result in results)),
        ("fc_max_hz", max(result.fc_hz for result in results)),
        ("q_nominal", q_nominal),
        ("q_low", q_low),
        ("q_high", q_high),
        ("q_drift_pct", drift),
    ]
    for index, result in enumerate(results):
        lines += [(f"fc_{index}_hz", result.fc_hz), (f"q_{index}", result.q)]
    return lines


def run_startup(args):
    plot = find_plot(read_raw(args.raw), "tran")
    t = vector(plot, plot.scale)

    def target(name):
        values = np.real(vector(plot, name))
        if len(values) == 0 or not math.isfinite(values[0]):
            raise MeasureError(f"vector '{name}' holds no operating point")
        return float(values[0])

    out_dc = target(args.node_op)
    mid = target(args.vdd_op) / 2
    if abs(out_dc - mid) > args.op_window:
        raise MeasureError(
            f"the operating point of {args.node} is {1e3 * (out_dc - mid):.4g} mV from VDD/2, "
            f"beyond {1e3 * args.op_window:g} mV: the filter is latched"
        )
    lines = [("settle_ms", 1e3 * settle_time(t, np.real(vector(plot, args.node)), out_dc, args.tol, args.tail))]

    bulks = {}
    for node in args.bulks:
        try:
            bulks[node] = 1e3 * settle_time(t, np.real(vector(plot, f"v({node})")), target(f"{node}_op"), args.tol, args.tail)
        except (MeasureError, RawError) as error:
            raise MeasureError(f"{node}: {error}") from None
    if bulks:
        slowest, bulk_ms = worst(bulks, "max")
        lines += [("out_dc_mv", 1e3 * (out_dc - mid)), ("bulk_settle_ms", bulk_ms), ("slowest_bulk", list(bulks).index(slowest))]
    else:
        lines += [("out_dc_mv", 1e3 * (out_dc - mid))]
    return lines


def run_thd(args):
    plot = find_plot(read_raw(args.raw), "tran")
    if args.f0_vector is not None:
        f0 = float(np.real(vector(plot, args.f0_vector)[0]))
        if not math.isfinite(f0) or f0 <= 0:
            raise MeasureError(f"vector '{args.f0_vector}' gives a frequency of {f0:g} Hz")
    else:
        f0 = args.f0
    value = thd(*_trace(plot, args.node), f0, harmonics=args.harmonics, settle=args.settle)
    return [("thd_pct", value), ("f0_hz", f0)]


def _supply_mid(plot, name):
    supply = np.real(vector(plot, name))
    mid = float(np.mean(supply)) / 2
    if not mid > 0:
        raise MeasureError(f"vector '{name}' gives a supply of {2 * mid:g} V")
    return mid


def run_oscillation(args):
    plot = find_plot(read_raw(args.raw), "tran")
    t = np.real(vector(plot, plot.scale))
    out = np.real(vector(plot, args.node))
    quadrature = np.real(vector(plot, args.quadrature))
    v1 = np.real(vector(plot, args.v1))
    mid = _supply_mid(plot, args.supply)

    f_osc, periods = frequency(t, out, args.settle, args.min_amplitude)
    frequency(t, quadrature, args.settle, args.min_amplitude)
    window = dict(settle=args.settle)
    swings = {name: swing(t, trace, f_osc, **window) for name, trace in (("out", out), ("q", quadrature), ("v1", v1))}
    thds = {name: thd(t, trace, f_osc, harmonics=args.harmonics, **window) for name, trace in (("out", out), ("q", quadrature))}
    worst_name, worst_thd = worst(thds, "max")
    return [
        ("f_osc_hz", f_osc),
        ("periods", periods),
        ("phase_deg", phase(t, out, quadrature, f_osc, **window)),
        ("amp_out_mv", 1e3 * swings["out"].peak),
        ("amp_q_mv", 1e3 * swings["q"].peak),
        ("amp_v1_mv", 1e3 * swings["v1"].peak),
        ("v1_dc_mv", 1e3 * (swings["v1"].mean - mid)),
        ("v1_excursion_mv", 1e3 * excursion(swings["v1"], mid)),
        ("thd_out_pct", thds["out"]),
        ("thd_q_pct", thds["q"]),
        ("thd_worst_pct", worst_thd),
        ("thd_worst", list(thds).index(worst_name)),
    ]


def run_osc_match(args):
    plots = find_plots(read_raw(args.raw), "ac")
    if len(plots) != 2:
        raise MeasureError(f"{len(plots)} ac plots in the raw file, expected the filter's and the oscillator's")
    try:
        filter_ = centre(*_trace(plots[0], args.node))
    except MeasureError as error:
        raise MeasureError(f"filter mode: {error}") from None
    try:
        oscillator = centre(*_trace(plots[1], args.node))
    except MeasureError as error:
        raise MeasureError(f"oscillator mode: {error}") from None
    if not oscillator.q > args.min_q:
        raise MeasureError(f"the oscillator-mode resonance has Q {oscillator.q:.3g}, under {args.min_q:g}: A2 is not near 1")
    return [
        ("fc_hz", filter_.fc_hz),
        ("q", filter_.q),
        ("f_osc_hz", oscillator.fc_hz),
        ("q_osc", oscillator.q),
        ("match_pct", 100 * (oscillator.fc_hz / filter_.fc_hz - 1)),
    ]


def run_osc_startup(args):
    plot = find_plot(read_raw(args.raw), "tran")
    t = np.real(vector(plot, plot.scale))
    if args.edge_node is not None:
        mode = np.real(vector(plot, args.edge_node))
        level = (np.max(mode) + np.min(mode)) / 2
        rises = np.nonzero((mode[:-1] < level) & (mode[1:] >= level))[0]
        if np.max(mode) - np.min(mode) < 0.1:
            raise MeasureError(f"'{args.edge_node}' moves by {1e3 * (np.max(mode) - np.min(mode)):.3g} mV, it never switches")
        if len(rises) != 1:
            raise MeasureError(f"'{args.edge_node}' must rise once, it rises {len(rises)} times")
        edge = float(t[rises[0] + 1])
    else:
        edge = args.edge
    band = None if args.growth is None else tuple(args.growth)
    result = startup(t, np.real(vector(plot, args.node)), edge, level=args.level, tail=args.tail,
                     tolerance=args.tolerance, min_amplitude=args.min_amplitude, growth_band=band)
    lines = [("startup_ms", 1e3 * result.time), ("final_mv", 1e3 * result.final), ("edge_ms", 1e3 * edge)]
    if band is not None:
        lines.append(("growth_per_s", result.growth_per_s))
    return lines


def run_tone(args):
    plot = find_plot(read_raw(args.raw), "tran")
    t, v = _trace(plot, args.node)
    tones = sorted({args.pass_hz, *args.stop})
    if len(tones) != len(args.stop) + 1:
        raise MeasureError("the pass tone and the stop tones must all differ")
    amplitudes = amplitude(t, v, tones, settle=args.settle, base=args.base)
    ratio, worst_hz = rejection_db(t, v, args.pass_hz, args.stop, args.base, settle=args.settle)
    lines = [(f"a_{_frequency_label(hz)}_mv", 1e3 * a) for hz, a in zip(tones, amplitudes)]
    return lines + [("rejection_db", ratio), ("worst_hz", worst_hz)]


def run_pm(args):
    if args.loops < 1:
        raise MeasureError("--loops must be at least 1")
    plot = find_plot(read_raw(args.raw), "ac")
    freq = vector(plot, plot.scale)
    lines = []
    pm = {}
    ugf = {}
    for loop in range(1, args.loops + 1):
        try:
            gain = middlebrook(vector(plot, f"tv{loop}"), vector(plot, f"ti{loop}"))
            result = margins(freq, gain, args.gain_at)
        except (MeasureError, RawError) as error:
            raise MeasureError(f"loop {loop}: {error}") from None
        pm[loop] = result.pm_deg
        ugf[loop] = result.ugf_hz
        lines += [
            (f"pm{loop}_deg", result.pm_deg),
            (f"ugf{loop}_hz", result.ugf_hz),
            (f"gain{loop}_db", result.gain_db),
        ]
    worst_loop, pm_min = worst(pm, "min")
    lines += [("gain_at_hz", args.gain_at), ("pm_min_deg", pm_min), ("ugf_min_hz", worst(ugf, "min")[1]), ("worst_loop", worst_loop)]
    return lines


def run_noise(args):
    plots = read_raw(args.raw)
    freq, response = _trace(find_plot(plots, "ac"), args.node)
    gain = float(np.max(np.abs(response)))
    if not gain > 0:
        raise MeasureError("the AC gain is zero")
    summaries = [plot for plot in plots if plot.name.lower().startswith("integrated noise")]
    if len(summaries) != 1:
        raise MeasureError(f"expected one integrated noise plot, found {len(summaries)}")
    total, groups = split(summaries[0].vectors)
    lines = [("gain_centre", gain), ("vn_in_uv", total / gain * 1e6)]
    lines += [(f"vn_{group}_uv", rms / gain * 1e6) for group, rms in groups.items()]
    return lines


def run_spread(args):
    values = []
    for path in args.logs:
        try:
            text = open(path, encoding="utf-8", errors="replace").read()
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error.strerror}") from None
        values.append(read_figure(text, args.figure, path))
    result = spread(values)
    return [(f"{args.figure}_{name}", value) if name != "samples" else (name, value) for name, value in result.items()]


def run_worst(args):
    values = {}
    for pair in args.values:
        name, equals, text = pair.partition("=")
        if not equals or not name:
            raise MeasureError(f"'{pair}' is not NAME=VALUE")
        if name in values:
            raise MeasureError(f"'{name}' is given twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise MeasureError(f"value of '{name}' is not a number: '{text}'") from None
    name, value = worst(values, args.sense)
    return [("worst_index", list(values).index(name)), ("worst_value", value)]


def _parser():
    parser = _Parser(prog="meas", description="Sign-off measurements on ngspice raw files.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)

    command = commands.add_parser("fc", help="centre frequency, Q and peak gain")
    command.add_argument("raw")
    command.add_argument("--node", default="v(out)")
    command.set_defaults(run=run_fc)

    command = commands.add_parser("tuning", help="fc range and Q drift over the control settings")
    command.add_argument("raw")
    command.add_argument("--node", default="v(out)")
    command.add_argument("--nominal", type=int, required=True)
    command.add_argument("--low", type=float, default=800.0)
    command.add_argument("--high", type=float, default=1600.0)
    command.add_argument("--range-only", dest="range_only", action="store_true",
                         help="the centres reached and each setting's Q, without the drift, for a sweep that need not span the range")
    command.set_defaults(run=run_tuning)

    command = commands.add_parser("thd", help="total harmonic distortion")
    command.add_argument("raw")
    command.add_argument("--node", default="v(out)")
    source = command.add_mutually_exclusive_group(required=True)
    source.add_argument("--f0", type=float)
    source.add_argument("--f0-vector", dest="f0_vector")
    command.add_argument("--settle", type=float)
    command.add_argument("--harmonics", type=int, default=9)
    command.set_defaults(run=run_thd)

    command = commands.add_parser("tone", help="tone amplitudes and stop-band rejection")
    command.add_argument("raw")
    command.add_argument("--node", default="v(out)")
    command.add_argument("--pass", dest="pass_hz", type=float, required=True)
    command.add_argument("--stop", type=float, nargs="+", required=True)
    command.add_argument("--base", type=float, required=True)
    command.add_argument("--settle", type=float)
    command.set_defaults(run=run_tone)

    command = commands.add_parser("pm", help="phase margin of each follower loop")
    command.add_argument("raw")
    command.add_argument("--loops", type=int, required=True)
    command.add_argument("--gain-at", type=float, default=1e3, help="frequency of the loop gain that is printed (Hz)")
    command.set_defaults(run=run_pm)

    command = commands.add_parser("noise", help="input-referred noise and its split by block")
    command.add_argument("raw")
    command.add_argument("--node", default="v(out)")
    command.set_defaults(run=run_noise)

    command = commands.add_parser("startup", help="settling of out and the DDA bulks after the supply ramp")
    command.add_argument("raw")
    command.add_argument("--node", default="v(out)")
    command.add_argument("--node-op", dest="node_op", default="out_op", help="vector holding the operating point of --node")
    command.add_argument("--vdd-op", dest="vdd_op", default="vdd_op", help="vector holding the supply at the operating point")
    command.add_argument("--bulks", nargs="*", default=[], help="nodes written as v(NODE), with their operating point in NODE_op")
    command.add_argument("--tol", type=float, default=10e-3, help="settling band (V)")
    command.add_argument("--tail", type=float, default=0.1, help="share of the run at its end that must lie in the band")
    command.add_argument("--op-window", dest="op_window", type=float, default=60e-3, help="largest distance of the operating point from VDD/2 (V)")
    command.set_defaults(run=run_startup)

    command = commands.add_parser("oscillation", help="frequency, phase, swing and THD of the oscillator's two outputs")
    command.add_argument("raw")
    command.add_argument("--node", default="v(out)")
    command.add_argument("--quadrature", default="v(out_q)")
    command.add_argument("--v1", default="v(xdut.v1)", help="the C1 node, whose DC error plus peak is judged against VDD/2")
    command.add_argument("--supply", default="v(vdd)")
    command.add_argument("--settle", type=float)
    command.add_argument("--harmonics", type=int, default=9)
    command.add_argument("--min-amplitude", dest="min_amplitude", type=float, default=1e-3, help="smallest half swing that counts as oscillating (V)")
    command.set_defaults(run=run_oscillation)

    command = commands.add_parser("osc-match", help="the oscillator's frequency against the filter's centre, from an AC plot of each")
    command.add_argument("raw")
    command.add_argument("--node", default="v(out)")
    command.add_argument("--min-q", dest="min_q", type=float, default=10.0, help="lowest Q of the oscillator-mode resonance")
    command.set_defaults(run=run_osc_match)

    command = commands.add_parser("osc-startup", help="time from the mode edge to 90%% of the oscillator's final amplitude")
    command.add_argument("raw")
    command.add_argument("--node", default="v(out)")
    edge = command.add_mutually_exclusive_group(required=True)
    edge.add_argument("--edge", type=float, help="time of the mode edge (s)")
    edge.add_argument("--edge-node", dest="edge_node", help="vector of the osc pin, whose one rising edge is the mode edge")
    command.add_argument("--level", type=float, default=0.9)
    command.add_argument("--tail", type=float, default=0.1, help="share of the run at its end that sets the final amplitude")
    command.add_argument("--tolerance", type=float, default=0.05, help="largest move of the envelope about the final amplitude in the tail")
    command.add_argument("--min-amplitude", dest="min_amplitude", type=float, default=1e-3)
    command.add_argument("--growth", type=float, nargs=2, metavar=("LOW", "HIGH"),
                         help="also fit the growth rate between these shares of the final amplitude")
    command.set_defaults(run=run_osc_startup)

    command = commands.add_parser("spread", help="mean, sigma and its 95% upper bound of a figure over sample logs")
    command.add_argument("--figure", required=True)
    command.add_argument("logs", nargs="+", metavar="LOG")
    command.set_defaults(run=run_spread)

    command = commands.add_parser("worst", help="worst of NAME=VALUE pairs")
    command.add_argument("--sense", required=True, choices=("min", "max"))
    command.add_argument("values", nargs="+", metavar="NAME=VALUE")
    command.set_defaults(run=run_worst)
    return parser


def _one_line(error):
    return " ".join(str(error).split())


def main(argv=None):
    try:
        args = _parser().parse_args(argv)
        lines = [_figure(name, value) for name, value in args.run(args)]
    except UsageError as error:
        print(f"meas: {_one_line(error)}", file=sys.stderr)
        return 2
    except (MeasureError, RawError) as error:
        print(f"meas: {_one_line(error)}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"meas: internal error, {type(error).__name__}: {_one_line(error)}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
