#!/usr/bin/env python3
"""Predistortion of the three capacitor banks from one ac run of the whole filter (design aid).

    python3 scripts/predistort.py RUN_FOLDER [--gm-ms 0.506]

RUN_FOLDER holds ac_low.txt and ac_high.txt from benches/ac.sp (for example
build/signoff/vireo_ladder.sim.ac/spec/ac/tt). The node-equation model (vireo_meas.ladder) is
fitted to each range; each node's effective capacitance per side is tau_k gm. The fixed half of
each bank takes the high range onto 19.2 MHz, the switched half then takes the low range onto
9.6 MHz, in the node ratios 2:3:2. The unit sizes in cells/vireo_ladder.sp are read, and the new
square unit sizes (5 units a half, C = 2.00 fF/um2 (w + 0.15)(l + 0.15) at tt) are printed.
Nothing is written: the designer copies the sizes into the netlist and runs ac again.
"""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from vireo_meas import io, ladder  # noqa: E402

CA = 2.00e-15      # F/um2, cap_mim_m3_1 at tt
DW = 0.15          # um, the kit's edge term at tt
UNITS = 5          # unit MIMs a half, per side
NODES = ("1", "l", "3")
TOP = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                   "cells", "vireo_ladder.sp")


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


def main():
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("run")
    p.add_argument("--gm-ms", type=float, default=0.506,
                   help="the cell's gm at this corner (block bench gm_cell), mS")
    a = p.parse_args()
    gm = a.gm_ms * 1e-3
    fitr = {}
    for r in ("low", "high"):
        f, (h,) = io.read_sweep(os.path.join(a.run, f"ac_{r}.txt"))
        fitr[r] = ladder.fit(f, h)
        fr = fitr[r]
        print(f"{r:4s}: tau (ns) " + " ".join(f"{t:.3f}" for t in fr["tau_ns"]) +
              "  eps " + " ".join(f"{e:.4f}" for e in fr["eps"]) +
              f"  a {fr['a']:.4f}  tau_out {fr['tau_out_ns']:.3f} ns  fit {fr['rms_db']:.4f} dB rms")
    t_high = ladder.tau_for_corner(19.2e6, fitr["high"]["eps"], [t / 2 for t in ladder.TAU_LOW_NS])
    t_low = ladder.tau_for_corner(9.6e6, fitr["low"]["eps"])
    b = banks()
    for i, k in enumerate(NODES):
        ceff_h = fitr["high"]["tau_ns"][i] * 1e-9 * gm
        ceff_l = fitr["low"]["tau_ns"][i] * 1e-9 * gm
        d_fix = (t_high[i] - fitr["high"]["tau_ns"][i]) * 1e-9 * gm
        d_sw = (t_low[i] - fitr["low"]["tau_ns"][i]) * 1e-9 * gm - d_fix
        cf, cs = b[k]
        cf2, cs2 = cf + d_fix, cs + d_sw
        print(f"node V{k.upper()}: effective {ceff_l*1e12:.3f} / {ceff_h*1e12:.3f} pF per side "
              f"(low / high); parasitics about {(ceff_h - cf)*1e12:.3f} pF in the high range")
        print(f"    fixed {cf*1e12:.3f} -> {cf2*1e12:.3f} pF: wf = lf = {unit_w(cf2/UNITS):.2f}; "
              f"switched {cs*1e12:.3f} -> {cs2*1e12:.3f} pF: ws = ls = {unit_w(cs2/UNITS):.2f}")


if __name__ == "__main__":
    main()
