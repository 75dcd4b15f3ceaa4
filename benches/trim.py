"""Trim bench: ictl_f and ictl_q set by the Q-hold law for 1 kHz and Q = 2, then ictl_f corrected once from the centre."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path[0] = str(ROOT)

import numpy as np  # noqa: E402

from meas.centre import centre  # noqa: E402
from meas.errors import MeasureError  # noqa: E402
from meas.law import stage_gain  # noqa: E402
from meas.raw import RawError, find_plot, read_raw, vector  # noqa: E402
from meas.trim import Reading, error_pct, headroom, trim, trim_at_pins  # noqa: E402

DECK = ROOT / "benches" / "trim.sp"

F_TARGET = 1000.0
Q_TARGET = 2.0
TRIM_TEMP = 27.0
TRIM_VDD = 0.60

GAIN_HZ = 100.0
SWEEP = "ac dec 100 100 10k"
# the fixture's sink gives out below about 50 mV
SINK_HEADROOM = 0.05

PROMPT = re.compile(r"^(ngspice \d+ -> )+")
# lines that void a run, as signoff reads a deck's log
ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|"
                   r"^too (few|many) parameters for subcircuit", re.IGNORECASE)


class BenchError(Exception):
    pass


def environment():
    values = {}
    for name in ("HEADER", "NETLIST", "DIR"):
        value = os.environ.get(f"SIGNOFF_{name}")
        if not value:
            raise BenchError(f"SIGNOFF_{name} is not set; the bench runs under signoff")
        values[name.lower()] = value
    for name in ("header", "netlist"):
        if not Path(values[name]).is_file():
            raise BenchError(f"SIGNOFF_{name.upper()} names no file: {values[name]}")
    return values


# Decks

def header_at(source, target, temp, vdd):
    """A copy of the corner's header at another temperature and supply, same process, passives and seed."""
    text = Path(source).read_text()
    patterns = {
        "temperature": (r"^\.temp\s+\S+\s*$", f".temp {temp:g}"),
        "supply": (r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}"),
    }
    for name, (pattern, line) in patterns.items():
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise BenchError(f"{source} sets the {name} on {count} lines, one was expected")
    Path(target).write_text(text)


def write_deck(target, header, netlist):
    lines = DECK.read_text().splitlines()
    if lines[-1].strip().lower() != ".end":
        raise BenchError(f"{DECK} does not end in .end")
    body = []
    for line in lines[1:-1]:
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not match.group(1).startswith("/"):
            line = f".include {(DECK.parent / match.group(1)).resolve()}"
        body.append(line)
    deck = [lines[0], f".include {header}", f".include {netlist}"] + body + [".end"]
    target.write_text("\n".join(deck) + "\n")


# ngspice in pipe mode, one process for every analysis of a trim

class Spice:
    def __init__(self, deck, coefficient=True):
        self.folder = deck.parent
        shutil.copy(ROOT / "sim" / "spiceinit", self.folder / ".spiceinit")
        self.log = open(deck.with_suffix(".log"), "w")
        self.marks = 0
        try:
            self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None

        try:
            self.rtc = self.resistor_factor(coefficient)
            self.command("save v(out) v(xdut.va1) v(xdut.va2) v(xdut.vo) v(ictl_f) v(ictl_q)")
        except BaseException:
            self.kill()
            raise

    def resistor_factor(self, coefficient):
        # the fixture has set rtc for the deck's temperature while loading it
        if not coefficient:
            self.command("alterparam rtc = 1", "reset", "let rtc = 1")
        values = [re.fullmatch(r"rtc\s*=\s*(\S+)", line.strip()) for line in self.command("print rtc")]
        values = [match for match in values if match]
        if len(values) != 1:
            raise BenchError(f"ngspice gave no rtc, so the resistors' temperature coefficient is not in place; see {self.log.name}")
        return float(values[0].group(1))

    def command(self, *lines):
        self.marks += 1
        mark = f"trim-mark-{self.marks}"
        try:
            self.process.stdin.write("\n".join(lines + (f"echo {mark}",)) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice ended early; see {self.log.name}") from None
        errors, output = [], []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise BenchError(f"ngspice ended before '{lines[-1]}' was done; see {self.log.name}")
            self.log.write(line)
            text = PROMPT.sub("", line.rstrip())
            if text == mark:
                break
            output.append(text)
            if ERROR.search(text):
                errors.append(text.strip())
        if errors:
            self.log.flush()
            raise BenchError(f"ngspice failed on '{lines[-1]}': {'; '.join(errors[:3])}; see {self.log.name}")
        return output

    def read(self, name, kind):
        return find_plot(read_raw(self.folder / name), kind)

    def reading(self, i_f, i_q, name):
        (self.folder / f"{name}.raw").unlink(missing_ok=True)
        self.command(f"alter vset_f dc = {i_f * 1e9:.9g}", f"alter vset_q dc = {i_q * 1e9:.9g}", SWEEP,
                     f"write {name}.raw v(out) v(xdut.va1) v(xdut.va2) v(xdut.vo)")
        plot = self.read(f"{name}.raw", "ac")
        freq = vector(plot, plot.scale).real
        if not np.isclose(freq[0], GAIN_HZ, rtol=1e-9):
            raise BenchError(f"{name}.raw starts at {freq[0]:g} Hz, not {GAIN_HZ:g} Hz")
        vo = vector(plot, "v(xdut.vo)")[0]
        result = centre(freq, vector(plot, "v(out)"))
        return Reading(a1=stage_gain(vector(plot, "v(xdut.va1)")[0], vo), a2=stage_gain(vector(plot, "v(xdut.va2)")[0], vo),
                       fc_hz=result.fc_hz, q=result.q)

    def pins(self, name):
        (self.folder / f"{name}.raw").unlink(missing_ok=True)
        self.command("op", f"write {name}.raw v(ictl_f) v(ictl_q)")
        plot = self.read(f"{name}.raw", "op")
        return {pin: float(vector(plot, f"v({pin})")[0].real) for pin in ("ictl_f", "ictl_q")}

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.log.write(self.process.stdout.read())
        code = self.process.wait()
        self.log.close()
        if code != 0:
            raise BenchError(f"ngspice exited with {code}; see {self.log.name}")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


# The trim and the drift

def trimmed(spice, figures, method=trim):
    figures["rtc"] = spice.rtc
    result = method(spice.reading, F_TARGET, Q_TARGET)
    pins = spice.pins("trimmed_pins")
    figures.update(
        f_core_hz=result.core.fc_hz, q_core=result.core.q, a1_core=result.core.a1, a2_core=result.core.a2,
        law_reads=result.reads, law_a1=result.law.a1, law_a2=result.law.a2, law_fc_hz=result.law.fc_hz,
        law_q=result.law.q, q_held=int(result.q_held),
        fc_hz=result.final.fc_hz, fc_error_pct=error_pct(result.final.fc_hz, F_TARGET), q=result.final.q,
        a1=result.final.a1, a2=result.final.a2, ictl_f_na=result.ictl_f * 1e9, ictl_q_na=result.ictl_q * 1e9,
        v_ictl_f_mv=pins["ictl_f"] * 1e3, v_ictl_q_mv=pins["ictl_q"] * 1e3)

    # A dead ictl_f pin means 1 kHz is out of reach, so the run fails. A dead ictl_q pin is
    # left to the Q rows, because the fixture's sink gives out as a real one would.
    headroom("ictl_f", pins["ictl_f"], SINK_HEADROOM)
    return result.ictl_f, result.ictl_q


def drift(spice, i_f, i_q, figures):
    figures["drift_rtc"] = spice.rtc
    result = spice.reading(i_f, i_q, "drift")
    pins = spice.pins("drift_pins")
    figures.update(drift_fc_hz=result.fc_hz, drift_error_pct=error_pct(result.fc_hz, F_TARGET), drift_q=result.q,
                   drift_a1=result.a1, drift_a2=result.a2,
                   drift_v_ictl_f_mv=pins["ictl_f"] * 1e3, drift_v_ictl_q_mv=pins["ictl_q"] * 1e3)


def simulate(deck, coefficient, work, *args):
    spice = Spice(deck, coefficient)
    try:
        result = work(spice, *args)
        spice.close()
    except BaseException:
        spice.kill()
        raise
    return result


def print_figures(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} came out as {value}")
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drift", action="store_true",
                        help="trim at 27 C and 0.60 V, then run at the corner's temperature and supply")
    parser.add_argument("--pins", action="store_true",
                        help="trim from the centre and Q at out alone, with the design gains for the first setting")
    args = parser.parse_args()
    env = environment()
    folder = Path(env["dir"])

    # SIGNOFF_RESISTOR_TC=0 (signoff sim --at resistor_tc=0) leaves the coefficient out, for the record
    coefficient = os.environ.get("SIGNOFF_RESISTOR_TC", "1").strip() not in ("0", "0.0")

    figures = {}
    try:
        if not args.drift:
            write_deck(folder / "trim.sp", env["header"], env["netlist"])
            simulate(folder / "trim.sp", coefficient, trimmed, figures, trim_at_pins if args.pins else trim)
        else:
            header = folder / "header_trim.spice"
            header_at(env["header"], header, TRIM_TEMP, TRIM_VDD)
            write_deck(folder / "trim.sp", header, env["netlist"])
            write_deck(folder / "drift.sp", env["header"], env["netlist"])
            i_f, i_q = simulate(folder / "trim.sp", coefficient, trimmed, figures, trim_at_pins if args.pins else trim)
            simulate(folder / "drift.sp", coefficient, drift, i_f, i_q, figures)
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures["ngspice_cpu_s"] = usage.ru_utime + usage.ru_stime
        print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, RawError, OSError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
