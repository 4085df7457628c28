#!/usr/bin/env python3
"""Predistortion of the three capacitor banks (design aid; it writes nothing).

    python3 scripts/predistort.py NODE_CAP_RUN [AC_RUN] [--gm-ms 0.506]

NODE_CAP_RUN is the run folder of the block bench node_cap at one corner (for example
build/signoff/vireo_ladder.sim.node_cap/spec/node_cap/tt): its run.log holds each node's
capacitance C_k per side (bank and every parasitic on the node) and conductance G_k per side, in
both ranges. With the cell's gm (block bench gm_cell), each node's time constant is
tau_k = C_k / gm and its loss eps_k = G_k / gm, less 1 on V1 and V3, where G_k holds the
terminating cell's own gm (vireo_meas.ladder's node equations).

The banks are then sized so that the node equations put the high range on 19.2 MHz and the low
range on 9.6 MHz, with the node time constants in the ladder's ratios 2:3:2: the fixed half of
each bank takes the high range's change, the switched half the rest of the low range's. The
script reads the present unit sizes from cells/vireo_ladder.sp and prints new square unit sizes
(5 units a half, C = 2.00 fF/um2 (w + 0.15)(l + 0.15) at tt). Given AC_RUN (a run folder of
bench ac, same corner and same netlist), it prints the corner that the node equations predict
from the measured nodes beside the one the transistors give, and aims each range's target off
by their ratio (the node equations leave out the cells' excess phase and the output stage).
"""

import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from vireo_meas import io, ladder, response  # noqa: E402

CA = 2.00e-15      # F/um2, cap_mim_m3_1 at tt
DW = 0.15          # um, the kit's edge term at tt
UNITS = 5          # unit MIMs a half, per side
NODES = ("1", "l", "3")
TARGET = {"low": 9.6e6, "high": 19.2e6}
TOP = os.path.join(ROOT, "cells", "vireo_ladder.sp")


def unit_c(w, l):
    return CA * (w + DW) * (l + DW)


def unit_w(c):
    return math.sqrt(c / CA) - DW


def banks():
    text = open(TOP).read()
    out = {}
    for k in NODES:
        m = re.search(rf"^xb{k} .*wf=([\d.]+) lf=([\d.]+) ws=([\d.]+) ls=([\d.]+)", text, re.M)
        if not m:
            raise SystemExit(f"bank xb{k} with wf lf ws ls not found in {TOP}")
        wf, lf, ws, ls = map(float, m.groups())
        out[k] = (UNITS * unit_c(wf, lf), UNITS * unit_c(ws, ls))
    return out


def node_figures(run):
    figs = {}
    with open(os.path.join(run, "run.log")) as fh:
        for line in fh:
            m = re.match(r"^([cg][1l3]_(?:low|high)_(?:pf|us)) = (\S+)$", line.strip())
            if m:
                figs[m.group(1)] = float(m.group(2))
    need = [f"{q}{k}_{r}_{u}" for k in NODES for r in TARGET for q, u in (("c", "pf"), ("g", "us"))]
    missing = [n for n in need if n not in figs]
    if missing:
        raise SystemExit(f"{run}/run.log lacks {', '.join(missing)}")
    return figs


def main():
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("node_cap_run")
    p.add_argument("ac_run", nargs="?")
    p.add_argument("--gm-ms", type=float, default=0.506,
                   help="the cell's gm at this corner (block bench gm_cell), mS")
    a = p.parse_args()
    gm = a.gm_ms * 1e-3
    figs = node_figures(a.node_cap_run)
    tau, eps, want = {}, {}, {}
    for r in TARGET:
        tau[r] = [figs[f"c{k}_{r}_pf"] * 1e-12 / gm * 1e9 for k in NODES]      # ns
        g = [figs[f"g{k}_{r}_us"] * 1e-6 / gm for k in NODES]
        eps[r] = (g[0] - 1.0, g[1], g[2] - 1.0)
        ratios = [t * (9.6e6 / TARGET[r]) for t in ladder.TAU_LOW_NS]
        aim = TARGET[r]
        if a.ac_run:
            f, (h,) = io.read_sweep(os.path.join(a.ac_run, f"ac_{r}.txt"))
            fm = response.corner(f, ladder.response(f, tau[r], eps[r]))
            ft = response.corner(f, h)
            aim = TARGET[r] * fm / ft
            print(f"{r:4s}: corner: node equations {fm / 1e6:.3f} MHz, transistors "
                  f"{ft / 1e6:.3f} MHz: aim the node equations at {aim / 1e6:.3f} MHz")
        want[r] = ladder.tau_for_corner(aim, eps[r], ratios)
        print(f"{r:4s}: tau (ns) " + " ".join(f"{t:.3f}" for t in tau[r]) +
              "  eps " + " ".join(f"{e:.4f}" for e in eps[r]) +
              "  wanted tau " + " ".join(f"{t:.3f}" for t in want[r]))
    b = banks()
    for i, k in enumerate(NODES):
        d_fix = (want["high"][i] - tau["high"][i]) * 1e-9 * gm
        d_sw = (want["low"][i] - tau["low"][i]) * 1e-9 * gm - d_fix
        cf, cs = b[k]
        cf2, cs2 = cf + d_fix, cs + d_sw
        par = figs[f"c{k}_high_pf"] * 1e-12 - cf
        print(f"node V{k.upper()}: {figs[f'c{k}_low_pf']:.3f} / {figs[f'c{k}_high_pf']:.3f} pF "
              f"per side (low / high); in the high range {par * 1e12:.3f} pF beyond the fixed half")
        print(f"    fixed {cf*1e12:.3f} -> {cf2*1e12:.3f} pF: wf = lf = {unit_w(cf2/UNITS):.2f}; "
              f"switched {cs*1e12:.3f} -> {cs2*1e12:.3f} pF: ws = ls = {unit_w(cs2/UNITS):.2f}")


if __name__ == "__main__":
    main()
