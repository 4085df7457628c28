"""The benches' post command: figures from one ngspice run's wrdata files.

    python3 -m vireo_meas.post BENCH [options]

Run from the project's root. The run folder is $SIGNOFF_DIR, or --dir when that is unset.
Prints figures as `name = number`, one a line, and nothing else on standard output. Exits 1,
with the reason on stderr and no figure printed, when a file is missing, empty or garbled or a
figure cannot be found: a check that can't run fails.

Benches (files in the run folder; figure names fixed by the specification's lock):
  ac      ac_low.txt ac_high.txt (f, re, im of H = differential out / differential source)
          fc_low_mhz fc_high_mhz ratio att3_low_db att3_high_db dc_gain_low_db dc_gain_high_db
  hd3     --f0 HZ; hd3.txt (t, v: differential output, uniform, coherent)
          hd3_dbc hd2_dbc fund_mv
  noise   noise_low.txt noise_high.txt (f, onoise V/rtHz), nac_low.txt nac_high.txt (f, re, im)
          vn_low_uv vn_high_uv fc_low_mhz_noise fc_high_mhz_noise
  cmfb    lgv_<node>_<range>.txt (f, re, im of v(driver side), then of v(load side), with the
          voltage injected) and lgi_<node>_<range>.txt (f, re, im of the load side's current,
          with 1 A injected), node v1 vl v3, range low high; T by loop.middlebrook
          pm_<node>_<range>_deg fu_<node>_<range>_mhz pm_low_deg pm_high_deg
  noise_contrib  noise_contrib_low.txt noise_contrib_high.txt (ngspice's `print all` of the
          integrated noise summary, 10 kHz to the nominal corner) and cells.spice (the cells'
          netlists as simulated, which class gm_cell's devices by their nets)
          vn_band_<range>_uv share_<class>_<range>_pct (classes of vireo_meas.noise.classify)
"""

import argparse
import math
import os
import sys

import numpy as np

from . import io, loop, noise, response, spectrum, tran
from .io import MeasError

RANGES = ("low", "high")
LOOP_NODES = ("v1", "vl", "v3")
# bench tune's loop record (benches/tune/loop.sp)
LOOP_VECTORS = ("rstn", "done", "code5", "code4", "code3", "code2", "code1", "code0", "vd",
                "m5", "m4", "m3", "m2", "m1", "m0", "strobe", "cmp")
TRAN_VECTORS = ("vsrc", "vout", "idd", "cm1", "cml", "cm3", "vref", "rstn", "done",
                "code5", "code4", "code3", "code2", "code1", "code0")
NOISE_F_LO = 1e4       # Hz, start of the noise band (specification: 10 kHz to the corner)
GAIN_TARGET_DB = -6.0  # passband gain the tran bench's combined figure is compared with


def bench_ac(run, args):
    out, fig = [], {}
    for r in RANGES:
        f, (h,) = io.read_sweep(os.path.join(run, f"ac_{r}.txt"))
        fig[r] = response.ac_figures(f, h)
    out.append(("fc_low_mhz", fig["low"]["fc_hz"] / 1e6))
    out.append(("fc_high_mhz", fig["high"]["fc_hz"] / 1e6))
    out.append(("ratio", fig["high"]["fc_hz"] / fig["low"]["fc_hz"]))
    for r in RANGES:
        out.append((f"att3_{r}_db", fig[r]["att_db"]))
    for r in RANGES:
        out.append((f"dc_gain_{r}_db", fig[r]["dc_gain_db"]))
    return out


def bench_hd3(run, args):
    if args.f0 is None:
        raise MeasError("hd3 needs --f0 (the tone frequency, Hz)")
    t, (v,), _ = io.read_record(os.path.join(run, "hd3.txt"))
    fig = spectrum.hd_figures(t, v, args.f0)
    return [("hd3_dbc", fig["hd3_dbc"]), ("hd2_dbc", fig["hd2_dbc"]),
            ("fund_mv", 1e3 * fig["fund_v"])]


def bench_noise(run, args):
    fig = {}
    for r in RANGES:
        fn, (on,) = io.read_sweep(os.path.join(run, f"noise_{r}.txt"), is_complex=False)
        fh, (h,) = io.read_sweep(os.path.join(run, f"nac_{r}.txt"))
        fig[r] = noise.noise_figures(fn, on, fh, h, NOISE_F_LO)
    out = [(f"vn_{r}_uv", 1e6 * fig[r]["vn_v"]) for r in RANGES]
    out += [(f"fc_{r}_mhz_noise", fig[r]["fc_hz"] / 1e6) for r in RANGES]
    return out


def bench_noise_contrib(run, args):
    out = []
    cells = os.path.join(run, "cells.spice")
    if not os.path.isfile(cells):
        raise MeasError(f"{cells}: missing file (the netlist that names the cells' devices)")
    with open(cells, encoding="ascii", errors="replace") as fh:
        roles = noise.cell_roles(fh.read())
    for r in RANGES:
        path = os.path.join(run, f"noise_contrib_{r}.txt")
        if not os.path.isfile(path):
            raise MeasError(f"{path}: missing file")
        with open(path, encoding="ascii", errors="replace") as fh:
            total, dev = noise.parse_contributions(fh)
        out.append((f"vn_band_{r}_uv", 1e6 * total))
        for cls, pct in sorted(noise.shares(dev, roles).items(), key=lambda kv: -kv[1]):
            out.append((f"share_{cls}_{r}_pct", pct))
    return out


def bench_cmfb(run, args):
    out = []
    for r in RANGES:
        pms = {}
        for node in LOOP_NODES:
            f, (va, vc) = io.read_sweep(os.path.join(run, f"lgv_{node}_{r}.txt"), nvec=2)
            fi, (il,) = io.read_sweep(os.path.join(run, f"lgi_{node}_{r}.txt"))
            if len(fi) != len(f) or np.any(np.abs(fi / f - 1) > 1e-9):
                raise MeasError(f"lgv_{node}_{r}.txt and lgi_{node}_{r}.txt have different "
                                "frequency axes")
            t = loop.middlebrook(va, vc, il)
            pm, fu = loop.phase_margin(f, t)
            pms[node] = pm
            out.append((f"pm_{node}_{r}_deg", pm))
            out.append((f"fu_{node}_{r}_mhz", fu / 1e6))
        out.append((f"pm_{r}_deg", loop.least(pms)[1]))
    return out


def tran_lines(fig):
    """The tran bench's figures from each range's tran_figures."""
    out = [(f"gain_{r}_db", fig[r]["gain_db"]) for r in RANGES]
    out += [(f"cm_err_{r}_mv", fig[r]["cm_err_mv"]) for r in RANGES]
    out += [(f"idd_{r}_ma", fig[r]["idd_ma"]) for r in RANGES]
    out.append(("gain_db", tran.farthest({r: fig[r]["gain_db"] for r in RANGES},
                                         GAIN_TARGET_DB)[1]))
    out.append(("cm_err_mv", max(fig[r]["cm_err_mv"] for r in RANGES)))
    out.append(("idd_ma", max(fig[r]["idd_ma"] for r in RANGES)))
    return out


BENCHES = {"ac": bench_ac, "hd3": bench_hd3, "noise": bench_noise, "cmfb": bench_cmfb,
           "noise_contrib": bench_noise_contrib}


def run_folder(args):
    env = os.environ.get("SIGNOFF_DIR", "")
    if env:
        if args.dir and os.path.realpath(args.dir) != os.path.realpath(env):
            raise MeasError(f"--dir {args.dir} differs from SIGNOFF_DIR={env}")
        folder = env
    elif args.dir:
        folder = args.dir
    else:
        raise MeasError("no run folder: set SIGNOFF_DIR or give --dir")
    if not os.path.isdir(folder):
        raise MeasError(f"run folder {folder} does not exist")
    return folder


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m vireo_meas.post",
                                description="Print a bench's figures from its wrdata files.")
    p.add_argument("bench", choices=sorted(BENCHES))
    p.add_argument("--dir", help="run folder when SIGNOFF_DIR is unset")
    p.add_argument("--f0", type=float, help="hd3: tone frequency, Hz")
    args = p.parse_args(argv)
    try:
        lines = BENCHES[args.bench](run_folder(args), args)
    except (MeasError, OSError) as err:
        print(f"vireo_meas.post {args.bench}: error: {err}", file=sys.stderr)
        return 1
    bad = [name for name, value in lines if not math.isfinite(value)]
    if bad:
        print(f"vireo_meas.post {args.bench}: error: not finite: {', '.join(bad)}",
              file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
