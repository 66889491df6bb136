"""Power-down supply current of each block of the macro at 125 C, from a transient as the
idle testbench takes it: code pins low, then all high, with pd asserted throughout. The
RF stacks draw part of theirs through the load coils and shunts, which are sensed apart."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vga24 import spice  # noqa: E402

BLOCKS = ("core", "bias", "trim", "load")
POINTS = (("ff", "bcs", 1.32), ("tt", "typ", 1.2), ("ss", "wcs", 1.08))


def split_supply(text):
    """cells/vga24.sp with each block's vdd pin on a net of its own (vdd_core, vdd_bias, vdd_trim),
    and the load coils and shunts on vdd_load."""
    text = re.sub(r"\n\+", " ", text)
    text, count = re.subn(r"(?m)^(x[lr]load\S+) vdd ", r"\1 vdd_load ", text)
    if count != 8:
        raise RuntimeError(f"cells/vga24.sp: expected 8 load coils and shunts on vdd, found {count}")
    for block in BLOCKS[:3]:
        pattern = rf"(?m)^(x{block} .*?) vdd (vss v\S+)$"
        text, count = re.subn(pattern, rf"\1 vdd_{block} \2", text)
        if count != 1:
            raise RuntimeError(f"cells/vga24.sp: no single x{block} instance with a vdd pin")
    text = text.replace(".subckt vga24 inp inn outp outn gain1 gain2 gain3 trim0 trim1 trim2 trim3 pd vdd vss",
                        ".subckt vga24_split inp inn outp outn gain1 gain2 gain3 trim0 trim1 trim2 trim3 pd vdd vss "
                        + " ".join(f"vdd_{block}" for block in BLOCKS))
    text = text.replace(".ends vga24", ".ends vga24_split")
    if ".subckt vga24_split" not in text:
        raise RuntimeError("cells/vga24.sp: the .subckt line is not the expected one")
    return text


def deck(header, netlist, macro):
    senses = "\n".join(f"vs_{block} vdd vdd_{block} 0" for block in BLOCKS)
    measures = []
    for block in ("total",) + BLOCKS:
        current = "-i(vsupply)" if block == "total" else f"i(vs_{block})"
        measures += [f"let i_{block} = {current}",
                     f"meas tran {block}_low avg i_{block} from=2.5u to=3u",
                     f"meas tran {block}_high avg i_{block} from=5.5u to=6u"]
    return f"""* vga24 power-down current by block
{header}.include {netlist}
.include {macro}
vsupply feed 0 pwl(0 0 1u {{vdd}})
rfeed feed mid 0.5
lfeed mid vdd 1n
{senses}
xdut inp inn outp outn gain1 gain2 gain3 trim0 trim1 trim2 trim3 pd vdd 0 {" ".join(f"vdd_{b}" for b in BLOCKS)} vga24_split
vpd pdd 0 pwl(0 0 1u {{vdd}})
rpd pdd pd 1k
vcode coded 0 pwl(0 0 3u 0 3.1u {{vdd}})
{chr(10).join(f"r{pin} coded {pin} 1k" for pin in ("gain1", "gain2", "gain3", "trim0", "trim1", "trim2", "trim3"))}
rsp inp 0 50
rsn inn 0 50
clp outp 0 50f
cln outn 0 50f
.control
save vsupply#branch {" ".join(f"vs_{b}#branch" for b in BLOCKS)}
tran 1n 6u 0 2n
{chr(10).join(measures)}
quit
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "leakage"))
    options = parser.parse_args(argv)
    folder = Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(spice.cells())
    macro = folder / "split.sp"
    macro.write_text(split_supply((ROOT / "cells" / "vga24.sp").read_text()))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    print(f"power-down current at 125 C, uA, the higher of code pins low and high (commit {commit})")
    print("corner, " + ", ".join(("total",) + BLOCKS))
    for process, passives, vdd in POINTS:
        name = f"{process}_{vdd}"
        text = spice.run(deck(spice.header(process, passives, passives, 125, vdd), netlist, macro), folder / name,
                         name="leakage")
        found = {m[1].lower(): float(m[2]) for m in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)", text)}
        row = []
        for block in ("total",) + BLOCKS:
            try:
                row.append(1e6 * max(abs(found[f"{block}_low"]), abs(found[f"{block}_high"])))
            except KeyError as missing:
                sys.exit(f"{name}: the run printed no {missing}")
        print(f"{process} {passives} {vdd} V, " + ", ".join(f"{value:.4f}" for value in row))


if __name__ == "__main__":
    main()
