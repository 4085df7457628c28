#!/usr/bin/env python3
"""Runs every block's bench at the crossings of the specification's ranges and writes the record.

    python3 scripts/crossings.py [--out doc/crossings.md]

The corners are those of benches/crossings/crossings.toml beyond the lock's four. The record holds
what `signoff sim` printed, unedited, with its row lines (met or missed) gathered at the top.
"""

import argparse
import datetime
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "benches/crossings/crossings.toml"
CORNERS = ("ss_cold_rc_typ", "ff_hot_low_vdd", "ss_cold_rc_low", "ff_cold_rc_high")
CONDITIONS = {
    "ss_cold_rc_typ": "slow and cold: ss, 1.62 V, -40 C, typical res and cap",
    "ff_hot_low_vdd": "fast and hot at low supply: ff, 1.62 V, 85 C, res and cap low",
    "ss_cold_rc_low": "passives against transistors: ss, 1.62 V, -40 C, res and cap low",
    "ff_cold_rc_high": "passives against transistors: ff, 1.98 V, -40 C, res and cap high",
}
BENCHES = {
    "gm_cell": "gm_cell",
    "cmfb_amp": "cmfb_node",
    "cap_bank, trim_drv": "cap_bank trim_drv",
    "bias_tree": "bias_tree",
    "sf_buf": "sf_buf",
    "vireo_filter": "cm_offset ac cmfb hd3 noise",
    "tune_master, tune_ref, tune_cmp": "tune_start tune_cmp tune_trial tune_cap_ratio tune_master_pm",
    "vireo_ladder with the loop": "tran tune",
}


def bound_corners():
    """{row: its corners} for the rows that name fewer corners than all, with the reason."""
    rows = {}
    for path in ("signoff/vireo_ladder.toml", "signoff/vireo_ladder.limits.toml"):
        with open(os.path.join(ROOT, path), "rb") as fh:
            for spec in tomllib.load(fh).get("spec", []):
                if "corners" in spec:
                    rows[spec["name"]] = (spec["corners"], spec.get("reason", ""))
                elif "samples" in spec:
                    rows[spec["name"]] = (["tt"], "a row with mismatch samples and no corners "
                                          "of its own is judged at the typical corner")
    return rows


def annotate(line, bound):
    match = re.match(r"row (\w+),", line)
    if not match or match.group(1) not in bound:
        return line
    corners, reason = bound[match.group(1)]
    return f"{line} [the row binds at {', '.join(corners)} only: {reason}]"


def run():
    """Every crossing in one call, so that the corners run side by side; no mismatch samples."""
    benches = " ".join(BENCHES.values()).split()
    cmd = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(CORNERS), "--samples", "0",
           "-j", "8"]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    return " ".join(cmd), proc.returncode, proc.stdout + proc.stderr


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "crossings.md"))
    args = parser.parse_args()

    bound = bound_corners()
    command, code, text = run()
    failed = code != 0
    rows = [f"- {annotate(line.strip(), bound)}" for line in text.splitlines()
            if line.startswith("row ")]
    conditions = "\n".join(f"- {corner}: {what}" for corner, what in CONDITIONS.items())
    sections = [f"{conditions}\n\n`{command}` (exit {code}):\n\n```\n{text.rstrip()}\n```\n"]

    blocks = "\n".join(f"| {block} | {bench} |" for block, bench in BENCHES.items())
    record = (
        "# Crossings run\n\n"
        "Written by `make crossings` (scripts/crossings.py) on "
        f"{datetime.date.today().isoformat()}; rerun it to renew this file. Each block's bench ran "
        "once at each crossing of the specification's ranges, without mismatch samples, on the "
        "netlists that "
        "signoff/vireo_ladder.toml simulates (the drawn cells as extracted, the rest as "
        "schematic). These corners are not in the lock and gate nothing in CI. A row that the "
        "configuration binds at fewer corners is printed here too, with its corners and reason; "
        "`signoff sim` exits 1 when any printed row is missed.\n\n"
        "| block | benches |\n|---|---|\n" + blocks + "\n\n"
        "## Rows as signoff printed them\n\n" + ("\n".join(rows) or "(no row line printed)")
        + "\n\n## Output\n\n" + "\n".join(sections))
    with open(args.out, "w") as fh:
        fh.write(record)
    print(f"wrote {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
