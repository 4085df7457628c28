"""Input-referred noise integrated over a band.

Conventions: f in Hz; onoise the output noise density in V/sqrt(Hz) (ngspice onoise_spectrum);
H the gain from the differential source to the differential output (complex or magnitude).

    vin(f)  = onoise(f) / |H(f)|            (|H| in dB interpolated onto the noise grid in log f)
    vn_rms  = sqrt( integral from f_lo to f_hi of vin(f)^2 df )

The integral is a trapezoid in linear f over the noise grid's points inside the band, with the
two end points added at f_lo and f_hi, their vin^2 interpolated linearly in log f and log vin^2
(exact for a flat or a 1/f density). The band must lie inside both grids.
"""

import numpy as np

from .io import MeasError
from .response import corner, db


def _loglog_at(f, p, fx):
    return float(10.0 ** np.interp(np.log10(fx), np.log10(f), np.log10(p)))


def integrate_band(f, density, f_lo, f_hi):
    """sqrt of the integral of density^2 from f_lo to f_hi (same unit as density * sqrt(Hz))."""
    f = np.asarray(f, dtype=float)
    p = np.asarray(density, dtype=float) ** 2
    if not f_lo < f_hi:
        raise MeasError(f"noise band is empty: {f_lo:g} Hz to {f_hi:g} Hz")
    if f_lo < f[0] or f_hi > f[-1]:
        raise MeasError(f"noise band {f_lo:g} to {f_hi:g} Hz is not inside the grid "
                        f"{f[0]:g} to {f[-1]:g} Hz")
    if np.any(p <= 0):
        raise MeasError("noise density of zero or less")
    inside = (f > f_lo) & (f < f_hi)
    fb = np.concatenate(([f_lo], f[inside], [f_hi]))
    pb = np.concatenate(([_loglog_at(f, p, f_lo)], p[inside], [_loglog_at(f, p, f_hi)]))
    return float(np.sqrt(np.sum(0.5 * (pb[1:] + pb[:-1]) * np.diff(fb))))


def input_density(f_noise, onoise, f_h, h, f_lo, f_hi):
    """(f, vin) on the noise grid restricted to [f_lo, f_hi] plus its neighbours;
    |H| is interpolated in dB and log f from its own grid, which must cover the band."""
    f_noise = np.asarray(f_noise, dtype=float)
    f_h = np.asarray(f_h, dtype=float)
    if f_lo < f_h[0] or f_hi > f_h[-1]:
        raise MeasError(f"gain grid {f_h[0]:g} to {f_h[-1]:g} Hz does not cover the noise "
                        f"band {f_lo:g} to {f_hi:g} Hz")
    # keep one grid point beyond each band end, inside the gain grid, for the end interpolation
    i0 = max(int(np.searchsorted(f_noise, f_lo, side="right")) - 1, 0)
    i1 = min(int(np.searchsorted(f_noise, f_hi, side="left")) + 1, len(f_noise))
    fs = f_noise[i0:i1]
    keep = (fs >= f_h[0]) & (fs <= f_h[-1])
    fs = fs[keep]
    on = np.asarray(onoise, dtype=float)[i0:i1][keep]
    if len(fs) < 2:
        raise MeasError("noise grid has fewer than 2 points in the band")
    gain_db = np.interp(np.log10(fs), np.log10(f_h), db(h))
    return fs, on / 10.0 ** (gain_db / 20.0)


def noise_figures(f_noise, onoise, f_h, h, f_lo=1e4):
    """dict: fc_hz (-3 dB corner of H, as in the ac bench), vn_v (input-referred rms noise,
    V, integrated from f_lo to fc)."""
    fc = corner(f_h, h)
    if fc <= f_lo:
        raise MeasError(f"corner {fc:g} Hz is not above the band start {f_lo:g} Hz")
    fs, vin = input_density(f_noise, onoise, f_h, h, f_lo, fc)
    return {"fc_hz": fc, "vn_v": integrate_band(fs, vin, f_lo, fc)}


# --- contributions (ngspice's integrated noise summary) --------------------------------------
# `noise ... pts_per_summary` followed by `print all > FILE` in the integrated-noise plot writes
# lines `inoise_total = V` and `inoise_total.<kind>.<path> = V` (kind m or r) and, for each noise
# source of a device, `inoise_total.<kind>.<path>.<source> = V` (or _<source> for resistors).
# Each value is an rms voltage (V): the root sum of squares of the devices' values is the total.

import re as _re

_SOURCE = _re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rs|rg)"
                      r"|_(1overf|thermal))$")
_LINE = _re.compile(r"^inoise_total(?:[._](\S+))? = (\S+)$")

# cell instance name prefix -> device class inside a transconductor
CELL_CLASSES = (("xt", "tail"), ("xm", "pair"), ("xpf", "load_fixed"), ("xps", "load_steered"),
                ("xr", "degen"))
# top-level instance -> block class, tried in this order (xbias before xb)
BLOCK_CLASSES = (("xbias", "bias"), ("xtd", "trim_drv"), ("xs", "follower"), ("xa", "cmfb"),
                 ("xb", "bank"))


def parse_contributions(lines):
    """(total_v, {device path: rms volts}) from the summary lines; every device once.

    Raises MeasError on no total, no device, a value that does not parse, or a total that the
    devices' root sum of squares does not reproduce within 1%."""
    total, dev = None, {}
    for n, line in enumerate(lines, 1):
        text = line.strip()
        if not text.startswith("inoise_total"):
            continue
        m = _LINE.match(text)
        if not m:
            raise MeasError(f"line {n}: not a noise summary line: {text[:70]!r}")
        try:
            v = float(m.group(2))
        except ValueError:
            raise MeasError(f"line {n}: value does not parse: {text[:70]!r}")
        if not np.isfinite(v) or v < 0:
            raise MeasError(f"line {n}: value not a finite rms voltage: {text[:70]!r}")
        name = m.group(1)
        if name is None:
            total = v
        elif not _SOURCE.search(name):
            dev[name] = v
    if total is None or total <= 0:
        raise MeasError("no inoise_total line")
    if not dev:
        raise MeasError("no device contributions")
    rss = float(np.sqrt(sum(v * v for v in dev.values())))
    if abs(rss / total - 1) > 0.01:
        raise MeasError(f"devices' root sum of squares {rss:.4g} V differs from the total "
                        f"{total:.4g} V")
    return total, dev


def cell_roles(netlist, cell="gm_cell"):
    """{instance name: class} for the devices inside CELL's subcircuit in a SPICE text, from each
    device's model and nets, so that renumbered (extracted) devices are classed as the schematic's.
    Dummies (every terminal on one net) are 'dummy'. Raises MeasError when the subcircuit is not
    there or holds no tail and no pair."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        text = raw.strip()
        low = text.lower()
        if low.startswith(".subckt") and len(low.split()) > 1 and low.split()[1] == cell:
            inside = True
            continue
        if inside and low.startswith(".ends"):
            break
        if not inside or not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    roles = {}
    for line in lines:
        tokens = line.lower().split()
        model = next((i for i, t in enumerate(tokens) if t.startswith("sky130_fd_pr__")), None)
        if not tokens[0].startswith("x") or model is None:
            continue
        name, nets, kind = tokens[0], tokens[1:model], tokens[model]
        if "res_high_po" in kind:
            roles[name] = "degen"
        elif "cap_mim" in kind:
            roles[name] = "cell_other"
        elif len(nets) == 4 and len(set(nets)) == 1:
            roles[name] = "dummy"
        elif "pfet" in kind and len(nets) == 4:
            roles[name] = {"vbp": "load_fixed", "vctl": "load_steered"}.get(nets[1], "cell_other")
        elif "nfet_01v8_lvt" in kind and len(nets) == 4 and nets[1] in ("inp", "inn"):
            roles[name] = "pair"
        elif "nfet_01v8" in kind and len(nets) == 4 and nets[1] == "vbn":
            roles[name] = "tail"
        else:
            roles[name] = "cell_other"
    found = set(roles.values())
    if "tail" not in found or "pair" not in found:
        raise MeasError(f"no subcircuit {cell} with a tail and a pair in the netlist")
    return roles


def classify(path, roles=None):
    """Class of a device path such as m.xdut.xg4.xt1.msky130_fd_pr__nfet_01v8: the device
    class inside a transconductor (tail, pair, ...), else the block class, else 'other'. With
    roles (from cell_roles) the transconductor's devices are looked up by instance name, else
    by the schematic's name prefixes."""
    parts = path.split(".")
    try:
        i = parts.index("xdut")
    except ValueError:
        return "other"
    if len(parts) < i + 3:
        return "other"
    block, inst = parts[i + 1], parts[i + 2]
    if _re.fullmatch(r"xg\d", block):
        if roles is not None:
            return roles.get(inst, "cell_other")
        for prefix, cls in CELL_CLASSES:
            if inst.startswith(prefix):
                return cls
        return "cell_other"
    for prefix, cls in BLOCK_CLASSES:
        if block.startswith(prefix):
            if cls == "follower" and inst.startswith("xms"):
                return "follower_sink"
            return cls
    return "other"


def shares(dev, roles=None):
    """{class: percent of the total noise power}, every class of classify() that occurs."""
    power = {}
    for path, v in dev.items():
        cls = classify(path, roles)
        power[cls] = power.get(cls, 0.0) + v * v
    whole = sum(power.values())
    return {cls: 100.0 * p / whole for cls, p in power.items()}
