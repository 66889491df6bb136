"""Bias block testbench: the reference, the trim DAC and the mirror with a stage replica,
over process, temperature and supply, with the CS gm against tt, 27 C, 1.2 V, code 6."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vga24 import spice  # noqa: E402

BENCH = ROOT / "benches" / "bias.sp"
CODES = (0, 6, 15)
REFERENCE_CODE = 6
FIGURES = ("iref_ua", "itrim_ua", "ibias_ua", "gm_ms", "headroom_mv")

# process, resistor and capacitor corners: ss parts with wcs passives, ff with bcs
PARTS = (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"))
POINTS = ((-40, 1.2), (27, 1.2), (125, 1.2), (27, 1.08), (27, 1.32))


def deck(process, passives, temp, vdd, bench=BENCH):
    title, body = Path(bench).read_text().split("\n", 1)
    return f"{title}\n{spice.header(process, passives, passives, temp, vdd)}{body}"


def parse(text):
    """The figures of every code from one run's log; a missing or unreadable one raises."""
    found = spice.values(text)
    result = {}
    for code in CODES:
        for figure in FIGURES:
            name = f"{figure}_{code}"
            if name not in found or found[name] != found[name]:
                raise RuntimeError(f"{name} missing from the log")
            result[figure, code] = found[name]
    return result


def simulate(point, folder):
    process, passives, temp, vdd = point
    name = f"{process}_{temp:g}_{vdd:g}".replace("-", "m").replace(".", "p")
    # a folder per point, because every run rewrites its folder's .spiceinit
    return parse(spice.run(deck(process, passives, temp, vdd), Path(folder) / name, name="bias", minutes=5))


def table(points, results):
    reference = results[("tt", "typ", 27, 1.2)]["gm_ms", REFERENCE_CODE]
    lines = ["| process | passives | temp C | vdd V | iref 0 uA | iref 6 uA | iref 15 uA | gm 6 mS"
             " | gm 6 / tt | gm 6 / 27 C | headroom 15 mV | bias uA |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        process, passives, temp, vdd = point
        found = results[point]
        gm = found["gm_ms", REFERENCE_CODE]
        nominal = results[(process, passives, 27, 1.2)]["gm_ms", REFERENCE_CODE]
        lines.append(f"| {process} | {passives} | {temp:g} | {vdd:g} | "
                     + " | ".join(f"{found['iref_ua', code]:.1f}" for code in CODES)
                     + f" | {gm:.2f} | {gm / reference:.3f} | {gm / nominal:.3f}"
                     + f" | {found['headroom_mv', 15]:.0f} | {found['ibias_ua', REFERENCE_CODE]:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "bias"))
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()

    points = [(process, passives, temp, vdd) for process, passives in PARTS for temp, vdd in POINTS]
    results, failed = {}, []
    with ThreadPoolExecutor(max_workers=max(1, min(options.jobs, 2))) as pool:
        futures = {point: pool.submit(simulate, point, options.folder) for point in points}
        for point, future in futures.items():
            try:
                results[point] = future.result()
            except Exception as error:
                failed.append(f"{point}: {error}")

    if failed:
        print("\n".join(failed), file=sys.stderr)
        return 1
    print(table(points, results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
