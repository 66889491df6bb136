"""Trim testbench: the tester's measurement at 27 C and 1.2 V, the production trim
procedure, then the judged gain, range, band and noise of the code it returns, on one die."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vga24 import measure, sweep, trim  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])

    # a refused die prints no figure and exits 1, which signoff counts as a failed run, not a skip
    try:
        code, found = sweep.trimmed(folder, header, os.environ["SIGNOFF_NETLIST"], temp, vdd,
                                    trims=[sweep.REFERENCE_CODE], band=True)
    except trim.TrimRefused as error:
        print(f"trim refused, {error.reason}: {error}", file=sys.stderr)
        sys.exit(1)

    ratio = sweep.reference_ratio(folder, header, os.environ["SIGNOFF_NETLIST"], found)
    gains = sweep.gains(found, code)
    noise = measure.nf_db(found[f"onoise_t{code}"], found[f"emf_t{code}"], 100.0, temp)
    steps = all(high > low for high, low in zip(gains, gains[1:]))

    print(f"s21_reference_db = {found['s21_reference']:.4f}")
    print(f"reference_ua = {found['die_reference_ua']:.3f}")
    print(f"reference_ratio = {ratio:.4f}")
    print(f"trim_code = {code}")
    print(f"gain_db = {gains[0]:.4f}")
    print(f"gain_untrimmed_db = {sweep.gains(found, sweep.REFERENCE_CODE)[0]:.4f}")
    print(f"range_db = {gains[0] - gains[-1]:.4f}")
    print(f"band_db = {sweep.band(found, code):.4f}")
    print(f"nf_db = {noise:.4f}")
    print(f"steps_monotonic = {int(steps)}")


if __name__ == "__main__":
    main()
