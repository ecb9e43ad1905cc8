"""Binary raw file reader tests."""

import math
import struct
import subprocess

import numpy as np
import pytest

from mufar.characterise import raw
from mufar.characterise.raw import RawError

# ramp of 1 ns into 1 kohm and 1 pF, so tau is 1 ns
TAU = 1e-9
RAMP = 1e-9
STOP = 5e-9

DECK = f"""* resistor-capacitor ramp for the raw reader
V1 in 0 PWL(0 0 {RAMP:g} 1)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
set filetype=binary
tran 10p {STOP:g} 0 10p
write x.raw
.endc
.end
"""


def ramp_response(time):
    def unit(t):
        t = np.maximum(t, 0.0)
        return t - TAU * (1 - np.exp(-t / TAU))
    return (unit(time) - unit(time - RAMP)) / RAMP


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    (folder / "rc.cir").write_text(DECK)
    result = subprocess.run(["ngspice", "-b", "rc.cir"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "x.raw"


def garble(written, tmp_path, change):
    data = written.read_bytes()
    path = tmp_path / "garbled.raw"
    path.write_bytes(change(data))
    return path


def test_reads_ngspice_file(written):
    waveforms = raw.read(written)
    print(f"check: ngspice wrote {sorted(waveforms)}, {len(waveforms['time'])} points")
    assert set(waveforms) == {"time", "v(in)", "v(out)", "i(v1)"}
    time = waveforms["time"]
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(STOP, rel=1e-9, abs=0)
    assert np.all(np.diff(time) > 0)

    # the columns land on their names
    assert np.allclose(waveforms["v(in)"], np.minimum(time / RAMP, 1.0), atol=1e-6)
    assert np.allclose(waveforms["v(out)"], ramp_response(time), atol=2e-3)
    assert np.allclose(waveforms["i(v1)"], -(waveforms["v(in)"] - waveforms["v(out)"]) / 1e3, atol=1e-8)


def test_truncated_raises(written, tmp_path):
    print("check: a file 8 bytes short raises")
    with pytest.raises(RawError):
        raw.read(garble(written, tmp_path, lambda data: data[:-8]))


def test_wrong_point_count_raises(written, tmp_path):
    print("check: a header that promises one point more raises")

    def change(data):
        marker = data.index(b"No. Points:")
        end = data.index(b"\n", marker)
        points = int(data[marker + len(b"No. Points:"):end])
        return data[:marker] + f"No. Points: {points + 1}".encode() + data[end:]
    with pytest.raises(RawError):
        raw.read(garble(written, tmp_path, change))


def test_no_binary_line_raises(written, tmp_path):
    print("check: a file without its Binary: line raises")
    with pytest.raises(RawError, match="no binary section"):
        raw.read(garble(written, tmp_path, lambda data: data.replace(b"Binary:\n", b"", 1)))


def test_ascii_file_raises(tmp_path):
    print("check: an ASCII raw file whose length fits the binary layout raises")
    points = 50
    lines = ["Title: ascii", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 2",
             f"No. Points: {points}", "Variables:", "\t0\ttime\ttime", "\t1\tv(out)\tvoltage", "Values:"]
    text = "\n".join(lines + [f"{n}\t{n}e-9\n\t1" for n in range(points)]) + "\n"

    # Pad the file to 7 bytes over 16 a point. A reader that skips the marker check takes
    # its data from byte 7 on, so the length check alone would let this file through.
    size = 7 + 8 * 2 * points
    assert len(text) <= size
    path = tmp_path / "ascii.raw"
    path.write_bytes(text.ljust(size, "\n").encode())
    with pytest.raises(RawError, match="no binary section"):
        raw.read(path)


def test_nan_raises(written, tmp_path):
    print("check: a NaN in the data raises")

    def change(data):
        start = data.index(b"Binary:\n") + len(b"Binary:\n") + 8 * 4 * 10 + 8 * 2
        return data[:start] + struct.pack("<d", math.nan) + data[start + 8:]
    with pytest.raises(RawError):
        raw.read(garble(written, tmp_path, change))


def test_missing_file_raises(tmp_path):
    print("check: a missing file raises")
    with pytest.raises(RawError):
        raw.read(tmp_path / "nowhere.raw")


def test_empty_file_raises(tmp_path):
    print("check: an empty file raises")
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError):
        raw.read(path)
