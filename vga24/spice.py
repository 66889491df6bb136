"""Runs ngspice on the IHP SG13G2 models outside signoff, for device tables and cell tests."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


LEAVES = ("coil", "vga_bias", "vga_trim")
CORE = ("vga_core", "vga_stage1", "vga_stage2", "vga_mirror")
EXTRACTED = ROOT / "build" / "extracted" / "vga_core.spice"


def cells(extracted=True):
    """The macro's leaf cells as one netlist text, with the core extracted from its layout
    (signoff extract, as sign-off simulates it) or from its schematic."""
    text = "".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in LEAVES)
    if not extracted:
        return text + "".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in CORE)
    if not EXTRACTED.is_file():
        raise RuntimeError(f"{EXTRACTED} is missing: run make extract")
    return text + EXTRACTED.read_text()


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise RuntimeError("PDK_ROOT must hold ihp-sg13g2")
    return Path(root, "ihp-sg13g2")


def header(process="tt", res="typ", cap="typ", temp=27, vdd=1.2):
    models = kit() / "libs.tech/ngspice/models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{res}",
             f".lib {models}/cornerCAP.lib cap_{cap}",
             ".option reltol=1e-4 method=gear",
             f".temp {temp}",
             f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    osdi = sorted((kit() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run", minutes=10):
    """Write deck into folder, run ngspice in batch and return its output; raise on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          timeout=60 * minutes, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "Timestep too small" in line
           or "simulation(s) aborted" in line or "no such command" in line]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {path}: {bad[:3] or done.returncode}")
    return text


def values(text):
    """The 'name = number' lines of an ngspice log, as floats by lower-case name (last one wins)."""
    found = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) == 2:
            try:
                found[words[0].strip().lower()] = float(words[1].split()[0])
            except (ValueError, IndexError):
                pass
    return found
