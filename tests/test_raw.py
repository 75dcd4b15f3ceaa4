import os
import shutil
import subprocess

import numpy as np
import pytest

from make_cases import raw_bytes, write_raw
from meas.raw import RawError, find_plot, find_plots, read_raw, vector

FREQ = np.array([10.0, 100.0, 1000.0, 1e4])
AC = {
    "frequency": FREQ + 0j,
    "v(out)": np.array([1 + 0.5j, -0.25 - 2j, 3e-7 + 1e-9j, -1.5 + 0j]),
    "i(vdd)": np.array([1e-9j, 2e-9, -3e-9 + 4e-9j, 0j]),
}
TRAN = {
    "time": np.array([0.0, 1e-6, 2.5e-6, 7e-6, 1.3e-5]),
    "v(out)": np.array([0.3, 0.31, -0.2, 1.234567890123e-3, 0.6]),
    "V(In)": np.array([0.0, 1.0, 2.0, 3.0, 4.0]),
}
OP = {"v(out)": np.array([0.3]), "i(vdd)": np.array([-1.2e-7])}
PLOTS = [("deck", "AC Analysis", AC), ("deck", "Transient Analysis", TRAN), ("deck", "Operating Point", OP)]


@pytest.fixture(params=[True, False], ids=["binary", "ascii"])
def binary(request):
    return request.param


def test_round_trip(tmp_path, binary):
    path = tmp_path / "all.raw"
    write_raw(path, PLOTS, binary)
    plots = read_raw(path)

    assert [plot.name for plot in plots] == ["AC Analysis", "Transient Analysis", "Operating Point"]
    ac, tran, op = plots
    assert ac.is_complex and not tran.is_complex and not op.is_complex
    assert (ac.scale, tran.scale, op.scale) == ("frequency", "time", "v(out)")
    assert ac.title == "deck" and ac.flags == "complex"
    assert list(tran.vectors) == ["time", "v(out)", "v(in)"]

    for plot, source in zip(plots, (AC, TRAN, OP)):
        for name, values in source.items():
            read = plot.vectors[name.lower()]
            assert read.dtype == (complex if plot.is_complex else float)
            # ASCII keeps 16 significant digits, binary every bit
            if binary:
                assert np.array_equal(read, values)
            else:
                assert np.allclose(read, values, rtol=1e-15, atol=0)


def test_find_plot_and_vector(tmp_path):
    path = tmp_path / "all.raw"
    write_raw(path, PLOTS + [("deck", "AC Analysis", AC)])
    plots = read_raw(path)

    assert find_plot(plots, "tran").name == "Transient Analysis"
    assert find_plot(plots, "op").name == "Operating Point"
    assert len(find_plots(plots, "ac")) == 2
    with pytest.raises(RawError, match="2 ac plots"):
        find_plot(plots, "ac")
    with pytest.raises(RawError, match="no noise plot"):
        find_plot(plots, "noise")
    with pytest.raises(RawError, match="unknown plot kind"):
        find_plot(plots, "sp")

    tran = plots[1]
    assert vector(tran, "V(OUT)") is tran.vectors["v(out)"]
    with pytest.raises(RawError, match=r"available: time, v\(out\), v\(in\)"):
        vector(tran, "v(missing)")


def test_truncated_binary(tmp_path):
    data = raw_bytes([PLOTS[1]], binary=True)
    whole_point = 3 * 8

    path = tmp_path / "cut.raw"
    path.write_bytes(data[:-whole_point])
    with pytest.raises(RawError, match="4 of 5 points"):
        read_raw(path)

    path.write_bytes(data[:-3])
    with pytest.raises(RawError, match="short last point"):
        read_raw(path)

    # a cut in the first of two plots
    path.write_bytes(raw_bytes([PLOTS[0]], binary=True)[:-5] + raw_bytes([PLOTS[1]], binary=True))
    with pytest.raises(RawError):
        read_raw(path)


def test_truncated_ascii(tmp_path):
    text = raw_bytes([PLOTS[1]], binary=False).decode()
    path = tmp_path / "cut.raw"

    cut = text[: text.rindex(" 4\t")]
    path.write_text(cut)
    with pytest.raises(RawError, match="4 of 5 points"):
        read_raw(path)

    path.write_text(text.rstrip().rsplit("\n", 1)[0] + "\n")
    with pytest.raises(RawError, match="short last point"):
        read_raw(path)

    # the next plot starts where a point is missing
    first = raw_bytes([PLOTS[0]], binary=False).decode()
    path.write_text(first[: first.rindex(" 3\t")] + text)
    with pytest.raises(RawError, match="3 of 4 points"):
        read_raw(path)


def test_missing_and_empty(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "empty.raw")
    (tmp_path / "blank.raw").write_text("\n\n")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "blank.raw")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("No. Variables: 3", "No. Varables: 3", "garbled header line"),
        ("No. Variables: 3", "No. Variables: 4", "3 variables listed, header says 4"),
        ("No. Variables: 3", "No. Variables: 2", "garbled header line"),
        ("No. Variables: 3", "No. Variables: three", "bad variable count"),
        ("No. Points: 5", "No. Points: 6", "truncated"),
        ("No. Points: 5", "No. Points: 4", "more values|unexpected"),
        ("No. Points: 5", "No. Points: 0", "point count is 0"),
        ("Flags: real", "Flags: real unpadded", "unsupported flags"),
        ("Flags: real", "Flags: ", "must say real or complex"),
        ("Plotname: Transient Analysis\n", "", "no 'plotname' line"),
        ("\t1\tv(out)\tvoltage", "\t1\tv(out)", "garbled variable line"),
        ("\t2\tV(In)\tvoltage", "\t3\tV(In)\tvoltage", "numbered '3'"),
        ("\t2\tV(In)\tvoltage", "\t2\tV(OUT)\tvoltage", "repeated"),
    ],
)
def test_garbled_header(tmp_path, binary, old, new, message):
    data = raw_bytes([PLOTS[1]], binary)
    assert old.encode() in data
    path = tmp_path / "bad.raw"
    path.write_bytes(data.replace(old.encode(), new.encode(), 1))
    with pytest.raises(RawError, match=message):
        read_raw(path)


def test_plot_without_data(tmp_path):
    ac = raw_bytes([PLOTS[0]], binary=True)
    header = ac[: ac.index(b"\nVariables:") + 1]
    path = tmp_path / "bad.raw"
    path.write_bytes(header + raw_bytes([PLOTS[1]], binary=True))
    with pytest.raises(RawError, match="second 'title' line"):
        read_raw(path)


def test_garbled_values(tmp_path):
    text = raw_bytes([PLOTS[1]], binary=False).decode()
    path = tmp_path / "bad.raw"
    path.write_text(text.replace("3.000000000000000e+00", "3.0000z0e+00"))
    with pytest.raises(RawError, match="garbled value"):
        read_raw(path)
    path.write_text(text.replace(" 2\t", " 7\t"))
    with pytest.raises(RawError, match="numbered '7'"):
        read_raw(path)
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + bytes(range(256)))
    with pytest.raises(RawError, match="garbled header"):
        read_raw(path)


def test_ngspice_rc_corner(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH, so this check cannot run"
    deck = tmp_path / "rc.sp"
    deck.write_text("rc corner\nv1 in 0 ac 1\nr1 in out 1k\nc1 out 0 1u\n.ac dec 50 1 100k\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    raw = tmp_path / "rc.raw"
    run = subprocess.run(
        ["ngspice", "-b", "-r", str(raw), str(deck)],
        cwd=tmp_path,
        capture_output=True,
        text=True,
        env={**os.environ, "HOME": str(tmp_path)},
    )
    assert run.returncode == 0, run.stdout + run.stderr

    plot = find_plot(read_raw(raw), "ac")
    freq = vector(plot, "frequency").real
    out = np.abs(vector(plot, "v(out)"))
    assert len(freq) == 251

    # |H| falls through 1/sqrt(2) at 1/(2 pi R C)
    corner = 1 / (2 * np.pi * 1e3 * 1e-6)
    crossing = np.interp(-0.5 * np.log10(2), np.log10(out[::-1]), np.log10(freq[::-1]))
    assert 10**crossing == pytest.approx(corner, rel=2e-3)
    assert np.allclose(out, 1 / np.sqrt(1 + (freq / corner) ** 2), rtol=1e-6)
