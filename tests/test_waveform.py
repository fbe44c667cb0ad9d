import math

import numpy as np
import pytest

from measure.waveform import (MeasureError, fundamental, read_drive, read_waveform,
                              window_mean, window_peak)

F0 = 28e9
PERIOD = 1 / F0
OMEGA = 2 * math.pi * F0


def grid(periods, step):
    return np.arange(int(periods * PERIOD / step) + 1) * step


@pytest.mark.parametrize("step", [0.5e-12, 1.7e-12])
def test_cosine_with_offset_and_harmonic(step):
    time = grid(40, step)
    values = (0.3 + 0.7 * np.cos(OMEGA * time + math.radians(37))
              + 0.25 * np.cos(2 * OMEGA * time + 1.4) + 0.1 * np.cos(3 * OMEGA * time))
    phasor = fundamental(time, values, F0, 10)
    assert abs(phasor) == pytest.approx(0.7, rel=1e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(37, abs=0.1)


def test_sin_source_is_minus_90_degrees():
    time = grid(40, 0.5e-12)
    phasor = fundamental(time, 0.45 * np.sin(OMEGA * time), F0, 10)
    assert abs(phasor) == pytest.approx(0.45, rel=1e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(-90, abs=0.1)


def test_only_the_last_whole_periods_count():
    time = grid(40, 0.5e-12)
    start = time[-1] - 10 * PERIOD
    early = time < start - 0.2 * PERIOD
    values = np.where(early, 2.0, 1.0) * np.cos(OMEGA * time) + np.where(early, 5.0, 0.25)
    assert abs(fundamental(time, values, F0, 10)) == pytest.approx(1.0, rel=1e-3)
    assert window_mean(time, values, F0, 10) == pytest.approx(0.25, rel=1e-3)

    values[np.argmin(early) - 3] = 9.0
    values[-40] = 1.5
    assert window_peak(time, values, F0, 10) == 1.5


def test_run_shorter_than_window_fails():
    time = grid(9.5, 0.5e-12)
    with pytest.raises(MeasureError, match="shorter"):
        fundamental(time, np.cos(OMEGA * time), F0, 10)


# File readers

def write(path, text):
    path.write_text(text)
    return path


def test_reader_takes_step_from_file(tmp_path):
    path = write(tmp_path / "run.dat",
                 "time vout\n 0.0 1.0\n 2.5e-13 2.0\n 5.0e-13 -3.0\n")
    waveform = read_waveform(path, ["vout"])
    assert list(waveform["time"]) == [0.0, 2.5e-13, 5.0e-13]
    assert list(waveform["vout"]) == [1.0, 2.0, -3.0]


@pytest.mark.parametrize("text, message", [
    ("time vout\n 0 1\n 1e-12 2\n", "column iclamp missing"),
    ("time vout iclamp\n 0 1 0\n 1e-12 2.0.1 0\n", "not a number"),
    ("time vout iclamp\n 0 1 0\n 1e-12 2\n", "2 values for 3 columns"),
    ("time vout iclamp\n 0 1 0\n 1e-12 2 nan\n", "not finite"),
    ("time vout iclamp\n 0 1 0\n 1e-12 2 0\n 1e-12 3 0\n", "not increasing"),
    ("time vout iclamp\n 0 1 0\n 1e-12 2 0\n 3e-12 3 0\n", "not uniform"),
    ("vout time iclamp\n 0 1 0\n 1e-12 2 0\n", "not 'time'"),
])
def test_reader_rejects_bad_files(tmp_path, text, message):
    path = write(tmp_path / "run.dat", text)
    with pytest.raises(MeasureError, match=message):
        read_waveform(path, ["vout", "iclamp"])


def test_reader_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="run.dat missing"):
        read_waveform(tmp_path / "run.dat", ["vout"])


def test_drive_file(tmp_path):
    write(tmp_path / "drive.txt", "f0_hz 28e9\nwindow 10\n")
    assert read_drive(tmp_path, ["f0_hz", "window"]) == {"f0_hz": 28e9, "window": 10.0}
    with pytest.raises(MeasureError, match="missing periods"):
        read_drive(tmp_path, ["f0_hz", "periods"])

    write(tmp_path / "drive.txt", "f0_hz 28e9x\nwindow 10\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_drive(tmp_path, ["f0_hz", "window"])


def test_fast_and_line_readers_agree(tmp_path, monkeypatch):
    from measure import waveform
    path = tmp_path / "load0.dat"
    time = np.arange(50) * 1e-12
    rows = "\n".join(f"{t:.12e} {math.sin(2e10 * t):.12e} {-2.5 * t * 1e12:.6e}" for t in time)
    path.write_text("# generated here\ntime vout ivcc\n" + rows + "\n")
    fast = waveform.read_waveform(path, ["vout", "ivcc"])
    monkeypatch.setattr(waveform, "_fast_table", lambda path: None)
    slow = waveform.read_waveform(path, ["vout", "ivcc"])
    for name in ("time", "vout", "ivcc"):
        assert np.array_equal(fast[name], slow[name])
    assert fast["ivcc"][10] == pytest.approx(-25.0)
