"""Input 1 dB compression of the macro with the extracted core at tt, 27 C, 1.2 V and gain
code 000, at the trim code that the production procedure returns for the die, from one
24 GHz transient a level of the 100 ohm differential source."""

import argparse
import csv
import datetime
import math
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vga24 import compression, measure, spice, sweep  # noqa: E402

CORNER = ("tt", "typ", "typ")
TEMP = 27
VDD = 1.2
LEVELS = (-35, -30, -25, -22, -20, -18, -16, -14, -12, -10, -8, -6)
# taken in this order, three at a time, while the gain has not yet lost 1 dB
EXTRA_LEVELS = (-4, -2, 0, 2, 4, 6)
SOURCE_OHM = 100.0
STEP_PS = 1.25
# a tone switched on pulls the stage-2 gate bias, which recovers through its gate resistors;
# on the first drawn core (10 kohm) that took about 12 ns, and 3 ns records read the 1 dB point
# 0.4 dB low. the present core has 4 kohm resistors, and the record stays 60 ns
STOP_NS = 60.0
CYCLES = 24
JOBS = 3
AC_TOLERANCE_DB = 0.5
COLUMNS = ("level_dbm", "emf_mv", "input_mv", "output_mv", "gain_db")


@dataclass(frozen=True)
class Die:
    folder: Path
    header: str
    netlist: Path
    code: int
    reference: dict
    stop_ns: float


@dataclass(frozen=True)
class Level:
    inp: float
    out: float
    gain_ac: float
    minutes: float
    drift: float

    @property
    def gain(self):
        if not (self.inp > 0 and self.out > 0):
            raise compression.CompressionError(f"fundamentals {self.inp} and {self.out} V are not positive")
        return 20 * math.log10(self.out / self.inp)


def emf(level_dbm):
    """EMF amplitude (V) of the source that makes level_dbm available from 100 ohm."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (level_dbm / 10))


def level_name(level_dbm):
    return f"level_{'m' if level_dbm < 0 else 'p'}{abs(level_dbm):g}".replace(".", "p")


def tone_deck(die, level_dbm):
    tone = f"vsrc srcd 0 dc 0 ac 1 sin(0 {emf(level_dbm):.6e} {sweep.FREQUENCY:g})"
    lines = [".control", "set noaskquit", "set wr_vecnames", "set wr_singlescale"]
    lines += sweep.signature()
    lines += sweep.settings(die.code, [0, 0, 0], 0, TEMP)
    # trapezoidal integration, because gear damps the tanks. at 1.25 ps it still reads the
    # narrow response low (0.1 dB under AC at tt, 0.3 dB at ss, 125 C)
    lines += ["option method=trap", "save inp inn outp outn",
              f"tran {STEP_PS}p {die.stop_ns:g}n 0 {STEP_PS}p",
              "let vin = v(inp) - v(inn)", "let vout = v(outp) - v(outn)", "wrdata tone.dat vin vout"]

    # an ac straight after the tran reads the gain some 60 dB low, so the circuit is reset first
    lines += sweep.settings(die.code, [0, 0, 0], 0, TEMP)
    lines += [f"ac lin 1 {sweep.FREQUENCY} {sweep.FREQUENCY}",
              "let g = db(v(outp) - v(outn)) - db(v(inp) - v(inn))", 'echo "gain_ac = $&g"',
              "quit", ".endc"]
    return (f"* vga24 compression at {level_dbm:g} dBm\n{die.header}.include {die.netlist}\n"
            f"{sweep.fixture(tone)}" + "\n".join(lines) + "\n.end\n")


def window_gain(time_points, inp, out, stop):
    """Gain in dB over the last CYCLES periods up to stop."""
    keep = time_points <= stop
    return 20 * math.log10(compression.fundamental(time_points[keep], out[keep], sweep.FREQUENCY, CYCLES)
                           / compression.fundamental(time_points[keep], inp[keep], sweep.FREQUENCY, CYCLES))


def simulate(die, level_dbm):
    run = die.folder / level_name(level_dbm)
    start = time.monotonic()
    text = spice.run(tone_deck(die, level_dbm), run, name="tone", minutes=10 + die.stop_ns / 2)
    minutes = (time.monotonic() - start) / 60
    found = sweep.values(text)
    for name in ("die_iref", "die_drain"):
        if found.get(name) != die.reference[name]:
            raise RuntimeError(f"{level_dbm:g} dBm is not the trimmed die: {name} {found.get(name)} "
                               f"against {die.reference[name]}")
    if "gain_ac" not in found:
        raise RuntimeError(f"{level_dbm:g} dBm: the AC run printed no gain")

    record = measure.read_wrdata(run / "tone.dat")
    time_points, vin, vout = record.scale, record.real("vin"), record.real("vout")
    inp = compression.fundamental(time_points, vin, sweep.FREQUENCY, CYCLES)
    out = compression.fundamental(time_points, vout, sweep.FREQUENCY, CYCLES)

    # under a large tone the gain still creeps at the end of the record, so its change from the
    # window before is printed beside it
    window = CYCLES / sweep.FREQUENCY
    drift = (window_gain(time_points, vin, vout, time_points[-1])
             - window_gain(time_points, vin, vout, time_points[-1] - window * (1 - 1e-9)))
    return Level(inp, out, found["gain_ac"], minutes, drift)


def run_levels(die, levels):
    results, failed = {}, []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {level: pool.submit(simulate, die, level) for level in levels}
        for level, future in futures.items():
            try:
                results[level] = future.result()
            except (RuntimeError, ValueError, OSError, subprocess.SubprocessError) as error:
                failed.append(f"{level:g} dBm: {error}")
    if failed:
        sys.exit("compression failed at\n  " + "\n  ".join(failed))
    for level in levels:
        result = results[level]
        print(f"{level:g} dBm: {result.minutes:.2f} min, "
              f"gain {result.drift:+.4f} dB against the window before")
    return results


def provenance(code):
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    commit = done.stdout.strip()
    if done.returncode != 0 or not commit:
        sys.exit(f"git rev-parse failed: {done.stderr.strip()}")
    command = shlex.join([Path(sys.executable).name] + sys.argv)
    date = datetime.date.today().isoformat()
    return (f"# generated by make compression ({command}) on {date} at commit {commit}, "
            f"{CORNER[0]} {TEMP} C {VDD} V, gain code 000, trim code {code}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "compression"))
    parser.add_argument("--output", default=str(ROOT / "data" / "compression.csv"))
    parser.add_argument("--stop-ns", type=float, default=STOP_NS,
                        help="transient length; the gain is read over its last 24 periods")
    options = parser.parse_args()
    if not options.stop_ns * 1e-9 * sweep.FREQUENCY >= 2 * CYCLES:
        sys.exit(f"--stop-ns {options.stop_ns:g} holds fewer than two windows of {CYCLES} periods")
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # netlist and production trim
    netlist = folder / "cells.spice"
    netlist.write_text(spice.cells())
    header = spice.header(*CORNER, TEMP, VDD)
    code, reference = sweep.trim_code(folder / "reference", header, netlist, TEMP, VDD)
    die = Die(folder, header, netlist, code, reference, options.stop_ns)

    # levels
    results = run_levels(die, LEVELS)
    extra = list(EXTRA_LEVELS)
    while True:
        levels = sorted(results)
        gains = [results[level].gain for level in levels]
        if min(gains) <= gains[0] - compression.ONE_DB or not extra:
            break
        batch, extra = extra[:JOBS], extra[JOBS:]
        results.update(run_levels(die, batch))
    try:
        p1db = compression.one_db_point(levels, gains)
    except compression.CompressionError as error:
        sys.exit(f"no 1 dB point: {error}")

    # small-signal check against AC
    gain_ac = results[levels[0]].gain_ac
    if abs(gains[0] - gain_ac) > AC_TOLERANCE_DB:
        sys.exit(f"the transient at {levels[0]:g} dBm gives {gains[0]:.3f} dB but AC gives {gain_ac:.3f} dB")

    # record
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    with output.open("w", newline="") as stream:
        stream.write(provenance(code) + "\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for level, gain in zip(levels, gains):
            result = results[level]
            writer.writerow([f"{level:g}", f"{emf(level) * 1e3:.4f}", f"{result.inp * 1e3:.4f}",
                             f"{result.out * 1e3:.4f}", f"{gain:.4f}"])

    print(f"trim_code = {code}")
    print(f"gain_ac_db = {gain_ac:.4f}")
    print(f"gain_small_db = {gains[0]:.4f}")
    print(f"p1db_dbm = {p1db:.4f}")


if __name__ == "__main__":
    main()
