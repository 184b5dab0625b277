"""Tests of scampmeas.wave: the wrdata reader, crossings and value_at."""
from pathlib import Path

import numpy as np
import pytest

from scampmeas.wave import MeasError, crossings, read_columns, read_table, value_at

CASES = Path(__file__).parent / "cases"


def write_table(path, names, cols, scale_twice=True):
    """A table in ngspice's wrdata layout; the scale named twice by default."""
    head = " ".join(([names[0]] if scale_twice else []) + list(names))
    np.savetxt(path, np.column_stack(cols), fmt="%.12e", header=" " + head, comments="")
    return path


def write_text(path, text):
    path.write_text(text)
    return path


# ---- read_table


def test_read_scale_twice_and_lookup_any_case(tmp_path):
    t = np.array([0.0, 1e-9, 2e-9])
    p = write_table(tmp_path / "a.dat", ["time", "v(clk)", "V(OutP)"], [t, [0, 0.6, 1.2], [0.5, 0.4, 0.3]])
    tab = read_table(p)
    assert np.array_equal(tab["time"], t)
    assert np.array_equal(tab["V(CLK)"], [0, 0.6, 1.2])
    assert np.array_equal(tab["v(outp)"], [0.5, 0.4, 0.3])
    assert "v(OUTP)" in tab and "v(outn)" not in tab


def test_read_scale_once(tmp_path):
    p = write_table(tmp_path / "a.dat", ["time", "v(a)"], [[0, 1, 2], [3, 4, 5]], scale_twice=False)
    assert np.array_equal(read_table(p)["v(a)"], [3, 4, 5])


def test_read_hand_written_case_drops_repeated_row():
    tab = read_table(CASES / "clk_repeat.dat")
    assert np.array_equal(tab["time"], [0, 1e-9, 2e-9, 3e-9, 4e-9])
    assert tab["v(outp)"][2] == pytest.approx(0.56)  # the first of the two rows at 2 ns is kept


def test_read_real_ngspice_noise_table():
    names, data = read_columns(CASES / "rc_noise.dat")   # frequency written twice in the data
    assert names[:3] == ["frequency", "inoise_spectrum", "onoise_d1"]
    assert data.shape == (13, len(names)) and data[0, 0] == 1.0 and data[-1, 0] == pytest.approx(1e6)


def test_missing_name_names_it_and_the_file(tmp_path):
    p = write_table(tmp_path / "a.dat", ["time", "v(a)"], [[0, 1], [3, 4]])
    with pytest.raises(MeasError) as e:
        read_table(p)["v(outn)"]
    assert "a.dat" in str(e.value) and "v(outn)" in str(e.value)


@pytest.mark.parametrize("text, what", [
    (" time time v(a) v(b)\n 0 1\n 1 2\n", "names for"),               # one column short
    (" time v(a)\n 0 0 1\n 1 1 2\n", "names for"),                    # one name short
    (" time v(a) v(b)\n 0 1\n 1 2\n", "names for"),                    # one name too many
    (" time time v(a)\n 0 1 2 3\n 1 2 3 4\n", "names for"),           # one column too many
    (" time v(a)\n 0 1.2.3\n 1 2\n", "1.2.3"),                         # garbled number
    (" time v(a)\n 0 nan\n 1 2\n", "nan"),
    (" time v(a)\n 0 1\n 1 -inf\n", "inf"),
    (" time v(a)\n 0 1\n 1 1e999\n", "range"),
    (" time v(a)\n 0 1\n 1 2 3\n", "3 values"),
    (" time" + " v" * 30 + "\n" + " 123456789" * 30 + " x\n", "'x'"),  # must fail at once, not backtrack
    (" time v(a)\n 0 1\n 2 2\n 1 3\n", "decreases"),
    (" time v(a)\n", "no data rows"),
    ("", "empty"),
    (" 0 1\n 1 2\n", "no header"),
    (" volts v(a)\n 0 1\n 1 2\n", "not time or frequency"),
    (" time v(a) v(A)\n 0 1 1\n 1 2 2\n", "twice"),
    (" time time v(a)\n 0 1 1\n 1 2 2\n", "differ"),
    (" time v(a)\n 0 1\n", "fewer than two"),
    (" time v(a)\n 0 1\n 0 2\n", "fewer than two"),
])
def test_read_rejects(tmp_path, text, what):
    with pytest.raises(MeasError, match=what):
        read_table(write_text(tmp_path / "bad.dat", text))


def test_read_missing_or_binary_file(tmp_path):
    with pytest.raises(MeasError, match="cannot read"):
        read_table(tmp_path / "none.dat")
    (tmp_path / "bin.dat").write_bytes(b"\xff\xfe\x00time")
    with pytest.raises(MeasError, match="not a text file"):
        read_table(tmp_path / "bin.dat")


# ---- crossings


def test_crossings_rise_and_fall_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.5])
    assert np.allclose(crossings(t, v, 0.25, "rise"), [0.25, 3.5])
    assert np.allclose(crossings(t, v, 0.25, "fall"), [2.75])
    assert np.allclose(crossings(t, v, 0.75, "fall"), [2.25])


def test_crossings_of_a_sine():
    t = np.linspace(0, 1.9e-3, 19001)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * 1e3 * t)   # rises through 0.6 at 0 (start), 1 ms; falls at 0.5, 1.5 ms
    assert np.allclose(crossings(t, v, 0.6, "rise"), [1e-3], atol=1e-9)
    assert np.allclose(crossings(t, v, 0.6, "fall"), [0.5e-3, 1.5e-3], atol=1e-9)


def test_crossings_rejects_bad_input():
    with pytest.raises(MeasError, match="edge"):
        crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(MeasError, match="NaN"):
        crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasError, match="shape"):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasError, match="increasing"):
        crossings([0, 1, 1], [0, 1, 2], 0.5)


# ---- value_at


def test_value_at_interpolates():
    t, v = np.array([0.0, 1.0, 3.0]), np.array([1.0, 3.0, -1.0])
    assert value_at(t, v, 0.5) == pytest.approx(2.0)
    assert value_at(t, v, 2.0) == pytest.approx(1.0)
    assert np.allclose(value_at(t, v, [0.0, 3.0]), [1.0, -1.0])


def test_value_at_outside_record():
    with pytest.raises(MeasError, match="outside"):
        value_at([0, 1], [0, 1], 1.0001)
    with pytest.raises(MeasError, match="outside"):
        value_at([0, 1], [0, 1], -1e-12)
    with pytest.raises(MeasError, match="shorter"):
        value_at([0], [0], 0)
