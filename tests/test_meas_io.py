"""Strict wrdata reading: good files read back, each kind of bad file raises MeasError."""

import numpy as np
import pytest

from cases.make_cases import write_wrdata
from vireo_meas import io
from vireo_meas.io import MeasError


def test_reads_two_complex_vectors(tmp_path):
    f = np.logspace(5, 6, 21)
    a, b = 1 / (1 + 1j * f / 3e5), 2 / (1 + 1j * f / 7e5)
    write_wrdata(tmp_path / "x.txt", f, a, b)
    x, (ra, rb) = io.read_wrdata(tmp_path / "x.txt", 2, True)
    assert np.allclose(x, f, rtol=1e-8)
    assert np.allclose(ra, a, rtol=1e-7) and np.allclose(rb, b, rtol=1e-7)


def test_leading_comment_is_skipped(tmp_path):
    f = np.logspace(5, 6, 21)
    write_wrdata(tmp_path / "x.txt", f, np.ones(21), header="generated")
    x, (v,) = io.read_wrdata(tmp_path / "x.txt")
    assert len(x) == 21 and np.all(v == 1)


def _write(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" 1e5 1 0\n 2e5 1\n", "columns"),                    # a short row
    (" 1e5 1 0\n 2e5 1 O\n", "parse"),                    # letter O for zero
    (" 1e5 1 0\n 2e5 nan 0\n", "NaN"),
    (" 1e5 1 0\n 2e5 -inf 0\n", "NaN or inf"),
    (" 1e5 1 0\n\n 2e5 1 0\n", "blank line"),             # two sweeps in one file
    (" 1e5 1 0\n # comment inside\n", "parse"),           # comments only at the top
])
def test_bad_text_fails(tmp_path, text, message):
    with pytest.raises(MeasError, match=message):
        io.read_wrdata(_write(tmp_path / "x.txt", text), 1, True)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        io.read_wrdata(tmp_path / "nothing.txt")


def test_second_x_column_must_match(tmp_path):
    _write(tmp_path / "x.txt", "".join(f" {k}e5 1 {k}e5 2\n" for k in range(1, 4)).replace(
        " 3e5 2", " 4e5 2"))
    with pytest.raises(MeasError, match="x column"):
        io.read_wrdata(tmp_path / "x.txt", 2, False)


def test_too_few_points_fails(tmp_path):
    write_wrdata(tmp_path / "x.txt", np.logspace(5, 6, 5), np.ones(5) + 0j)
    with pytest.raises(MeasError, match="at least 10"):
        io.read_sweep(tmp_path / "x.txt")


def test_sweep_axis_checks():
    f = np.logspace(5, 6, 21)
    io.check_sweep(f)
    g = f.copy()
    g[[4, 5]] = g[[5, 4]]
    with pytest.raises(MeasError, match="not increasing"):
        io.check_sweep(g)
    with pytest.raises(MeasError, match="not increasing"):
        io.check_sweep(np.concatenate((f[:8], f[7:])))   # a repeated frequency
    with pytest.raises(MeasError, match="not positive"):
        io.check_sweep(np.concatenate(([0.0], f)))
    with pytest.raises(MeasError, match="points a decade"):
        io.check_sweep(np.logspace(5, 6, 11))             # 10 a decade, 20 needed


def test_time_axis_checks():
    t = np.arange(200) * 1e-9 + 5e-6
    assert io.check_uniform(t) == pytest.approx(1e-9, rel=1e-9)
    t_bad = t.copy()
    t_bad[100:] += 0.05e-9                                 # one step 5% long
    with pytest.raises(MeasError, match="not uniform"):
        io.check_uniform(t_bad)
    with pytest.raises(MeasError, match="not increasing"):
        io.check_uniform(t[::-1])
