"""Shared steps of the command benches that run the whole circuit with its logic."""

import os
import re
import shutil
import subprocess
import sys
import tomllib

from vireo_meas import io, post, response
from vireo_meas.io import MeasError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("vireo_filter.sp", "tune_master.sp", "tune_logic.sp", "vireo_ladder.sp")
RTL = os.path.join(ROOT, "rtl", "tune_ctrl.sv")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation interrupted|"
                        r"no such vector|not found|singular matrix|timestep too small|"
                        r"unrecognized parameter|model issue|can not be reused|"
                        r"has already run",
                        re.IGNORECASE)
CONFIG = os.path.join(ROOT, "signoff", "vireo_ladder.toml")
TUNE = os.path.join(ROOT, "benches", "tune")
TARGET_HZ = {"low": 9.6e6, "high": 19.2e6}
DEFAULT_MINUTES = 30   # signoff's limit for a bench that gives no `minutes`


def bench_minutes(script=None):
    """The `minutes` of the configuration's bench whose command runs script (default: this run's).

    Each ngspice process gets that limit, so that no process stops before signoff would stop
    the bench."""
    script = os.path.realpath(script or sys.argv[0])
    try:
        with open(CONFIG, "rb") as fh:
            benches = tomllib.load(fh).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise MeasError(f"{CONFIG}: {err}")
    for bench in benches:
        words = bench.get("command", "").split()
        if any(os.path.realpath(os.path.join(ROOT, w)) == script for w in words):
            return bench.get("minutes", DEFAULT_MINUTES)
    raise MeasError(f"no bench in {CONFIG} runs {script}")


def stage(run):
    """Copy signoff's header and cell netlist and the project's upper levels into run."""
    for src, dst in ((os.environ["SIGNOFF_HEADER"], "header.spice"),
                     (os.environ["SIGNOFF_NETLIST"], "cells.spice")):
        if os.path.realpath(src) != os.path.realpath(os.path.join(run, dst)):
            shutil.copy(src, os.path.join(run, dst))
    for name in CELLS:
        shutil.copy(os.path.join(ROOT, "cells", name), run)


def compile_rtl(folder):
    """tune_ctrl's RTL compiled by Icarus into folder/tune_ctrl.vvp (the d_cosim model's name)."""
    if shutil.which("iverilog") is None:
        raise MeasError("iverilog is not on PATH")
    out = os.path.join(folder, "tune_ctrl.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", out, RTL], capture_output=True,
                          text=True, timeout=120)
    if done.returncode != 0 or not os.path.isfile(out):
        raise MeasError(f"iverilog {RTL}: exit {done.returncode}: {done.stderr.strip()[:300]}")
    return out


def ngspice_all(jobs):
    """Run decks at once, one ngspice process each; jobs is a list of (folder, deck).

    Every process must exit 0 with no error line in its log, within the bench's minutes."""
    minutes = bench_minutes()
    procs = []
    for folder, deck in jobs:
        log = open(os.path.join(folder, os.path.splitext(deck)[0] + ".log"), "w")
        procs.append((folder, deck, log, subprocess.Popen(
            ["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for folder, deck, log, proc in procs:
        try:
            code = proc.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            proc.kill()
            proc.wait()
            code = f"time-out after {minutes} min"
        log.close()
        with open(log.name, errors="replace") as fh:
            bad = [line.strip() for line in fh if ERROR_LINE.search(line)]
        if code != 0 or bad:
            failed.append(f"ngspice {deck} in {folder}: exit {code}"
                          + (f", {bad[0]}" if bad else ""))
    if failed:
        raise MeasError("; ".join(failed))


def report(bench, main):
    """Print main()'s figures as `name = number`; any failure exits 1 with its reason."""
    try:
        lines = main()
    except (MeasError, OSError, KeyError, ValueError) as err:
        print(f"{bench} bench: error: {err}", file=sys.stderr)
        sys.exit(1)
    for name, value in lines:
        print(f"{name} = {value:.6g}")


def corners_at(run, code, name="ac", supply=None):
    """Both ranges' -3 dB corners (Hz) of the whole top with the filter's code held at code.

    Runs bench tune's ac deck in run/name, with tune_logic replaced by static levels, at the
    corner's supply or at supply (V) if given."""
    folder = os.path.join(run, name)
    os.makedirs(folder, exist_ok=True)
    for deck in ("ac.sp", "logic_static.sp"):
        shutil.copy(os.path.join(TUNE, deck), folder)
    with open(os.path.join(folder, "code.spice"), "w") as fh:
        fh.write(f"* the code read from the loop's CODE pins\n.param code={code}\n")
        fh.write(f".param supply={'{vdd}' if supply is None else supply}\n")
    ngspice_all([(folder, "ac.sp")])
    fc = {}
    for r in post.RANGES:
        f, (h,) = io.read_sweep(os.path.join(folder, f"ac_{r}.txt"))
        fc[r] = response.corner(f, h)
    return fc
