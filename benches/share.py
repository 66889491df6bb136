"""Stage-2 share bench: maximum gain and range of the macro at 24 GHz with the dump cascodes
in place and with them deleted from stage 2, at tt, 27 C, 1.2 V and trim code 6."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vga24 import spice, sweep  # noqa: E402

def gains(folder, dumps):
    text = spice.cells(extracted=False)
    if not dumps:
        text, count = re.subn(r"(?m)^xdump\S* .*\n", "", text)
        if not count:
            sys.exit("no dump cascode found in cells/vga_stage2.sp")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    deck = sweep.deck(spice.header(), netlist, 27, 1.2, trims=[sweep.REFERENCE_CODE],
                      gains=("000", "111"), noise=False)
    found = sweep.parse(spice.run(deck, folder, name="share"))
    return [found[f"gain_t{sweep.REFERENCE_CODE}_g{code}"] for code in ("000", "111")]


def main():
    folder = spice.ROOT / "build" / "share"
    present = gains(folder / "present", True)
    removed = gains(folder / "removed", False)
    print(f"gain_000_db = {present[0]:.3f}")
    print(f"gain_111_db = {present[1]:.3f}")
    print(f"range_db = {present[0] - present[1]:.3f}")
    print(f"gain_without_dumps_db = {removed[0]:.3f}")
    print(f"dump_cost_db = {removed[0] - present[0]:.3f}")


if __name__ == "__main__":
    main()
