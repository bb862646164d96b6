import shutil
import subprocess

import numpy as np
import pytest

import make_cases
from make_cases import CASES
from wistim.raw import RawError, read_plots, read_raw, write_raw


@pytest.fixture
def pulse_files(tmp_path):
    vectors = make_cases.pulse()
    write_raw(tmp_path / "binary.raw", vectors)
    write_raw(tmp_path / "ascii.raw", vectors, binary=False)
    return vectors, tmp_path / "binary.raw", tmp_path / "ascii.raw"


# FORMATS AND NAMES

def test_binary_and_ascii_agree(pulse_files):
    vectors, binary, ascii = pulse_files
    one, other = read_raw(binary), read_raw(ascii)
    assert one.names == other.names == list(vectors)
    assert one.points == other.points == vectors["time"].size
    assert np.array_equal(one["i(vel)"], vectors["i(vel)"])
    assert np.allclose(other.data, one.data, rtol=1e-14, atol=0)


def test_lookup_forms(pulse_files):
    vectors, binary, _ = pulse_files
    raw = read_raw(binary)
    assert np.array_equal(raw["V(E1)"], vectors["v(e1)"])
    assert np.array_equal(raw["e1"], vectors["v(e1)"])
    assert np.array_equal(raw["vel#branch"], vectors["i(vel)"])
    assert np.array_equal(raw["I( VEL )"], vectors["i(vel)"])
    assert np.array_equal(raw["v(XDUT.SINK)"], vectors["v(xdut.sink)"])
    assert not raw["0"].any() and not raw["v(gnd)"].any()
    assert "v(vel)" not in raw and "i(e1)" not in raw
    assert np.array_equal(raw.time, vectors["time"])


def test_missing_vector_names_file_and_vector(pulse_files):
    _, binary, _ = pulse_files
    raw = read_raw(binary)
    with pytest.raises(RawError, match=r"binary\.raw: no vector v\(e3\)"):
        raw["v(e3)"]
    with pytest.raises(RawError, match=r"i\(vls2\)"):
        raw.require(["i(vel)", "i(vls2)"])


def test_several_plots(tmp_path):
    path = tmp_path / "two.raw"
    write_raw(path, {"time": [0.0, 1.0], "v(a)": [1.0, 2.0]}, plotname="Transient Analysis")
    with open(path, "ab") as stream:
        stream.write((tmp_path / "two.raw").read_bytes().replace(b"Transient Analysis", b"DC transfer characteristic"))
    assert [plot.plotname for plot in read_plots(path)] == ["Transient Analysis", "DC transfer characteristic"]
    assert read_raw(path, "dc").plotname == "DC transfer characteristic"


# BROKEN FILES

def test_truncated_binary(pulse_files, tmp_path):
    _, binary, _ = pulse_files
    cut = tmp_path / "cut.raw"
    cut.write_bytes(binary.read_bytes()[:-1000])
    with pytest.raises(RawError, match=r"cut\.raw: truncated, holds \d+ of the 13\d+ points"):
        read_raw(cut)


def test_truncated_ascii(pulse_files, tmp_path):
    _, _, ascii = pulse_files
    text = ascii.read_text()
    lines = tmp_path / "lines.raw"
    lines.write_text("\n".join(text.split("\n")[:-200]) + "\n")
    with pytest.raises(RawError, match=r"lines\.raw: truncated"):
        read_raw(lines)
    number = tmp_path / "number.raw"
    number.write_text(text[:-30].rstrip("\n").rsplit("e", 1)[0] + "e")
    with pytest.raises(RawError, match=r"number\.raw: truncated"):
        read_raw(number)


def test_missing_point_inside(pulse_files, tmp_path):
    _, _, ascii = pulse_files
    text = ascii.read_text()
    start = text.index("\n 100\t")
    end = text.index("\n 101\t")
    short = tmp_path / "short.raw"
    short.write_text(text[:start] + text[end:])
    with pytest.raises(RawError, match=r"short\.raw: truncated"):
        read_raw(short)
    twisted = tmp_path / "twisted.raw"
    twisted.write_text(text[:start] + text[end:] + text[start:end].replace(" 100\t", " 13028\t"))
    with pytest.raises(RawError, match=r"twisted\.raw: point 100 is numbered 101"):
        read_raw(twisted)


@pytest.mark.parametrize("old, new, message", [
    ("No. Points: 13", "No. Points: many13", r"'No. Points: many13\d*' is not a count"),
    ("Flags: real", "Flags: real forward", "not real data"),
    ("Flags: real", "Flags: complex", "holds complex data"),
    ("Plotname: Transient Analysis\n", "", "no 'Plotname:' line"),
    ("Date: none", "Date none", r"line 2: not a raw file header line"),
    ("\t2\tv(sink_en)", "\t7\tv(sink_en)", r"line \d+: variable 2 expected"),
])
def test_garbled_header(pulse_files, tmp_path, old, new, message):
    _, binary, ascii = pulse_files
    for source in (binary, ascii):
        blob = source.read_bytes()
        assert old.encode() in blob
        broken = tmp_path / f"broken_{source.name}"
        broken.write_bytes(blob.replace(old.encode(), new.encode(), 1))
        with pytest.raises(RawError, match=message) as error:
            read_raw(broken)
        assert str(broken) in str(error.value)


def test_garbled_values(pulse_files, tmp_path):
    _, binary, ascii = pulse_files
    text = ascii.read_text()
    broken = tmp_path / "word.raw"
    broken.write_text(text.replace("\n 500\t", "\n 500\tabc", 1))
    with pytest.raises(RawError, match=r"word\.raw: line \d+: cannot read 'abc\S*' as a number"):
        read_raw(broken)
    tail = tmp_path / "tail.raw"
    tail.write_bytes(binary.read_bytes() + b"\x01\x02garbage\n")
    with pytest.raises(RawError, match=r"tail\.raw: line \d+: (not a raw file header line|binary data)"):
        read_raw(tail)
    empty = tmp_path / "empty.raw"
    empty.write_text("")
    with pytest.raises(RawError, match=r"empty\.raw: empty"):
        read_raw(empty)
    with pytest.raises(RawError, match=r"absent\.raw: cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_command_line_fails_on_missing_file(command, tmp_path):
    outcome = command("raw", "--raw", tmp_path / "absent.raw")
    assert outcome.code != 0
    assert "absent.raw" in outcome.stderr


# NGSPICE OUTPUT

NGSPICE_NAMES = ["time", "i(@rload[i])", "v(e1)", "v(in)", "v(out)", "i(v1)", "i(vel)", "v(xdut.n)", "v(xdut.x1.m)"]


def test_ngspice_raw_files(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH, so its raw files cannot be checked"
    deck = CASES / "rc_hier.sp"
    done = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    binary, ascii = read_raw(tmp_path / "rc_binary.raw"), read_raw(tmp_path / "rc_ascii.raw")
    assert binary.names == ascii.names == NGSPICE_NAMES
    assert binary.points == ascii.points > 100
    assert np.allclose(ascii.data, binary.data, rtol=1e-14, atol=1e-300)
    assert b"Binary:\n" in (tmp_path / "rc_binary.raw").read_bytes()

    # 1 V across 1k, 500, 500 and 10k at the end of the run; ngspice counts a source's current
    # from its + node through the source, so VEL reads positive and V1, which delivers it, negative.
    final = {name: binary[name][-1] for name in ("v(out)", "xdut.n", "XDUT.X1.M", "i(vel)", "vel#branch", "v1#branch",
                                                  "@rload[i]", "e1", "v(0)")}
    assert final["v(out)"] == pytest.approx(10 / 12, rel=1e-4)
    assert final["xdut.n"] == pytest.approx(11 / 12, rel=1e-4)
    assert final["XDUT.X1.M"] == pytest.approx(10.5 / 12, rel=1e-4)
    assert final["i(vel)"] == final["vel#branch"] == pytest.approx(1e-3 / 12, rel=1e-4)
    assert final["v1#branch"] == pytest.approx(-1e-3 / 12, rel=1e-4)
    assert final["@rload[i]"] == pytest.approx(1e-3 / 12, rel=1e-4)
    assert final["e1"] == pytest.approx(1.0, rel=1e-9) and final["v(0)"] == 0

    some = read_raw(tmp_path / "rc_some.raw")
    assert some.names == ["time", "v(out)", "i(vel)", "v(xdut.x1.m)", "i(@rload[i])"]
    assert np.array_equal(some["xdut.x1.m"], ascii["v(xdut.x1.m)"])

    with pytest.raises(RawError, match=r"rc_ac\.raw: plot 'AC Analysis' holds complex data"):
        read_raw(tmp_path / "rc_ac.raw")
