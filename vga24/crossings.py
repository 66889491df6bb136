"""Crossings of the specification's ranges: each block's shortest testbench, run once outside
sign-off at process, passive, supply and temperature combinations that no sign-off corner holds."""

import argparse
import datetime
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from vga24 import spice

# name, process, passives, vdd, temperature
CROSSINGS = (
    ("ss_bcs_cold", "ss", "bcs", 1.08, -40),
    ("ss_bcs_hot", "ss", "bcs", 1.08, 125),
    ("ff_wcs_hot", "ff", "wcs", 1.32, 125),
    ("ff_low_hot", "ff", "typ", 1.08, 125),
)

# bench, the block it stands for, and the figures kept
BENCHES = (
    ("trim", "stages, mirror and DAC", ("trim_code", "gain_db", "range_db", "nf_db")),
    ("headroom", "stages and mirror", ("headroom_mv",)),
    ("startup", "reference", ("iref_ratio",)),
    ("idle", "whole macro", ("idd_ma", "ipd_ua")),
    ("model", "block testbenches and the model", ("gain_error_db", "p1db_dbm")),
)


def prepare(folder, process, passives, vdd, temp):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(process=process, res=passives, cap=passives, temp=temp, vdd=vdd))
    netlist = folder / "cells.spice"
    netlist.write_text(spice.cells())
    return header, netlist


def run_deck(bench, folder, header, netlist):
    """A plain deck: its title line, then the point's header and the cells, then its body."""
    title, _, body = (spice.ROOT / "benches" / f"{bench}.sp").read_text().partition("\n")
    deck = f"{title}\n{header.read_text()}.include {netlist}\n{body}"
    return spice.values(spice.run(deck, folder, name=bench, minutes=30))


def run_command(bench, folder, header, netlist, process, vdd, temp):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_PROCESS": process,
                   "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp)}
    done = subprocess.run([sys.executable, str(spice.ROOT / "benches" / f"{bench}.py")], cwd=spice.ROOT,
                          env=environment, capture_output=True, text=True)
    (folder / f"{bench}.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"benches/{bench}.py failed: {(done.stderr.strip().splitlines() or ['?'])[-1]}")
    return spice.values(done.stdout)


def measure(root, crossing):
    name, process, passives, vdd, temp = crossing
    results = {}
    for bench, _, figures in BENCHES:
        folder = root / name / bench
        header, netlist = prepare(folder, process, passives, vdd, temp)
        try:
            if (spice.ROOT / "benches" / f"{bench}.sp").is_file():
                found = run_deck(bench, folder, header, netlist)
            else:
                found = run_command(bench, folder, header, netlist, process, vdd, temp)
        except RuntimeError as error:
            results[bench] = f"failed: {error}"
            continue
        missing = [figure for figure in figures if figure not in found]
        results[bench] = {figure: found[figure] for figure in figures if figure in found}
        if missing:
            results[bench] = f"failed: no {', '.join(missing)} printed"
    return results


def table(results):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Process, passives, supply, temperature"]
    lines += [f"     - {bench} ({block})" for bench, block, _ in BENCHES]
    for name, process, passives, vdd, temp in CROSSINGS:
        lines += [f"   * - {name}", f"     - {process}, {passives}, {vdd} V, {temp} C"]
        for bench, _, figures in BENCHES:
            found = results[name][bench]
            text = found if isinstance(found, str) else ", ".join(
                f"{figure} {found[figure]:.4g}" for figure in figures)
            lines.append(f"     - {text}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vga24.crossings")
    parser.add_argument("--out", type=Path, default=spice.ROOT / "doc" / "crossings.rst")
    args = parser.parse_args(argv)
    root = spice.ROOT / "build" / "crossings"
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches"], cwd=spice.ROOT,
                           capture_output=True, text=True).stdout.strip()
    source = f"commit {commit}" + (" with uncommitted changes to cells or benches" if dirty else "")
    # one thread a crossing, each running its testbenches in turn on one core
    with ThreadPoolExecutor(len(CROSSINGS)) as pool:
        results = dict(zip((crossing[0] for crossing in CROSSINGS), pool.map(lambda crossing: measure(root, crossing), CROSSINGS)))
    text = CROSSINGS_DOC.format(
        run=f"``make crossings`` on {datetime.date.today().isoformat()}, {source}, with the core extracted from its layout",
        table=table(results))
    args.out.write_text(text)
    print(text)
    failed = [(name, bench) for name in results for bench, found in results[name].items() if isinstance(found, str)]
    if failed:
        sys.exit(f"benches that did not run: {failed}")


CROSSINGS_DOC = """Crossings
=========

The sign-off corners pair slow transistors with slow (wcs) passives and fast transistors with
fast (bcs) passives. The runs below take the pairings that the specification's ranges also allow
and that no corner holds: slow transistors with fast passives at both ends of the temperature
range, fast transistors with slow passives when hot, and fast transistors at the low supply when
hot. Each block's shortest testbench runs once at each. The trim testbench
trims at 27 C and 1.2 V as in production, so its gain is the held gain at the crossing.

This file is generated by ``make crossings`` (vga24/crossings.py); do not edit it. The figures
below are from {run}.

{table}
The limits are the specification's: held gain 12 to 16 dB, range at least 15 dB, noise figure at
most 8 dB, supply current at most 20 mA, power-down current at most 5 uA, iref_ratio 0.9 to 1.1,
the model within 1 dB of the transistors, and the project's 80 mV of headroom. What a crossing
misses is listed, with its cause, under Known limits in the datasheet and in Design failures.
"""


if __name__ == "__main__":
    main()
