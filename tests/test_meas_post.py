"""The post command end to end: files in a run folder in, `name = number` lines out, and every
bad or missing input a non-zero exit with nothing on standard output."""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from cases import make_cases
from cases.make_cases import write_wrdata
from test_meas_response import ladder, sweep
from vireo_meas import post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run(monkeypatch, capsys, bench, folder, *opts):
    """post.main in this process with --dir; returns (exit code, figures dict, stderr)."""
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = post.main([bench, "--dir", str(folder), *opts])
    out, err = capsys.readouterr()
    figs = {}
    for line in out.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, f"not a figure line: {line!r}"
        figs[name] = float(value)
    return code, figs, err


def ac_files(folder, scale_low=1.0, scale_high=2.0):
    f = sweep(1e5, 3e8, 50)
    write_wrdata(folder / "ac_low.txt", f, ladder(f, scale_low))
    write_wrdata(folder / "ac_high.txt", f, ladder(f, scale_high))


def test_ac(monkeypatch, capsys, tmp_path):
    ac_files(tmp_path)
    code, figs, _ = run(monkeypatch, capsys, "ac", tmp_path)
    assert code == 0
    assert list(figs) == ["fc_low_mhz", "fc_high_mhz", "ratio", "att3_low_db", "att3_high_db",
                          "dc_gain_low_db", "dc_gain_high_db"]
    assert figs["fc_low_mhz"] == pytest.approx(9.557, rel=3e-3)
    assert figs["fc_high_mhz"] == pytest.approx(2 * 9.557, rel=3e-3)
    assert figs["ratio"] == pytest.approx(2.0, rel=2e-3)
    assert figs["att3_low_db"] == pytest.approx(30.7, abs=0.1)
    assert figs["att3_high_db"] == pytest.approx(30.7, abs=0.1)
    assert figs["dc_gain_low_db"] == pytest.approx(-6.02, abs=0.02)


def test_ac_by_signoff_dir_as_a_command(tmp_path):
    # the way signoff runs it: from the project's root, run folder in SIGNOFF_DIR
    ac_files(tmp_path, 1.0, 2.1)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    res = subprocess.run([sys.executable, "-m", "vireo_meas.post", "ac"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    figs = dict(line.split(" = ") for line in res.stdout.splitlines())
    assert float(figs["ratio"]) == pytest.approx(2.1, rel=2e-3)


def test_dir_differing_from_signoff_dir_fails(monkeypatch, capsys, tmp_path):
    ac_files(tmp_path)
    other = tmp_path / "other"
    other.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(other))
    assert post.main(["ac", "--dir", str(tmp_path)]) != 0
    assert "differs" in capsys.readouterr().err


def test_hd3(monkeypatch, capsys, tmp_path):
    t = np.arange(5001) * 1e-9                           # 10 periods of 2 MHz, both ends
    w = 2 * np.pi * 2e6 * t
    v = 0.12 * np.sin(w) + 0.12 * 10 ** (-50 / 20) * np.sin(2 * w) \
        + 0.12 * 10 ** (-40 / 20) * np.sin(3 * w + 0.2)
    write_wrdata(tmp_path / "hd3.txt", t, v)
    code, figs, _ = run(monkeypatch, capsys, "hd3", tmp_path, "--f0", "2e6")
    assert code == 0
    assert figs["hd3_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figs["hd2_dbc"] == pytest.approx(-50.0, abs=0.1)
    assert figs["fund_mv"] == pytest.approx(120.0, rel=1e-3)
    code, figs, err = run(monkeypatch, capsys, "hd3", tmp_path)          # no --f0
    assert code != 0 and not figs and "--f0" in err
    code, figs, err = run(monkeypatch, capsys, "hd3", tmp_path, "--f0", "3e6")  # 15 periods ok
    assert code == 0
    code, figs, err = run(monkeypatch, capsys, "hd3", tmp_path, "--f0", "2.1e6")
    assert code != 0 and not figs and "not coherent" in err


def test_noise(monkeypatch, capsys, tmp_path):
    f_n = np.logspace(3, 9, 241)
    for r, fp, vin in (("low", 9.6e6, 20e-9), ("high", 19.2e6, 30e-9)):
        h = 0.5 / (1 + 1j * f_n / fp)
        write_wrdata(tmp_path / f"noise_{r}.txt", f_n, vin * np.abs(h))
        write_wrdata(tmp_path / f"nac_{r}.txt", f_n, h)
    code, figs, _ = run(monkeypatch, capsys, "noise", tmp_path)
    assert code == 0
    assert figs["fc_low_mhz_noise"] == pytest.approx(9.6, rel=2e-3)
    assert figs["fc_high_mhz_noise"] == pytest.approx(19.2, rel=2e-3)
    assert figs["vn_low_uv"] == pytest.approx(1e6 * 20e-9 * np.sqrt(9.6e6 - 1e4), rel=2e-3)
    assert figs["vn_high_uv"] == pytest.approx(1e6 * 30e-9 * np.sqrt(19.2e6 - 1e4), rel=2e-3)


def two_pole(f, p2):
    return 1000.0 / ((1 + 1j * f / 50e3) * (1 + 1j * f / p2))


def write_loop(folder, node, r, f, t):
    """The two injection files of one break whose loop gain is t: a driver of Thevenin gain -A
    and impedance Zs into a load Zl, with A chosen so that A Zl / (Zs + Zl) = t."""
    zs = 2e3 * (1 + 1j * f / 300e6)
    zl = 1e5 / (1 + 1j * f / 80e6)
    a = t * (zs + zl) / zl
    v_load = 1.0 / (1.0 + a + zs / zl)          # voltage injection: v_load - v_drv = 1 V
    v_drv = v_load - 1.0
    v_node = 1.0 / ((a + 1.0) / zs + 1.0 / zl)  # current injection: 1 A into the break
    write_wrdata(folder / f"lgv_{node}_{r}.txt", f, v_drv, v_load)
    write_wrdata(folder / f"lgi_{node}_{r}.txt", f, v_node / zl)


def test_cmfb_least_of_three(monkeypatch, capsys, tmp_path):
    f = np.logspace(4, np.log10(3e9), 227)
    # second poles: low range v1 lowest (least PM), high range v3 lowest
    poles = {"low": {"v1": 40e6, "vl": 200e6, "v3": 90e6},
             "high": {"v1": 150e6, "vl": 90e6, "v3": 35e6}}
    for r, nodes in poles.items():
        for node, p2 in nodes.items():
            write_loop(tmp_path, node, r, f, two_pole(f, p2))
    code, figs, _ = run(monkeypatch, capsys, "cmfb", tmp_path)
    assert code == 0
    assert figs["pm_low_deg"] == figs["pm_v1_low_deg"]
    assert figs["pm_high_deg"] == figs["pm_v3_high_deg"]
    assert figs["pm_v1_low_deg"] < figs["pm_v3_low_deg"] < figs["pm_vl_low_deg"]
    assert figs["pm_vl_high_deg"] == pytest.approx(figs["pm_v3_low_deg"], abs=1e-6)
    # T = 1000 / ((1 + s/50 kHz)(1 + s/p2)): p2 = 40 MHz crosses at 36.8 MHz, PM 180 - 89.9
    # - 42.6 = 47.5 deg; p2 = 200 MHz crosses at 48.6 MHz, PM 76.4 deg
    assert figs["fu_v1_low_mhz"] == pytest.approx(36.8, rel=5e-3)
    assert figs["pm_v1_low_deg"] == pytest.approx(47.5, abs=0.3)
    assert figs["pm_vl_low_deg"] == pytest.approx(76.4, abs=0.3)


def test_cmfb_missing_loop_fails(monkeypatch, capsys, tmp_path):
    f = np.logspace(4, np.log10(3e9), 227)
    for r in ("low", "high"):
        for node in ("v1", "vl", "v3"):
            if (node, r) != ("v3", "high"):
                write_loop(tmp_path, node, r, f, two_pole(f, 100e6))
    code, figs, err = run(monkeypatch, capsys, "cmfb", tmp_path)
    assert code != 0 and not figs and "lgv_v3_high.txt: missing" in err


def test_tran_lines_combine_the_ranges():
    fig = {"low": {"gain_db": -6.4, "cm_err_mv": 4.0, "idd_ma": 1.90},
           "high": {"gain_db": -5.3, "cm_err_mv": 9.0, "idd_ma": 1.85}}
    figs = dict(post.tran_lines(fig))
    assert figs["gain_low_db"] == -6.4 and figs["gain_high_db"] == -5.3
    assert figs["gain_db"] == -5.3                  # farther from -6 dB
    assert figs["cm_err_mv"] == 9.0 and figs["idd_ma"] == 1.90
    fig["low"]["gain_db"], fig["high"]["gain_db"] = -5.3, -6.4
    assert dict(post.tran_lines(fig))["gain_db"] == -5.3


@pytest.mark.parametrize("bench, opts", [("ac", []), ("hd3", ["--f0", "2e6"]), ("noise", []),
                                         ("cmfb", [])])
def test_empty_run_folder_fails(monkeypatch, capsys, tmp_path, bench, opts):
    code, figs, err = run(monkeypatch, capsys, bench, tmp_path, *opts)
    assert code != 0 and not figs and "missing" in err


CASE_ERRORS = {"garbled_line.txt": "does not parse", "nan.txt": "NaN",
               "non_increasing.txt": "not increasing", "empty.txt": "empty",
               "no_crossing.txt": "no crossing", "hd3_noncoherent.txt": "not coherent",
               "hd3_nonuniform.txt": "not uniform"}


def test_cases_are_what_the_script_writes():
    made = make_cases.cases()
    assert sorted(made) == sorted(CASE_ERRORS)
    for name, (_, text) in made.items():
        with open(os.path.join(CASES, name), encoding="ascii") as fh:
            assert fh.read() == text, f"{name}: rerun tests/cases/make_cases.py"


@pytest.mark.parametrize("case", sorted(CASE_ERRORS))
def test_bad_case_fails(monkeypatch, capsys, tmp_path, case):
    target = make_cases.cases()[case][0]
    shutil.copy(os.path.join(CASES, case), tmp_path / target)
    if target == "ac_low.txt":                           # a good high range beside it
        f = sweep(1e5, 3e8, 50)
        write_wrdata(tmp_path / "ac_high.txt", f, ladder(f, 2.0))
        code, figs, err = run(monkeypatch, capsys, "ac", tmp_path)
    else:
        code, figs, err = run(monkeypatch, capsys, "hd3", tmp_path, "--f0", "2e6")
    assert code != 0 and not figs
    assert CASE_ERRORS[case] in err
