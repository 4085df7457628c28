"""Noise contributions from ngspice's integrated summary: parsing, classes and shares."""

import numpy as np
import pytest

from vireo_meas import noise
from vireo_meas.io import MeasError

TAIL = "m.xdut.xg4.xt1.msky130_fd_pr__nfet_01v8"
PAIR = "m.xdut.xg1.xm2.msky130_fd_pr__nfet_01v8_lvt"
DEGEN = "r.xdut.xg7.xr1.x0.rbody"
SINK = "m.xdut.xs2.xms.msky130_fd_pr__nfet_01v8"
FOLLOWER = "m.xdut.xs1.xmf.msky130_fd_pr__nfet_01v8_lvt"
BIAS = "m.xdut.xbias.xmn0.msky130_fd_pr__nfet_01v8"
BANK = "m.xdut.xb1.xswp.msky130_fd_pr__nfet_01v8"
CMFB = "r.xdut.xa3.xrp1.x0.rbody"


# gm_cell as the schematic names its devices, and the same devices renumbered as an extraction
SCHEMATIC = """.subckt gm_cell INP INN OUTP OUTN VBN VBP VCTL VDD VSS
xm1 OUTN INP S1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1
xt1 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=88 L=1
+ ad=13.92 as=13.92
xr1 S1 SM VSS sky130_fd_pr__res_high_po_2p85 l=8.5
xpf1 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=2
xps1 OUTP VCTL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=2
xc1 S2 S1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends gm_cell
"""
EXTRACTED = """* gm_cell, extracted
.subckt cmfb_amp SP SN VREF VCTL VBN VDD VSS
X7 VCTL VREF D2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1
.ends
.subckt gm_cell INP INN OUTP OUTN VBN VBP VCTL VDD VSS
X0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 w=4 l=2
X2 s1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1
X3 OUTP VCTL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
X4 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
X18 s2 INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1
X21 s1 net_n6 VSS sky130_fd_pr__res_high_po_2p85 l=3.62
C5 s1 VSS 1.2f
.ends
"""


def test_roles_from_the_schematic_and_the_extraction():
    assert noise.cell_roles(SCHEMATIC) == {"xm1": "pair", "xt1": "tail", "xr1": "degen",
                                           "xpf1": "load_fixed", "xps1": "load_steered",
                                           "xc1": "cell_other"}
    roles = noise.cell_roles(EXTRACTED)
    assert roles == {"x0": "dummy", "x2": "tail", "x3": "load_steered", "x4": "load_fixed",
                     "x18": "pair", "x21": "degen"}
    assert noise.classify("m.xdut.xg4.x2.msky130_fd_pr__nfet_01v8", roles) == "tail"
    assert noise.classify("m.xdut.xg4.x18.msky130_fd_pr__nfet_01v8_lvt", roles) == "pair"
    assert noise.classify("m.xdut.xg4.x99.msky130_fd_pr__nfet_01v8", roles) == "cell_other"
    # the same name outside a transconductor keeps its block class
    assert noise.classify("m.xdut.xa1.x7.msky130_fd_pr__nfet_01v8_lvt", roles) == "cmfb"


def test_roles_without_the_cell_fail():
    with pytest.raises(MeasError, match="no subcircuit gm_cell"):
        noise.cell_roles(SCHEMATIC.replace("gm_cell", "other_cell"))
    with pytest.raises(MeasError, match="tail and a pair"):
        noise.cell_roles(SCHEMATIC.replace("VBN VSS VSS", "VBP VSS VSS").replace(" INP S1", " X S1"))


def summary(devices, total=None, extra=()):
    """Lines as ngspice's `print all` writes them; each device also gets two source lines."""
    if total is None:
        total = np.sqrt(sum(v * v for v in devices.values()))
    lines = [f"inoise_total = {total:.6e}"]
    for path, v in devices.items():
        lines.append(f"inoise_total.{path} = {v:.6e}")
        if path.startswith("m."):
            lines.append(f"inoise_total.{path}.id = {0.9 * v:.6e}")
            lines.append(f"inoise_total.{path}.1overf = {0.4 * v:.6e}")
        else:
            lines.append(f"inoise_total_{path}_thermal = {v:.6e}")
    lines += ["onoise_total = 1.0e-4"] + list(extra)
    return lines


def test_shares_of_known_powers():
    # powers 9 : 4 : 2 : 1 (rms 3, 2, sqrt 2, 1 uV): 56.25, 25, 12.5, 6.25 %
    dev = {TAIL: 3e-6, PAIR: 2e-6, DEGEN: np.sqrt(2) * 1e-6, SINK: 1e-6}
    total, parsed = noise.parse_contributions(summary(dev))
    assert total == pytest.approx(np.sqrt(16) * 1e-6, rel=1e-6)
    assert set(parsed) == set(dev)          # the per-source lines are not devices
    sh = noise.shares(parsed)
    assert sh["tail"] == pytest.approx(56.25, abs=1e-3)
    assert sh["pair"] == pytest.approx(25.0, abs=1e-3)
    assert sh["degen"] == pytest.approx(12.5, abs=1e-3)
    assert sh["follower_sink"] == pytest.approx(6.25, abs=1e-3)
    assert sum(sh.values()) == pytest.approx(100.0)


@pytest.mark.parametrize("path,cls", [(TAIL, "tail"), (PAIR, "pair"), (DEGEN, "degen"),
                                      (SINK, "follower_sink"), (FOLLOWER, "follower"),
                                      (BIAS, "bias"), (BANK, "bank"), (CMFB, "cmfb"),
                                      ("m.xdut.xg2.xpf1.mp", "load_fixed"),
                                      ("m.xdut.xg2.xps2.mp", "load_steered"),
                                      ("m.xdut.xtd.xnrlo.mn", "trim_drv"),
                                      ("m.xother.xm1.mn", "other")])
def test_classes(path, cls):
    assert noise.classify(path) == cls


def test_total_that_the_devices_do_not_make_fails():
    dev = {TAIL: 3e-6, PAIR: 2e-6}
    with pytest.raises(MeasError, match="root sum of squares"):
        noise.parse_contributions(summary(dev, total=2 * np.sqrt(13) * 1e-6))


def test_garbled_and_missing_fail():
    dev = {TAIL: 3e-6, PAIR: 2e-6}
    with pytest.raises(MeasError, match="does not parse|not a noise summary"):
        noise.parse_contributions(summary(dev) + ["inoise_total.m.x.y = 3.0e-6e"])
    with pytest.raises(MeasError, match="no inoise_total"):
        noise.parse_contributions(summary(dev)[1:])
    with pytest.raises(MeasError, match="no device"):
        noise.parse_contributions(summary(dev)[:1])
    with pytest.raises(MeasError):
        noise.parse_contributions(summary(dev) + ["inoise_total.m.x.y = nan"])


def test_post_noise_contrib(monkeypatch, capsys, tmp_path):
    from vireo_meas import post
    lo = {TAIL: 3e-6, PAIR: 1e-6}
    hi = {TAIL: 1e-6, PAIR: 3e-6}
    (tmp_path / "noise_contrib_low.txt").write_text("\n".join(summary(lo)) + "\n")
    (tmp_path / "noise_contrib_high.txt").write_text("\n".join(summary(hi)) + "\n")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["noise_contrib", "--dir", str(tmp_path)]) == 1
    assert "cells.spice" in capsys.readouterr().err
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    assert post.main(["noise_contrib", "--dir", str(tmp_path)]) == 0
    figs = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figs["share_tail_low_pct"]) == pytest.approx(90.0, abs=1e-3)
    assert float(figs["share_tail_high_pct"]) == pytest.approx(10.0, abs=1e-3)
    assert float(figs["vn_band_low_uv"]) == pytest.approx(np.sqrt(10), rel=1e-5)
    (tmp_path / "noise_contrib_high.txt").unlink()
    assert post.main(["noise_contrib", "--dir", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
