#!/usr/bin/env python3
"""Predistortion of the three trimmed capacitor banks (design aid; it writes nothing).

    python3 scripts/predistort.py NODE_CAP_RUN [AC_RUN] [--gm-ms 0.506] [--code0-ratio 0.70]
                                  [--low-shift-pct -0.45]

NODE_CAP_RUN is the run folder of the block bench node_cap at one corner (for example
build/signoff/vireo_ladder.sim.node_cap/spec/node_cap/tt): its run.log holds each node's
capacitance C_k per side (bank and every parasitic on the node) and conductance G_k per side, in
both ranges at the reset code R0, and the capacitance at codes 0 and 63. With the cell's gm
(block bench gm_cell), each node's time constant is tau_k = C_k / gm and its loss
eps_k = G_k / gm, less 1 on V1 and V3, where G_k holds the terminating cell's own gm
(vireo_meas.ladder's node equations).

The banks are then sized so that the node equations put the high range on 19.2 MHz and the low
range on 9.6 MHz at R0, with the node time constants in the ladder's ratios 2:3:2, and so that
each node's capacitance at code 0 is the given fraction of its capacitance at R0. The step per
code scales with the array unit, the fixed base takes the rest of the high range, and the
switched base the rest of the low range. The units that are off add a little of their own
capacitance (OFF_SHARE, an estimate), so the script is run again on a fresh node_cap run until
the sizes settle. It reads the present sizes from cells/vireo_filter.sp and prints new square
sizes (5 base units a half, C = 2.00 fF/um2 (w + 0.15)(l + 0.15) at tt). Given AC_RUN (a run
folder of bench ac, same corner and same netlist), it prints the corner that the node equations
predict from the measured nodes beside the one the transistors give, and aims each range's
target off by their ratio (the node equations leave out the cells' excess phase and the output
stage).

The node's low-to-high capacitance ratio moves over the corners with the MIM (the node's
parasitics do not follow it), upwards at cap high by more than downwards at cap low.
--low-shift-pct moves the low range's capacitance off its target so that the ratio's residue is
centred between the corners; the low range's corner at tt moves up by about as much.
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
UNITS = 5          # base MIMs a half, per side
R0 = 24
CODES = 63
OFF_SHARE = 0.05   # share of an off unit's capacitance that still reaches the node
NODES = ("1", "l", "3")
TARGET = {"low": 9.6e6, "high": 19.2e6}
TOP = os.path.join(ROOT, "cells", "vireo_filter.sp")


def unit_c(w, l):
    return CA * (w + DW) * (l + DW)


def unit_w(c):
    return math.sqrt(c / CA) - DW


def banks():
    """{node: (fixed base, switched base, array unit)} in F, from the filter's netlist."""
    text = open(TOP).read().replace("\n+", " ")
    out = {}
    for k in NODES:
        m = re.search(rf"^xb{k} .*?wf=([\d.]+) lf=([\d.]+) ws=([\d.]+) ls=([\d.]+) wu=([\d.]+)",
                      text, re.M)
        if not m:
            raise SystemExit(f"bank xb{k} with wf lf ws ls wu not found in {TOP}")
        wf, lf, ws, ls, wu = map(float, m.groups())
        out[k] = (UNITS * unit_c(wf, lf), UNITS * unit_c(ws, ls), unit_c(wu, wu))
    return out


def node_figures(run):
    figs = {}
    with open(os.path.join(run, "run.log")) as fh:
        for line in fh:
            m = re.match(r"^([cg][1l3]_(?:low|high)(?:_code\d+)?_(?:pf|us)) = (\S+)$", line.strip())
            if m:
                figs[m.group(1)] = float(m.group(2))
    need = [f"{q}{k}_{r}_{u}" for k in NODES for r in TARGET for q, u in (("c", "pf"), ("g", "us"))]
    need += [f"c{k}_high_code{c}_pf" for k in NODES for c in (0, CODES)]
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
    p.add_argument("--code0-ratio", type=float, default=0.70,
                   help="each node's capacitance at code 0 over its capacitance at R0")
    p.add_argument("--low-shift-pct", type=float, default=0.0,
                   help="the low range's capacitance against its target at R0, percent")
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
        cf, cs, cu = b[k]
        high = figs[f"c{k}_high_pf"] * 1e-12
        low = figs[f"c{k}_low_pf"] * 1e-12
        high0 = figs[f"c{k}_high_code0_pf"] * 1e-12
        high63 = figs[f"c{k}_high_code{CODES}_pf"] * 1e-12
        step = (high63 - high0) / CODES
        t_high = want["high"][i] * 1e-9 * gm
        t_low = want["low"][i] * 1e-9 * gm * (1 + a.low_shift_pct / 100)

        # array unit: the step that puts code 0 at the wanted fraction of R0
        step2 = (1 - a.code0_ratio) * t_high / R0
        cu2 = cu * step2 / step
        # off units of both arrays in the high range at code 0, and of the switched base
        off_array = 2 * CODES * OFF_SHARE * (cu2 - cu)
        # switched base: the rest of the low range (the step is common to both arrays)
        d_sw = (t_low - t_high) - (low - high) - R0 * (step2 - step)
        cs2 = cs + d_sw / (1 - OFF_SHARE)
        # fixed base: the rest of the high range at code 0
        cf2 = cf + (a.code0_ratio * t_high - high0) - off_array - OFF_SHARE * (cs2 - cs)
        print(f"node V{k.upper()}: {low * 1e12:.3f} / {high * 1e12:.3f} pF per side at R0 (low / "
              f"high), code 0 {high0 / high:.4f}, code 63 {high63 / high:.4f} of R0 (high range)")
        print(f"    fixed base {cf * 1e12:.3f} -> {cf2 * 1e12:.3f} pF: "
              f"wf = lf = {unit_w(cf2 / UNITS):.2f}; switched base {cs * 1e12:.3f} -> "
              f"{cs2 * 1e12:.3f} pF: ws = ls = {unit_w(cs2 / UNITS):.2f}; array unit "
              f"{cu * 1e15:.2f} -> {cu2 * 1e15:.2f} fF: wu = {unit_w(cu2):.2f}")


if __name__ == "__main__":
    main()
