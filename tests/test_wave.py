"""wrdata reader tests."""

import re
from pathlib import Path

import numpy as np
import pytest

from sugarcap.wave import WaveError, read_wrdata

CASES = Path(__file__).parent / "cases"
HEADER = " time            v(a)            v(b)\n"


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reads_ngspice_rc_step():
    # Read a file that ngspice wrote for a 1 kohm, 1 pF step response
    wave = read_wrdata(CASES / "rc_step.wrdata", ["v(in)", "v(out)"])
    assert set(wave) == {"time", "v(in)", "v(out)"}
    assert wave["time"].size == 72
    assert wave["time"][0] == 0.0 and wave["time"][-1] == pytest.approx(4e-9)

    # Compare the output with the RC charge after the 1 ns input step
    near = np.argmin(np.abs(wave["time"] - 2e-9))
    assert wave["v(in)"][near] == 1.0
    expected = 1 - np.exp(-(wave["time"][near] - 1.05e-9) / 1e-9)
    assert wave["v(out)"][near] == pytest.approx(expected, abs=0.01)


def test_names_ignore_case_and_accept_one_string():
    wave = read_wrdata(CASES / "rc_step.wrdata", "V(OUT)")
    assert set(wave) == {"time", "V(OUT)"}
    assert wave["V(OUT)"][-1] == pytest.approx(0.375066342)


def test_columns_keep_their_order(tmp_path):
    path = write(tmp_path, HEADER + " 0 1 2\n 1e-9 3 4\n\n 2e-9 5 6\n")
    wave = read_wrdata(path, ["v(b)", "v(a)"])
    assert list(wave["v(a)"]) == [1, 3, 5]
    assert list(wave["v(b)"]) == [2, 4, 6]


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n\n", "empty"),
        (HEADER, "fewer than two"),
        (HEADER + " 0 1 2\n", "fewer than two"),
        (" t v(a) v(b)\n 0 1 2\n 1 1 2\n", "not time"),
        (" time v(a)\n 0 1\n 1 1\n", "no column 'v(b)'"),
        (HEADER + " 0 1 2\n 1e-9 1 x\n", ":3: not a number"),
        (HEADER + " 0 1 2\n 1e-9 1\n", ":3: 2 values for 3 columns"),
        (HEADER + " 0 1 2\n 1e-9 1 2 3\n", ":3: 4 values"),
        (HEADER + " 0 1 2\n 1e-9 nan 2\n", ":3: NaN"),
        (HEADER + " 0 1 2\n 1e-9 1 inf\n", ":3: NaN or infinite"),
        (HEADER + " 0 1 2\n 1e-9 1 2\n 1e-9 1 2\n", ":4: time does not increase"),
        (HEADER + " 0 1 2\n 2e-9 1 2\n 1e-9 1 2\n", ":4: time does not increase"),
    ],
)
def test_garbled_files_fail(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(WaveError, match=re.escape(message)):
        read_wrdata(path, ["v(a)", "v(b)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="no such waveform file"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_error_is_a_value_error():
    assert issubclass(WaveError, ValueError)
