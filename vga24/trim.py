"""Production trim: one measured |Sdd21| at code 6 in, a trim code out."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "data" / "trim_table.csv"

PARTS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)


def temperature_name(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


# the held gain with vdd at the ends of its range, at every temperature: (temperature, vdd)
SUPPLIES = {f"{temperature_name(temp)}_{name}" if temp != 27 else name: (temp, vdd)
            for name, vdd in (("1v08", 1.08), ("1v32", 1.32)) for temp in TEMPERATURES}
DRIFTS = TEMPERATURES + tuple(SUPPLIES)
CODES = tuple(range(16))
REFERENCE_CODE = 6
TARGET_DB = 14.0
ACCEPT_DB = (12.5, 15.5)
HELD_DB = (12.0, 16.0)
TIE_DB = 1e-9

# beyond the outermost parts the drift is their pair's slope carried on, with nothing for what
# sets the die apart. mismatch sample 10 came out 3.5 dB over its prediction at 2.3 dB beyond ff,
# so 1 dB keeps that error near the 1.5 dB that a centred ff drift leaves to 12 or 16 dB.
EXTRAPOLATION_DB = 1.0

NOT_FINITE = "not finite"
BEYOND_TABLE = "beyond the table"
NO_CODE = "no code at 27 C"
DRIFT_OUTSIDE = f"drift outside {HELD_DB[0]:g} to {HELD_DB[1]:g} dB"


class TrimRefused(ValueError):
    """A die that gets no code, with the rule that refused it in reason."""

    def __init__(self, reason, message):
        super().__init__(message)
        self.reason = reason


@dataclass(frozen=True)
class Table:
    source: str
    s21: dict
    gain: dict


def drift_name(drift):
    return drift if drift in SUPPLIES else temperature_name(drift)


def condition(drift):
    """(temperature, vdd) of a table column's drift."""
    return SUPPLIES.get(drift, (drift, 1.2))


def condition_name(drift):
    temp, vdd = condition(drift)
    return f"{temp} C, {vdd:.2f} V"


def columns():
    return (["code"] + [f"s21_{part}" for part in PARTS]
            + [f"gain_{part}_{drift_name(drift)}" for part in PARTS for drift in DRIFTS])


def load_table(path=TABLE):
    """Read the trim table: code, s21_PART, gain_PART_TEMP for every part and temperature at 1.2 V
    and gain_PART_1v08, gain_PART_m40_1v08 and the like for 1.08 and 1.32 V, codes 0 to 15."""
    path = Path(path)
    lines = path.read_text().splitlines()
    notes = [line for line in lines if line.lstrip().startswith("#")]
    rows = [row for row in csv.reader(line for line in lines
                                      if line.strip() and not line.lstrip().startswith("#"))]
    if not rows:
        raise ValueError(f"{path}: no header")

    # header
    header = [name.strip() for name in rows[0]]
    expected = columns()
    missing = [name for name in expected if name not in header]
    unknown = [name for name in header if name not in expected]
    if missing or unknown or len(set(header)) != len(header):
        raise ValueError(f"{path}: columns {header}, expected {expected} in any order")

    # body
    values = {name: [] for name in header}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise ValueError(f"{path}: row {number} has {len(row)} fields against {len(header)}")
        for name, text in zip(header, row):
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}: row {number}, {name}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: row {number}, {name} is not finite")
            values[name].append(value)
    if values["code"] != [float(code) for code in CODES]:
        raise ValueError(f"{path}: codes {values['code']} are not exactly 0 to 15 in order")

    table = Table(source=notes[0].lstrip("# ").strip() if notes else "",
                  s21={part: np.array(values[f"s21_{part}"]) for part in PARTS},
                  gain={(part, drift): np.array(values[f"gain_{part}_{drift_name(drift)}"])
                        for part in PARTS for drift in DRIFTS})
    references = sorted(table.s21[part][REFERENCE_CODE] for part in PARTS)
    if any(upper - lower <= 0 for lower, upper in zip(references, references[1:])):
        raise ValueError(f"{path}: two parts share one S21 at code {REFERENCE_CODE}")
    return table


def ordered_parts(table):
    return sorted(PARTS, key=lambda part: table.s21[part][REFERENCE_CODE])


def predicted_gains(measured_s21_db, table):
    """{temperature or supply: pin gain in dB at every code}, interpolated between the two nearest
    parts by S21 at the reference code, extrapolated from the outermost pair beyond the ends."""
    if not math.isfinite(measured_s21_db):
        raise TrimRefused(NOT_FINITE, f"measured S21 {measured_s21_db} is not finite")
    ordered = ordered_parts(table)
    lower, upper = (ordered[0], ordered[1]) \
        if measured_s21_db <= table.s21[ordered[1]][REFERENCE_CODE] else (ordered[1], ordered[2])
    x_lower = table.s21[lower][REFERENCE_CODE]
    x_upper = table.s21[upper][REFERENCE_CODE]
    weight = (measured_s21_db - x_lower) / (x_upper - x_lower)
    return {drift: table.gain[(lower, drift)] + weight * (table.gain[(upper, drift)] - table.gain[(lower, drift)])
            for drift in DRIFTS}


def predicted_gain(measured_s21_db, table):
    """Pin gain in dB at every code at 27 C and 1.2 V."""
    return predicted_gains(measured_s21_db, table)[27]


def check_reach(measured_s21_db, table):
    """Refuses a measured S21 more than EXTRAPOLATION_DB beyond the table's outermost parts."""
    slowest, *_, fastest = ordered_parts(table)
    low = table.s21[slowest][REFERENCE_CODE]
    high = table.s21[fastest][REFERENCE_CODE]
    beyond = max(low - measured_s21_db, measured_s21_db - high)
    if beyond > EXTRAPOLATION_DB:
        raise TrimRefused(BEYOND_TABLE,
                          f"measured S21 {measured_s21_db:.3f} dB lies {beyond:.3f} dB beyond the table's "
                          f"outermost parts, {slowest} at {low:.3f} dB and {fastest} at {high:.3f} dB, "
                          f"more than the {EXTRAPOLATION_DB:g} dB margin within which the drift is extrapolated")


def choose(measured_s21_db, table):
    """Trim code whose predicted gain, from -40 to 125 C and from 1.08 to 1.32 V, is centred
    nearest the target.

    Only codes whose 27 C gain lies in the acceptance window and whose whole predicted drift lies
    in the held window count; the lower code wins a tie."""
    gains = predicted_gains(measured_s21_db, table)
    check_reach(measured_s21_db, table)
    spread = np.array([gains[drift] for drift in DRIFTS])
    lowest, highest = spread.min(axis=0), spread.max(axis=0)
    distance = np.abs((lowest + highest) / 2 - TARGET_DB)

    # 27 C acceptance
    accepted = (gains[27] >= ACCEPT_DB[0]) & (gains[27] <= ACCEPT_DB[1])
    if not accepted.any():
        raise TrimRefused(NO_CODE, f"measured S21 {measured_s21_db:.3f} dB: predicted gain at 27 C spans "
                                   f"{gains[27].min():.2f} to {gains[27].max():.2f} dB, no code reaches "
                                   f"{ACCEPT_DB[0]} to {ACCEPT_DB[1]} dB")

    # whole drift held
    held = accepted & (lowest >= HELD_DB[0]) & (highest <= HELD_DB[1])
    if not held.any():
        code = nearest(np.where(accepted, distance, np.inf))
        outside = np.maximum(HELD_DB[0] - spread[:, code], spread[:, code] - HELD_DB[1])
        worst = int(np.argmax(outside))
        raise TrimRefused(DRIFT_OUTSIDE,
                          f"measured S21 {measured_s21_db:.3f} dB: no code holds its predicted gain within "
                          f"{HELD_DB[0]:g} to {HELD_DB[1]:g} dB at every temperature and supply, and code {code}, "
                          f"the accepted code centred nearest {TARGET_DB:g} dB, is predicted at "
                          f"{spread[worst, code]:.2f} dB at {condition_name(DRIFTS[worst])}")
    return nearest(np.where(held, distance, np.inf))


def nearest(distance):
    return int(np.flatnonzero(distance <= distance.min() + TIE_DB)[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vga24.trim",
                                     description="Trim code from the measured |Sdd21| at code 6.")
    parser.add_argument("measured", type=float, metavar="MEASURED_DB",
                        help="|Sdd21| in dB at 24 GHz, 27 C, 1.2 V, gain code 000, trim code 6")
    parser.add_argument("--table", default=str(TABLE), metavar="PATH")
    args = parser.parse_args(argv)

    try:
        table = load_table(args.table)
        code = choose(args.measured, table)
    except TrimRefused as error:
        print(f"trim refused, {error.reason}: {error}", file=sys.stderr)
        return 1
    except (ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    gains = predicted_gains(args.measured, table)
    print(f"code = {code}")
    for drift in DRIFTS:
        print(f"predicted_gain_{drift_name(drift)}_db = {gains[drift][code]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
