import csv
import importlib.util
import io
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vga24 import trim
from vga24.trim import TrimRefused

ROOT = Path(__file__).resolve().parent.parent
TABLE = Path(__file__).resolve().parent / "cases" / "trim_table.csv"

# the case table: S21 at code 6 is 7.8 (ss), 10.0 (tt) and 12.1 dB (ff), every curve linear in
# code; against 27 C the tt gain moves +0.4 and -1.0 dB at -40 and 125 C, ss +0.2 and -1.4, ff +/-0.6,
# and every part -0.3 and +0.3 dB at 1.08 and 1.32 V, added to the temperature step
S21_SS, S21_TT, S21_FF = 7.8, 10.0, 12.1


@pytest.fixture(scope="module")
def table():
    return trim.load_table(TABLE)


def rewrite(tmp_path, transform, name="table.csv"):
    """Rewrite the case table through transform(header, rows) -> (header, rows)."""
    lines = TABLE.read_text().splitlines()
    rows = list(csv.reader(lines[1:]))
    header, body = transform(rows[0], rows[1:])
    text = io.StringIO()
    csv.writer(text, lineterminator="\n").writerows([header] + body)
    path = tmp_path / name
    path.write_text(lines[0] + "\n" + text.getvalue())
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "vga24.trim", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def outcome(measured, table):
    try:
        return trim.choose(measured, table)
    except TrimRefused as error:
        return error.reason


def shift_gains(part, step):
    def transform(header, rows):
        for row in rows:
            for drift in map(trim.drift_name, trim.DRIFTS):
                index = header.index(f"gain_{part}_{drift}")
                row[index] = f"{float(row[index]) + step:.3f}"
        return header, rows
    return transform


def refusal(measured, table):
    with pytest.raises(TrimRefused) as refused:
        trim.choose(measured, table)
    return refused.value


# parts on the process curves

def test_part_on_tt_curve(table):
    gains = trim.predicted_gains(S21_TT, table)
    for temp in trim.TEMPERATURES:
        np.testing.assert_allclose(gains[temp], table.gain[("tt", temp)], atol=1e-9)
    # centre of -1.0 to +0.4 dB is 0.3 dB under the 27 C gain: code 7 at 14.15 dB
    assert trim.choose(S21_TT, table) == 7


def test_drift_moves_the_slow_part_up(table):
    # at 27 C alone code 10 (13.9 dB) is nearest 14 dB; the drift window's centre sits
    # 0.6 dB under the 27 C gain, so code 11 (14.5 dB at 27 C, centred at 13.9 dB) is chosen
    assert np.argmin(np.abs(trim.predicted_gain(S21_SS, table) - trim.TARGET_DB)) == 10
    assert trim.choose(S21_SS, table) == 11


def test_supply_drift_moves_the_part_up(tmp_path):
    # 1.5 dB lost at 1.08 V at every temperature widens the tt window to -2.5 to +0.7 dB, centred
    # 0.9 dB under the 27 C gain, so code 8 (14.7 dB at 27 C, centred at 13.8 dB) is chosen over
    # code 7 (centred at 13.25 dB)
    def low_supply(header, rows):
        for row in rows:
            for name, (temp, vdd) in trim.SUPPLIES.items():
                if vdd == 1.08:
                    held = float(row[header.index(f"gain_tt_{trim.temperature_name(temp)}")])
                    row[header.index(f"gain_tt_{name}")] = f"{held - 1.5:.3f}"
        return header, rows

    assert trim.choose(S21_TT, trim.load_table(rewrite(tmp_path, low_supply))) == 8


def test_symmetric_drift_keeps_the_fast_part(table):
    assert trim.choose(S21_FF, table) == 1


def test_part_between_tt_and_ff(table):
    measured = (S21_TT + S21_FF) / 2
    gains = trim.predicted_gains(measured, table)
    for temp in trim.TEMPERATURES:
        expected = (table.gain[("tt", temp)] + table.gain[("ff", temp)]) / 2
        np.testing.assert_allclose(gains[temp], expected, atol=1e-9)
    code = trim.choose(measured, table)
    assert code == 4
    assert trim.choose(S21_FF, table) < code < trim.choose(S21_TT, table)


def test_part_between_ss_and_tt(table):
    measured = S21_SS + 0.25 * (S21_TT - S21_SS)
    expected = 0.75 * table.gain[("ss", 27)] + 0.25 * table.gain[("tt", 27)]
    np.testing.assert_allclose(trim.predicted_gain(measured, table), expected, atol=1e-9)
    assert trim.choose(measured, table) == 10


# ends of the range

def test_very_slow_part_is_extrapolated_but_refused(table):
    weight = (4.0 - S21_SS) / (S21_TT - S21_SS)
    for temp in trim.TEMPERATURES:
        expected = table.gain[("ss", temp)] + weight * (table.gain[("tt", temp)] - table.gain[("ss", temp)])
        np.testing.assert_allclose(trim.predicted_gains(4.0, table)[temp], expected, atol=1e-9)

    # 3.8 dB under ss; code 15 would also reach 11.66 dB at 125 C and 1.08 V
    assert refusal(4.0, table).reason == trim.BEYOND_TABLE


def test_very_fast_part_is_extrapolated_and_accepted(table):
    weight = (12.8 - S21_TT) / (S21_FF - S21_TT)
    expected = table.gain[("tt", 27)] + weight * (table.gain[("ff", 27)] - table.gain[("tt", 27)])
    np.testing.assert_allclose(trim.predicted_gain(12.8, table), expected, atol=1e-9)
    assert trim.choose(12.8, table) == 0
    assert trim.predicted_gain(12.8, table)[0] == pytest.approx(14.7, abs=1e-6)


@pytest.mark.parametrize("measured", [1.0, 14.0, 30.0, -20.0, math.nan, math.inf, -math.inf])
def test_refused(table, measured):
    with pytest.raises(TrimRefused):
        trim.choose(measured, table)


def test_refusal_is_a_value_error():
    assert issubclass(TrimRefused, ValueError)


# margin beyond the outermost parts

@pytest.mark.parametrize("measured, beyond", [(S21_SS - 1.01, 1.01), (S21_FF + 1.01, 1.01),
                                              (S21_SS - 2.5, 2.5), (S21_FF + 2.5, 2.5)])
def test_beyond_the_margin_is_refused(table, measured, beyond):
    refused = refusal(measured, table)
    assert refused.reason == trim.BEYOND_TABLE
    assert str(refused) == (f"measured S21 {measured:.3f} dB lies {beyond:.3f} dB beyond the table's "
                            "outermost parts, ss at 7.800 dB and ff at 12.100 dB, more than the 1 dB "
                            "margin within which the drift is extrapolated")


def test_margin_edge_on_the_slow_side(table):
    assert trim.EXTRAPOLATION_DB == 1.0
    # 0.99 dB under ss: code 13 at 14.91 dB, held 13.03 to 15.32 dB
    assert trim.choose(S21_SS - 0.99, table) == 13
    assert refusal(S21_SS - 1.01, table).reason == trim.BEYOND_TABLE


def test_margin_edge_on_the_fast_side(tmp_path):
    # ff 1 dB lower, so that code 0 holds 12.97 to 14.67 dB just inside the margin
    table = trim.load_table(rewrite(tmp_path, shift_gains("ff", -1.0)))
    assert trim.choose(S21_FF + 0.99, table) == 0
    assert refusal(S21_FF + 1.01, table).reason == trim.BEYOND_TABLE


# predicted drift against 12 to 16 dB

def test_drift_over_16_db_is_refused(table):
    # 0.99 dB over ff: code 0 is 15.16 dB at 27 C but 16.15 dB at -40 C and 1.32 V
    refused = refusal(S21_FF + 0.99, table)
    assert refused.reason == trim.DRIFT_OUTSIDE
    assert str(refused) == ("measured S21 13.090 dB: no code holds its predicted gain within 12 to 16 dB "
                            "at every temperature and supply, and code 0, the accepted code centred nearest "
                            "14 dB, is predicted at 16.15 dB at -40 C, 1.32 V")


def test_drift_under_12_db_is_refused(tmp_path):
    # ss 4 dB lower: code 15 is 12.9 dB at 27 C but 11.2 dB at 125 C and 1.08 V
    table = trim.load_table(rewrite(tmp_path, shift_gains("ss", -4.0)))
    refused = refusal(S21_SS, table)
    assert refused.reason == trim.DRIFT_OUTSIDE
    assert "code 15, the accepted code centred nearest 14 dB, is predicted at 11.20 dB at 125 C, 1.08 V" \
        in str(refused)


def test_code_that_holds_wins_over_a_nearer_centre(tmp_path):
    # code 7 of tt widened to 11.7 dB at 125 C, 1.08 V and 16.3 dB at -40 C, 1.32 V keeps its
    # centre at 14.0 dB, so code 8 (centred at 14.4 dB, held 13.4 to 15.4 dB) is chosen over it
    def widen(header, rows):
        rows[7][header.index("gain_tt_125_1v08")] = "11.700"
        rows[7][header.index("gain_tt_m40_1v32")] = "16.300"
        return header, rows

    table = trim.load_table(rewrite(tmp_path, widen))
    spread = np.array(list(trim.predicted_gains(S21_TT, table).values()))
    assert (spread.min(axis=0) + spread.max(axis=0))[7] / 2 == pytest.approx(trim.TARGET_DB)
    assert trim.choose(S21_TT, table) == 8


@pytest.mark.parametrize("measured", [S21_SS - 0.99, S21_SS, 9.0, S21_TT, 11.05, S21_FF, 12.8])
def test_accepted_die_holds_its_drift(table, measured):
    code = trim.choose(measured, table)
    gains = trim.predicted_gains(measured, table)
    assert trim.ACCEPT_DB[0] <= gains[27][code] <= trim.ACCEPT_DB[1]
    for drift in trim.DRIFTS:
        assert trim.HELD_DB[0] <= gains[drift][code] <= trim.HELD_DB[1], drift


@pytest.mark.parametrize("measured, reason", [(math.nan, trim.NOT_FINITE), (math.inf, trim.NOT_FINITE),
                                              (-math.inf, trim.NOT_FINITE), (14.0, trim.BEYOND_TABLE),
                                              (6.0, trim.BEYOND_TABLE)])
def test_refusal_names_its_rule(table, measured, reason):
    assert refusal(measured, table).reason == reason


def test_no_code_at_27_c_is_refused(tmp_path):
    # every ss gain 6 dB lower leaves code 15 at 10.9 dB
    table = trim.load_table(rewrite(tmp_path, shift_gains("ss", -6.0)))
    refused = refusal(S21_SS, table)
    assert refused.reason == trim.NO_CODE
    assert "no code reaches 12.5 to 15.5 dB" in str(refused)


# ties and column order

def test_tie_takes_the_lower_code(tmp_path):
    def flat(header, rows):
        for row in rows:
            code = int(row[0])
            for drift in map(trim.drift_name, trim.DRIFTS):
                row[header.index(f"gain_tt_{drift}")] = f"{13.75 + 0.5 * (code - 6):.3f}"
        return header, rows

    table = trim.load_table(rewrite(tmp_path, flat))
    assert trim.choose(S21_TT, table) == 6


def test_column_order_does_not_matter(tmp_path, table):
    def reverse(header, rows):
        return header[::-1], [row[::-1] for row in rows]

    shuffled = trim.load_table(rewrite(tmp_path, reverse))
    for measured in (4.0, S21_SS, 9.0, S21_TT, 11.05, S21_FF, 12.8):
        assert outcome(measured, shuffled) == outcome(measured, table)


def test_parts_are_ordered_by_their_s21(tmp_path, table):
    def swap(header, rows):
        names = {"s21_ss": "s21_ff", "s21_ff": "s21_ss"}
        for drift in map(trim.drift_name, trim.DRIFTS):
            names[f"gain_ss_{drift}"] = f"gain_ff_{drift}"
            names[f"gain_ff_{drift}"] = f"gain_ss_{drift}"
        return [names.get(name, name) for name in header], rows

    swapped = trim.load_table(rewrite(tmp_path, swap))
    assert swapped.s21["ss"][trim.REFERENCE_CODE] == S21_FF
    for measured in (4.0, 6.0, S21_SS, 9.0, S21_TT, 11.05, S21_FF, 12.8):
        assert outcome(measured, swapped) == outcome(measured, table)
        np.testing.assert_allclose(trim.predicted_gain(measured, swapped),
                                   trim.predicted_gain(measured, table), atol=1e-9)


# garbled tables

def drop_column(name):
    def transform(header, rows):
        index = header.index(name)
        return header[:index] + header[index + 1:], [row[:index] + row[index + 1:] for row in rows]
    return transform


def set_entry(code, name, text):
    def transform(header, rows):
        rows[code][header.index(name)] = text
        return header, rows
    return transform


@pytest.mark.parametrize("transform", [
    drop_column("gain_ff_125"),
    drop_column("gain_ss_1v32"),
    drop_column("s21_tt"),
    drop_column("code"),
    lambda header, rows: (header, rows[:-1]),
    lambda header, rows: (header, rows + [rows[-1]]),
    lambda header, rows: (header, rows[1:] + rows[:1]),
    set_entry(3, "code", "3.5"),
    set_entry(9, "gain_ss_m40", "nan"),
    set_entry(9, "s21_ff", "inf"),
    set_entry(2, "gain_tt_27", ""),
    set_entry(2, "gain_tt_125", "1.2.3"),
    lambda header, rows: (header + ["s21_sf"], [row + ["1.0"] for row in rows]),
    lambda header, rows: (header, rows[:4] + [rows[4][:-1]] + rows[5:]),
    set_entry(6, "s21_ss", "10.000"),
])
def test_garbled_table_fails(tmp_path, transform):
    with pytest.raises(ValueError):
        trim.load_table(rewrite(tmp_path, transform))


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        trim.load_table(tmp_path / "none.csv")


def test_load_keeps_the_source_line(table):
    assert table.source.startswith("test table for tests/test_trim.py")
    assert len(table.gain[("tt", 27)]) == 16 and table.gain[("ff", 27)][15] == 21.1
    assert table.gain[("ss", 125)][0] == 6.5


# command line

def test_cli():
    done = run_cli(S21_TT, "--table", TABLE)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["code = 7", "predicted_gain_m40_db = 14.5500",
                                        "predicted_gain_27_db = 14.1500", "predicted_gain_125_db = 13.1500",
                                        "predicted_gain_m40_1v08_db = 14.2500", "predicted_gain_1v08_db = 13.8500",
                                        "predicted_gain_125_1v08_db = 12.8500", "predicted_gain_m40_1v32_db = 14.8500",
                                        "predicted_gain_1v32_db = 14.4500", "predicted_gain_125_1v32_db = 13.4500"]


@pytest.mark.parametrize("measured", ["1.0", "14.0", "nan", "inf"])
def test_cli_refuses(measured):
    done = run_cli(measured, "--table", TABLE)
    assert done.returncode != 0 and done.stdout == ""


def test_cli_bad_table(tmp_path):
    assert run_cli(S21_TT, "--table", tmp_path / "none.csv").returncode != 0
    garbled = rewrite(tmp_path, drop_column("gain_tt_m40"))
    assert run_cli(S21_TT, "--table", garbled).returncode != 0


@pytest.mark.parametrize("measured, reason, words", [
    (13.5, trim.BEYOND_TABLE, "measured S21 13.500 dB lies 1.400 dB beyond"),
    (13.09, trim.DRIFT_OUTSIDE, "code 0, the accepted code centred nearest 14 dB, is predicted at 16.15 dB"),
    ("nan", trim.NOT_FINITE, "measured S21 nan is not finite"),
])
def test_cli_names_the_refusal(measured, reason, words):
    done = run_cli(measured, "--table", TABLE)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith(f"trim refused, {reason}: ")
    assert words in done.stderr


def test_cli_bad_input(tmp_path):
    assert run_cli("12 dB", "--table", TABLE).returncode == 2
    assert run_cli(S21_TT, "--table", tmp_path / "none.csv").returncode == 2


# trim bench

def test_bench_fails_a_refused_die(tmp_path, monkeypatch, capsys, table):
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    monkeypatch.setattr(bench.sweep, "trim_code", lambda *args: (trim.choose(13.5, table), {}))
    (tmp_path / "header.spice").write_text("* header\n")
    for name, value in (("DIR", tmp_path), ("HEADER", tmp_path / "header.spice"), ("TEMP", "-40"),
                        ("VDD", "1.2"), ("NETLIST", tmp_path / "cells.spice")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))

    with pytest.raises(SystemExit) as stopped:
        bench.main()
    printed = capsys.readouterr()
    assert stopped.value.code == 1 and printed.out == ""
    assert printed.err.startswith("trim refused, beyond the table: measured S21 13.500 dB")
