"""Settling figures of the tuning loop's references (benches tune and tran).

The references are read at the end of the last settling period (just before the first RESET of
a pass) and against the same instant of the 4-period cycle one pass later, where the node's
kicks on them are the same.
"""

import numpy as np

from .io import MeasError
from .tran import rising_edge

BEFORE_EDGE = 2e-9   # s before a control edge, clear of its own kick
# V_d - Vs is read 2 ns after STROBE rises: the node has stopped ramping by then (it still drifts
# 0.2-0.3 mV/ns in DECIDE), and the latch, whose clock comes 3.9 to 8.5 ns after STROBE over the
# corners, has not yet fired, so its kickback (which depends on the
# comparator's previous decision) is not in the figure
AFTER_STROBE = 2e-9


def falling_edge(t, v, level, after=None, what="signal"):
    """Time (s) of the first downward crossing of level, at or after `after`."""
    return rising_edge(t, -np.asarray(v, dtype=float), -level, after=after, what=what)


def at(t, v, when, what="signal"):
    """v interpolated at `when`, which must lie inside the record."""
    if not t[0] <= when <= t[-1]:
        raise MeasError(f"{what} wanted at {when:g} s, outside the record "
                        f"({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(when, t, v))


def reference_errors(t, refs, t_first, t_later):
    """Vs, VCM_M and VMID at t_first against t_later (both just before a first RESET).

    refs holds vh, vl, vcm_m and vmid. Returns settle_vs_pct (in % of 2 Vs), settle_vcm_mv and
    settle_vmid_mv."""
    def levels(when):
        return {k: at(t, refs[k], when, what=k) for k in ("vh", "vl", "vcm_m", "vmid")}
    first, later = levels(t_first - BEFORE_EDGE), levels(t_later - BEFORE_EDGE)
    vs_first = first["vh"] - first["vl"]
    vs_later = later["vh"] - later["vl"]
    if vs_later <= 0:
        raise MeasError(f"Vs is {vs_later:g} V at {t_later:g} s")
    return [("settle_vs_pct", 100.0 * (vs_first - vs_later) / (2.0 * vs_later)),
            ("settle_vcm_mv", 1e3 * (first["vcm_m"] - later["vcm_m"])),
            ("settle_vmid_mv", 1e3 * (first["vmid"] - later["vmid"]))]


def step_mv(t, v, when, window, what="signal"):
    """Largest move of v (mV, signed) within `window` after `when`, against its level just
    before."""
    base = at(t, v, when - BEFORE_EDGE, what=what)
    if when + window > t[-1]:
        raise MeasError(f"the record ends {t[-1] - when:g} s after the {what} edge, "
                        f"{window:g} s needed")
    inside = (t >= when) & (t <= when + window)
    moves = np.asarray(v)[inside] - base
    k = int(np.argmax(np.abs(moves)))
    return 1e3 * float(moves[k])


def strobe_margin(t, vd, vh, vl, t_strobe):
    """V_d - Vs (V) just after STROBE's edge at t_strobe, before the latch fires, and Vs."""
    when = t_strobe + AFTER_STROBE
    vs = at(t, vh, when, "vh") - at(t, vl, when, "vl")
    return at(t, vd, when, "vd") - vs, vs
