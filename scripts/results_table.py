#!/usr/bin/env python3
"""The README's results table, from the last `signoff run` (generator of that table).

    python3 scripts/results_table.py [--datasheet] [SPEC_DIR [CONFIG ...]]

SPEC_DIR defaults to build/signoff/vireo_ladder/spec and the configurations to the filter's; for
the core, `build/signoff/core/spec signoff/core.toml signoff/core.limits.toml`.

Reads table.md (limits, worst case, status) and values.csv (every corner and sample) that
`signoff run signoff/vireo_ladder.toml` leaves, and prints a Markdown table: each row's limit,
its figure at tt (for a row with mismatch samples: the range over the samples at tt), its worst
figure over the corners with where, the netlist that made it, and the status as signoff printed
it. signoff calls a run "on the schematic" whenever any block in it is a schematic, so the netlist
column says which: the drawn core (gm_cell, cmfb_amp) is extracted in every bench that instances
it, and the blocks that are not drawn stay schematic. With --datasheet it prints the datasheet's
form instead: minimum, typical (tt, or the mean of its samples) and maximum over every corner and
sample, the netlist and the bench, then the model bench's fitted parameters at each corner.
"""

import csv
import os
import sys
import tomllib

DATASHEET = "--datasheet" in sys.argv[1:]
ARGS = [a for a in sys.argv[1:] if a != "--datasheet"]
SPEC = ARGS[0] if ARGS else "build/signoff/vireo_ladder/spec"
CONFIGS = ARGS[1:] or ("signoff/vireo_ladder.toml", "signoff/vireo_ladder.limits.toml")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
MODEL_FIGURES = (("gm_ms", "gm", "mS"), ("gm3_ma_v3", "gm3", "mA/V^3"), ("go_us", "go", "uS"),
                 ("tau_ps", "tau", "ps"), ("cin_ff", "cin", "fF"), ("cout_ff", "cout", "fF"),
                 ("cctl_ff", "cctl", "fF"), ("vctl0_v", "vctl0", "V"), ("gctl_us", "gctl", "uS"),
                 ("gocm_us", "gocm", "uS"),
                 ("gicm_us", "gicm", "uS"), ("idd_ua", "idd", "uA"), ("vcm_v", "vcm", "V"),
                 ("err_low_pct", "corner error, low range", "%"),
                 ("err_high_pct", "corner error, high range", "%"),
                 ("err_bare_high_pct", "same, high range, without cin, cout, tau", "%"),
                 ("round_trip_err_pct", "model fitted again against its parameters", "%"))
# benches whose decks instance gm_cell or cmfb_amp (the whole filter, or the cells themselves)
CORE_BENCHES = {"ac", "hd3", "noise", "cmfb", "tran", "cm_offset", "node_cap", "noise_contrib",
                "cmfb_node", "gm_cell", "model", "tune", "tune_trial", "tune_start",
                "tune_cap_ratio", "tune_master_pm"}
LOGIC_BENCHES = {"logic": "RTL in Icarus", "flow": "routed netlist (sky130hd)"}


def row_benches():
    benches = {}
    for path in CONFIGS:
        with open(path, "rb") as fh:
            for spec in tomllib.load(fh).get("spec", []):
                benches[spec["name"]] = spec["figure"].split(".")[0]
    return benches


def netlist(bench):
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    if bench not in CORE_BENCHES:
        return "schematic"
    if bench in ("gm_cell", "cmfb_node"):
        return "extracted"
    if bench == "model":
        return "model against extracted core, rest schematic"
    return "extracted core, rest schematic"


def main():
    rows = {}
    order = []
    with open(os.path.join(SPEC, "values.csv"), newline="") as fh:
        for rec in csv.DictReader(fh):
            name = rec["row"]
            if name not in rows:
                rows[name] = []
                order.append(name)
            rows[name].append(rec)
    table = []
    with open(os.path.join(SPEC, "table.md")) as fh:
        for line in fh:
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if len(cells) == 8 and cells[0] not in ("Row", "---"):
                table.append(cells)
    if len(table) < len(order):
        raise SystemExit("table.md has fewer rows than values.csv")
    benches = row_benches()
    form = datasheet_line if DATASHEET else readme_line
    print(form(None))
    print("|---" * form(None).count(" | ") + "|---|")
    for about, limit, worst, unit, where, least, greatest, status, name, tt in measured(
            table, order, rows):
        print(form(dict(about=about, limit=limit, worst=worst, unit=unit, where=where,
                        least=least, greatest=greatest, status=status, name=name, tt=tt,
                        bench=benches.get(name))))
    if DATASHEET:
        model_parameters()


def measured(table, order, rows):
    """table.md's rows with each row's name and its values at tt (name None: not measured)."""
    names = iter(order)
    for cells in table:
        if cells[-1].startswith("not measured"):
            yield (*cells, None, [])
            continue
        name = next(names)
        yield (*cells, name, [float(r["value"]) for r in rows[name]
                              if r["where"].split()[0] == "tt"])


def readme_line(r):
    """One row of the README's table; its header for r None."""
    if r is None:
        return "| row | limit | tt | worst (where) | unit | netlist | status |"
    if r["name"] is None:
        return f"| {r['about']} | {r['limit']} | - | - | {r['unit']} | - | {r['status']} |"
    tt = r["tt"]
    if not tt:
        tt_text = "not run at tt"
    elif len(tt) == 1:
        tt_text = f"{tt[0]:.4g}"
    else:
        tt_text = f"{min(tt):.4g} to {max(tt):.4g} ({len(tt)} samples)"
    return (f"| {r['about']} ({r['name']}) | {r['limit']} | {tt_text} | "
            f"{float(r['worst']):.4g} ({r['where']}) | {r['unit']} | {netlist(r['bench'])} | "
            f"{r['status']} |")


def datasheet_line(r):
    """One row of the datasheet's table; its header for r None."""
    if r is None:
        return "| figure | min | typ | max | unit | limit | netlist | bench |"
    if r["name"] is None:
        return f"| {r['about']} | - | - | - | {r['unit']} | {r['limit']} | - | not measured |"
    tt = r["tt"]
    typ = f"{sum(tt) / len(tt):.4g}" if tt else "-"
    if len(tt) > 1:
        typ += f" ({len(tt)} samples)"
    return (f"| {r['about']} ({r['name']}) | {float(r['least']):.4g} | {typ} | "
            f"{float(r['greatest']):.4g} | {r['unit']} | {r['limit']} | {netlist(r['bench'])} | "
            f"{r['bench']} |")


def model_parameters():
    print()
    print("| model parameter | " + " | ".join(CORNERS) + " | unit |")
    print("|---|" + "---|" * (len(CORNERS) + 1))
    figures = {}
    for corner in CORNERS:
        path = os.path.join(SPEC, "model", corner, "command.log")
        with open(path) as fh:
            figures[corner] = dict((k.strip(), float(v)) for k, v in
                                   (line.split("=") for line in fh if "=" in line))
    for key, label, unit in MODEL_FIGURES:
        values = " | ".join(f"{figures[c][key]:.4g}" for c in CORNERS)
        print(f"| {label} | {values} | {unit} |")


if __name__ == "__main__":
    main()
