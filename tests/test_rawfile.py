import shutil
import subprocess

import numpy as np
import pytest

import rawfile
import rawwriter

CASES = __import__("os").path.join(__import__("os").path.dirname(__file__), "cases")


def ngspice_raw(tmp_path, deck, raw, ascii=False):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = open(f"{CASES}/{deck}").read()
    if ascii:
        text = text.replace(".control", ".control\nset filetype=ascii")
    (tmp_path / deck).write_text(text)
    subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / raw


def test_reads_ngspice_binary(tmp_path):
    plot = rawfile.read(ngspice_raw(tmp_path, "rc_step.sp", "rc_step.raw"))[0]
    t = plot["time"]
    assert np.all(np.diff(t) > 0)
    assert t[-1] == pytest.approx(12e-6)
    assert plot["v(out)"][0] == pytest.approx(0, abs=1e-9)
    assert plot["v(out)"][-1] == pytest.approx(1 - np.exp(-11), abs=2e-3)


def test_ascii_equals_binary(tmp_path):
    binary = rawfile.read(ngspice_raw(tmp_path, "rc_step.sp", "rc_step.raw"))[0]
    other = tmp_path / "ascii"
    other.mkdir()
    text = rawfile.read(ngspice_raw(other, "rc_step.sp", "rc_step.raw", ascii=True))[0]
    assert np.allclose(binary["v(out)"], text["v(out)"], atol=1e-9)


def test_two_plots_and_complex(tmp_path):
    f = np.logspace(1, 3, 5)
    rawwriter.write(tmp_path / "x.raw", [
        ("AC Analysis", {"frequency": f.astype(complex), "v(a)": 1j * f}),
        ("AC Analysis", {"frequency": f.astype(complex), "v(a)": -2 * f + 0j}),
    ])
    first, second = rawfile.read(tmp_path / "x.raw")
    assert first.complex
    assert np.allclose(first["v(a)"], 1j * f)
    assert np.allclose(second["v(a)"], -2 * f)


def test_truncated_file_fails(tmp_path):
    path = ngspice_raw(tmp_path, "rc_step.sp", "rc_step.raw")
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_garbled_header_fails(tmp_path):
    path = ngspice_raw(tmp_path, "rc_step.sp", "rc_step.raw")
    blob = path.read_bytes().replace(b"No. Points:", b"No Pints ")
    path.write_bytes(blob)
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_garbled_values_fail(tmp_path):
    path = ngspice_raw(tmp_path, "rc_step.sp", "rc_step.raw", ascii=True)
    text = path.read_text().splitlines()
    text[-5] = "\tgarbage"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_missing_vector_fails(tmp_path):
    plot = rawfile.read(ngspice_raw(tmp_path, "rc_step.sp", "rc_step.raw"))[0]
    with pytest.raises(rawfile.RawError):
        plot["v(nothere)"]
