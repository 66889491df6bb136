import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import signals

from vga24 import measure
from vga24.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

F0 = 24e9
NS = 1e-9
ONE_DB_LOW = 10 ** (-1 / 20)


def write_wrdata(path, scale_name, scale, columns):
    """Write columns the way ngspice's wrdata does, complex as real and imaginary columns."""
    names, data = [scale_name], [np.asarray(scale, float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" " + "".join(f"{name:<18s}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in np.column_stack(data)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "vga24.measure", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def notes(done):
    return [line for line in done.stdout.splitlines() if " = " not in line]


def uneven_time(stop, step=1e-12, seed=1):
    return signals.uneven_time(stop, step, 0.3, 1.7, seed)


# reader on files written by ngspice 45

def test_reader_sp_series_resistor():
    record = measure.read_wrdata(CASES / "sp_series_r.dat")
    assert record.scale_name == "frequency"
    assert record.scale[0] == 1e9 and record.scale[-1] == 60e9 and len(record.scale) == 10
    np.testing.assert_allclose(record.complex("s_1_1"), 0.2, atol=1e-12)
    np.testing.assert_allclose(record.complex("s_2_1"), 0.8, atol=1e-12)
    np.testing.assert_allclose(record.complex("S_2_2"), 0.2, atol=1e-12)


def test_reader_sp_complex_columns_are_real_then_imaginary():
    record = measure.read_wrdata(CASES / "sp_series_rc.dat")
    z0 = 100.0
    omega = 2 * np.pi * record.scale
    series = 1 / (1 / (50 + 1 / (1j * omega * 100e-15)) + 1 / 1e3)
    np.testing.assert_allclose(record.complex("s_1_1"), series / (series + 2 * z0), atol=1e-9)
    np.testing.assert_allclose(record.complex("s_2_1"), 2 * z0 / (series + 2 * z0), atol=1e-9)
    assert np.all(record.complex("s_1_1").imag < 0)


def test_reader_transient():
    record = measure.read_wrdata(CASES / "tran_rc.dat")
    time = record.scale
    assert record.scale_name == "time"
    assert len(set(np.round(np.diff(time) / 1e-15))) > 2
    np.testing.assert_allclose(record.real("v(in)"), 0.1 * np.sin(2 * np.pi * F0 * time), atol=1e-6)
    np.testing.assert_allclose(record.real("v(in,out)"), record.real("v(in)") - record.real("v(out)"),
                               atol=1e-12)
    with pytest.raises(MeasureError, match="no column"):
        record.real("v(missing)")


def test_reader_without_note_line(tmp_path):
    text = (CASES / "sp_series_r.dat").read_text().splitlines(keepends=True)
    path = tmp_path / "bare.dat"
    path.write_text("".join(text[1:]))
    assert np.allclose(measure.read_wrdata(path).complex("s_2_1"), 0.8)


@pytest.mark.parametrize("body", [
    "",
    " time v(a)\n",
    " 0.0 1.0\n 1.0 2.0\n",
    " time v(a)\n 0.0 1.0\n 1.0\n",
    " time v(a)\n 0.0 1.0\n 1.0 x2\n",
    " time v(a) time v(b)\n 0 1 0 2\n 1 1 1 2\n",
    " time v(a)\n 1.0 1.0\n 0.0 2.0\n",
])
def test_reader_garbled(tmp_path, body):
    path = tmp_path / "garbled.dat"
    path.write_text(body)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_reader_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.dat")


def test_reader_non_finite_column(tmp_path):
    path = tmp_path / "nan.dat"
    path.write_text(" time v(a) v(b)\n 0 1 nan\n 1 2 3\n")
    record = measure.read_wrdata(path)
    assert list(record.real("v(a)")) == [1, 2]
    with pytest.raises(MeasureError):
        record.real("v(b)")


# envelope settling

def settle_signals(amplitude, stop=150 * NS, gain=4.0, seed=1):
    time = uneven_time(stop, seed=seed)
    inp = 0.01 * np.cos(2 * np.pi * F0 * time + 0.3)
    out = gain * 0.01 * amplitude(time) * np.cos(2 * np.pi * F0 * time + 1.9)
    return time, out, inp


def test_envelope_amplitude():
    time = uneven_time(5 * NS)
    centres, amplitude = measure.envelope(time, 0.37 * np.sin(2 * np.pi * F0 * time + 0.4) + 0.1, F0)
    assert centres[0] == pytest.approx(time[0] + 0.5 * (31 / 32) / F0)
    np.testing.assert_allclose(amplitude, 0.37, rtol=1e-4)


def rising(release, tau):
    return lambda time: np.where(time > release, 1 - np.exp(-(time - release) / tau), 0.0)


def test_settle_exponential():
    release, tau = 10 * NS, 10 * NS
    time, out, inp = settle_signals(rising(release, tau))
    result = measure.envelope_settling(time, out, inp, release, F0)
    assert result["settle_ns"] == pytest.approx(10 * math.log(1 / (1 - ONE_DB_LOW)), abs=0.05)
    assert result["gain_db"] == pytest.approx(20 * math.log10(4), abs=0.01)


def test_settle_swapped_in_out_gives_loss():
    release = 10 * NS
    time, out, inp = settle_signals(rising(release, 10 * NS))
    result = measure.envelope_settling(time, inp, out, release, F0)
    assert result["gain_db"] == pytest.approx(-20 * math.log10(4), abs=0.01)


def test_settle_late_dip_sets_the_time():
    release, dip = 10 * NS, 70 * NS

    def amplitude(time):
        return rising(release, 2 * NS)(time) * (1 - 0.3 * np.exp(-((time - dip) / (0.5 * NS)) ** 2))

    time, out, inp = settle_signals(amplitude)
    result = measure.envelope_settling(time, out, inp, release, F0)
    width = 0.5 * math.sqrt(math.log(0.3 / (1 - ONE_DB_LOW)))
    assert result["settle_ns"] == pytest.approx(60 + width, abs=0.05)


def test_settle_late_overshoot_sets_the_time():
    release, bump = 10 * NS, 50 * NS

    def amplitude(time):
        return rising(release, 2 * NS)(time) * (1 + 0.3 * np.exp(-((time - bump) / (0.5 * NS)) ** 2))

    time, out, inp = settle_signals(amplitude)
    result = measure.envelope_settling(time, out, inp, release, F0)
    width = 0.5 * math.sqrt(math.log(0.3 / (10 ** (1 / 20) - 1)))
    assert result["settle_ns"] == pytest.approx(40 + width, abs=0.05)


def test_settle_ignores_offset_and_harmonic():
    release, tau = 10 * NS, 10 * NS
    time, out, inp = settle_signals(rising(release, tau))
    out = out + 0.005 + 0.02 * np.cos(2 * np.pi * 2 * F0 * time)
    result = measure.envelope_settling(time, out, inp, release, F0)
    assert result["settle_ns"] == pytest.approx(10 * math.log(1 / (1 - ONE_DB_LOW)), abs=0.05)
    assert result["gain_db"] == pytest.approx(20 * math.log10(4), abs=0.01)


def test_settle_never_outside():
    time, out, inp = settle_signals(lambda time: np.ones_like(time), stop=40 * NS)
    assert measure.envelope_settling(time, out, inp, 10 * NS, F0)["settle_ns"] == 0.0


def test_settle_record_too_short_fails():
    release = 10 * NS
    time, out, inp = settle_signals(rising(release, 10 * NS), stop=45 * NS)
    with pytest.raises(MeasureError, match="after the last excursion"):
        measure.envelope_settling(time, out, inp, release, F0)


def test_settle_zero_output_fails():
    time, out, inp = settle_signals(lambda time: np.zeros_like(time), stop=40 * NS)
    with pytest.raises(MeasureError, match="zero"):
        measure.envelope_settling(time, out, inp, 10 * NS, F0)


def test_settle_coarse_step_fails():
    time = np.arange(0, 40 * NS, 10e-12)
    tone = np.cos(2 * np.pi * F0 * time)
    with pytest.raises(MeasureError, match="time step"):
        measure.envelope_settling(time, tone, tone, 10 * NS, F0)


def test_settle_cli(tmp_path):
    release = 10 * NS
    time, out, inp = settle_signals(rising(release, 10 * NS))
    path = write_wrdata(tmp_path / "wake.dat", "time", time, {"v(outd)": out, "v(ind)": inp})
    found = figures(run_cli("settle", path, "--out", "v(outd)", "--in", "v(ind)",
                            "--release", 10, "--freq", F0))
    assert set(found) == {"settle_ns", "gain_db"}
    assert found["settle_ns"] == pytest.approx(22.19, abs=0.05)
    assert found["gain_db"] == pytest.approx(12.04, abs=0.01)
    assert measure.settle(path, "v(ind)", "v(outd)", 10, F0)[1] == pytest.approx(-12.04, abs=0.01)
    assert figures(run_cli("settle", "wake.dat", "--folder", tmp_path, "--out", "v(outd)", "--in", "v(ind)",
                           "--release", 10, "--freq", F0)) == found

    assert run_cli("settle", path, "--out", "v(nothere)", "--in", "v(ind)",
                   "--release", 10, "--freq", F0).returncode != 0
    assert run_cli("settle", tmp_path / "none.dat", "--out", "v(outd)", "--in", "v(ind)",
                   "--release", 10, "--freq", F0).returncode != 0
    assert run_cli("settle", path, "--out", "v(outd)", "--in", "v(ind)",
                   "--release", 140, "--freq", F0).returncode != 0


# output before release

def wake_bench():
    spec = importlib.util.spec_from_file_location("wake_bench", ROOT / "benches" / "wake.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def asleep(level, release=10 * NS, tau=5 * NS):
    """level of the final amplitude until release, then a rise to the final amplitude."""
    return lambda time: np.where(time > release, 1 - (1 - level) * np.exp(-(time - release) / tau), level)


@pytest.mark.parametrize("level", [0.03, 0.001])
def test_off_output_shut_off_before_release(level):
    time, out, _ = settle_signals(asleep(level), stop=60 * NS)
    off_db = measure.envelope_off(time, out, 10 * NS, F0)
    assert off_db == pytest.approx(20 * math.log10(level), abs=0.05)
    assert off_db < wake_bench().OFF_LIMIT_DB


def test_off_output_on_all_along_fails_the_bench():
    time, out, _ = settle_signals(lambda time: np.ones_like(time), stop=60 * NS)
    off_db = measure.envelope_off(time, out, 10 * NS, F0)
    assert off_db == pytest.approx(0.0, abs=0.01)
    assert not off_db < wake_bench().OFF_LIMIT_DB


def test_off_output_larger_before_release_is_positive():
    time, out, _ = settle_signals(asleep(2.0), stop=60 * NS)
    assert measure.envelope_off(time, out, 10 * NS, F0) == pytest.approx(20 * math.log10(2), abs=0.05)


def test_off_window_is_the_last_ns_before_release():
    release = 10 * NS

    # on until 8.5 ns, then off until release: the window sees the off state
    early = settle_signals(lambda time: np.where(time < 8.5 * NS, 1.0, asleep(0.01)(time)), stop=60 * NS)
    assert measure.envelope_off(early[0], early[1], release, F0) == pytest.approx(-40, abs=0.05)

    # off until 9.5 ns, then on: the window sees the output on
    late = settle_signals(lambda time: np.where(time < 9.5 * NS, 0.01, 1.0), stop=60 * NS)
    assert measure.envelope_off(late[0], late[1], release, F0) == pytest.approx(0, abs=0.01)


def test_off_exactly_zero_reads_the_floor():
    time, out, _ = settle_signals(asleep(0.0, release=12 * NS), stop=60 * NS)
    assert measure.envelope_off(time, out, 10 * NS, F0) == measure.OFF_FLOOR_DB


def test_off_from_file(tmp_path):
    time, out, inp = settle_signals(asleep(0.05), stop=60 * NS)
    path = write_wrdata(tmp_path / "wake.dat", "time", time, {"vout": out, "vin": inp})
    assert measure.off(path, "vout", 10, F0) == pytest.approx(20 * math.log10(0.05), abs=0.05)
    assert measure.off(path, "vin", 10, F0) == pytest.approx(0, abs=0.01)
    with pytest.raises(MeasureError, match="no column"):
        measure.off(path, "vmissing", 10, F0)
    with pytest.raises(MeasureError):
        measure.off(tmp_path / "none.dat", "vout", 10, F0)
    nan = tmp_path / "nan.dat"
    nan.write_text(path.read_text().replace(path.read_text().splitlines()[5].split()[1], "nan", 1))
    with pytest.raises(MeasureError, match="non-finite"):
        measure.off(nan, "vout", 10, F0)


def test_off_bad_records_fail():
    time, out, _ = settle_signals(asleep(0.03), stop=60 * NS)
    with pytest.raises(MeasureError, match="window"):
        measure.envelope_off(time, out, 0.5 * NS, F0)
    with pytest.raises(MeasureError, match="final window"):
        measure.envelope_off(time, out, 50 * NS, F0)
    with pytest.raises(MeasureError, match="zero"):
        measure.envelope_off(time, np.zeros_like(time), 10 * NS, F0)
    coarse = np.arange(0, 40 * NS, 10e-12)
    with pytest.raises(MeasureError, match="time step"):
        measure.envelope_off(coarse, np.cos(2 * np.pi * F0 * coarse), 10 * NS, F0)


# stability factor

def test_mu_series_resistor_file_is_one():
    record = measure.read_wrdata(CASES / "sp_series_r.dat")
    values = measure.mu(*(record.complex(name) for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")))
    np.testing.assert_allclose(values, 1.0, atol=1e-9)


@pytest.mark.parametrize("resistance", [10.0, 50.0, 470.0])
def test_mu_series_resistor_analytic(resistance):
    r = resistance / 100.0
    s11 = r / (r + 2)
    s21 = 2 / (r + 2)
    assert measure.mu(s11, s21, s21, s11) == pytest.approx(1.0, abs=1e-12)


def test_mu_matched_attenuator():
    assert measure.mu(0, 0.5, 0.5, 0) == pytest.approx(4.0)


def test_mu_unilateral_uses_output_reflection():
    s11 = 0.5 * np.exp(0.7j)
    s22 = 0.25 * np.exp(-1.1j)
    assert measure.mu(s11, 0, 3.0, s22) == pytest.approx(4.0)
    assert measure.mu(s22, 0, 3.0, s11) == pytest.approx(2.0)


def test_mu_potentially_unstable():
    assert measure.mu(1.2, 0.1, 2.0, 0.3) < 1


def sp_file(path, freqs, s11, s12, s21, s22):
    ones = np.ones(len(freqs))
    return write_wrdata(path, "frequency", freqs,
                        {"s_1_1": s11 * ones + 0j, "s_2_1": s21 * ones + 0j,
                         "s_1_2": s12 * ones + 0j, "s_2_2": s22 * ones + 0j})


def test_mu_worst_of_files_in_both_orders(tmp_path):
    freqs = np.array([1e9, 20e9, 40e9, 60e9])
    good = sp_file(tmp_path / "good.dat", freqs, 0, 0.5, 0.5, 0)
    worse = write_wrdata(tmp_path / "worse.dat", "frequency", freqs,
                         {"s_1_1": np.zeros(4) + 0j, "s_2_1": np.array([0.5, 0.5, 0.8, 0.5]) + 0j,
                          "s_1_2": np.array([0.5, 0.5, 0.8, 0.5]) + 0j, "s_2_2": np.zeros(4) + 0j})
    for paths, index in (([good, worse], 1), ([worse, good], 0)):
        records = [measure.read_wrdata(path) for path in paths]
        worst, freq, where = measure.mu_worst(records)
        assert worst == pytest.approx(1 / 0.64)
        assert freq == 40e9 and where == index
        found = figures(run_cli("mu", *paths))
        assert found == pytest.approx({"mu_min": 1 / 0.64, "mu_freq_ghz": 40.0}, rel=1e-5)


def test_mu_wildcard_in_folder(tmp_path):
    freqs = np.array([1e9, 30e9, 60e9])
    sp_file(tmp_path / "stab_a.dat", freqs, 0, 0.5, 0.5, 0)
    sp_file(tmp_path / "stab_b.dat", freqs, 0, 0.7, 0.7, 0)
    found = figures(run_cli("mu", "stab_*.dat", "--folder", tmp_path))
    assert found["mu_min"] == pytest.approx(1 / 0.49, rel=1e-5)
    assert run_cli("mu", "none_*.dat", "--folder", tmp_path).returncode != 0


def test_mu_missing_column_fails(tmp_path):
    path = write_wrdata(tmp_path / "three.dat", "frequency", [1e9, 2e9],
                        {"s_1_1": np.zeros(2) + 0j, "s_2_1": np.ones(2) + 0j, "s_1_2": np.ones(2) + 0j})
    with pytest.raises(MeasureError, match="s_2_2"):
        measure.mu_worst([measure.read_wrdata(path)])
    assert run_cli("mu", path).returncode != 0
    assert run_cli("mu", CASES / "sp_series_r.dat", tmp_path / "none.dat").returncode != 0


def half_circuit(freqs, shunt_in, series, shunt_out, z0=50.0):
    """S-parameters of a shunt, series, shunt ladder between z0 ports, shape (n, 2, 2)."""
    one = np.ones(len(freqs))
    a = 1 + series * shunt_out
    b = series * one
    c = shunt_in + shunt_out + shunt_in * series * shunt_out
    d = 1 + shunt_in * series
    total = a + b / z0 + c * z0 + d
    return np.moveaxis(np.array([[(a + b / z0 - c * z0 - d) / total, 2 * (a * d - b * c) / total],
                                 [2 / total, (-a + b / z0 - c * z0 + d) / total]]), -1, 0)


def test_mixed_mode_of_ngspice_four_port():
    record = measure.read_wrdata(CASES / "sp_mixed.dat")
    sdd, scc = measure.mixed_mode(measure.s_matrix(record, 4))
    omega = 2 * np.pi * record.scale

    # the 100 fF across the inputs is 200 fF per side in the differential half circuit and absent
    # from the common-mode one, and the output tee is 40 ohm per side against 40 + 2 x 60 ohm
    differential = half_circuit(record.scale, 1 / 200 + 2j * omega * 100e-15, 30.0, 1 / 40)
    common = half_circuit(record.scale, 1 / 200 + 0j, 30.0, 1 / 160)
    np.testing.assert_allclose(sdd, differential, atol=1e-8)
    np.testing.assert_allclose(scc, common, atol=1e-8)
    assert np.max(np.abs(sdd - scc)) > 0.1

    mu_dd = measure.mu(sdd[:, 0, 0], sdd[:, 0, 1], sdd[:, 1, 0], sdd[:, 1, 1])
    mu_cc = measure.mu(scc[:, 0, 0], scc[:, 0, 1], scc[:, 1, 0], scc[:, 1, 1])
    assert np.all(mu_dd > 1) and np.all(mu_cc > 1)
    found = measure.mixed_mu_worst([record])
    assert found["differential"][0] == pytest.approx(mu_dd.min(), rel=1e-9)
    assert found["common"][0] == pytest.approx(mu_cc.min(), rel=1e-9)


def test_mixed_mode_crossed_lines_sign():
    single = np.zeros((1, 4, 4), complex)
    single[0, 3, 0] = single[0, 0, 3] = 1
    single[0, 2, 1] = single[0, 1, 2] = 1
    sdd, scc = measure.mixed_mode(single)
    np.testing.assert_allclose(sdd[0], [[0, -1], [-1, 0]], atol=1e-15)
    np.testing.assert_allclose(scc[0], [[0, 1], [1, 0]], atol=1e-15)


def test_mixed_mode_reference_impedances():
    # 100 ohm across the input pair, 50 ohm ports: matched to the 100 ohm differential port,
    # open to the common mode
    single = np.zeros((1, 4, 4), complex)
    single[0, :2, :2] = 0.5
    sdd, scc = measure.mixed_mode(single)
    assert sdd[0, 0, 0] == pytest.approx(0.0, abs=1e-15)
    assert scc[0, 0, 0] == pytest.approx(1.0)

    # 150 ohm from each pin to ground: 300 ohm against 100 ohm and 75 ohm against 25 ohm,
    # so every mode reflects one half
    single = np.zeros((1, 4, 4), complex)
    for pin in range(4):
        single[0, pin, pin] = 0.5
    sdd, scc = measure.mixed_mode(single)
    np.testing.assert_allclose(sdd[0], 0.5 * np.eye(2), atol=1e-15)
    np.testing.assert_allclose(scc[0], 0.5 * np.eye(2), atol=1e-15)


def four_port_file(path, freqs, dd, cc):
    """A four-port file whose differential and common-mode parts are matched lines of gain dd and cc."""
    sdd = np.zeros((len(freqs), 2, 2), complex)
    scc = np.zeros((len(freqs), 2, 2), complex)
    sdd[:, 0, 1] = sdd[:, 1, 0] = dd
    scc[:, 0, 1] = scc[:, 1, 0] = cc
    mixed = np.zeros((len(freqs), 4, 4), complex)
    mixed[:, :2, :2], mixed[:, 2:, 2:] = sdd, scc
    pairs = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)
    single = pairs.T @ mixed @ pairs
    columns = {f"s_{row + 1}_{column + 1}": single[:, row, column] + 0j
               for row in range(4) for column in range(4)}
    return write_wrdata(path, "frequency", freqs, columns)


def test_mixed_mu_worst_in_both_orders(tmp_path):
    freqs = np.array([1e9, 20e9, 40e9, 60e9])
    differential = four_port_file(tmp_path / "stab_a.dat", freqs, np.array([0.5, 0.5, 0.8, 0.5]), 0.5)
    common = four_port_file(tmp_path / "stab_b.dat", freqs, 0.5, np.array([0.5, 0.7, 0.5, 0.5]))
    for paths, index in (([differential, common], 0), ([common, differential], 1)):
        found = measure.mixed_mu_worst([measure.read_wrdata(path) for path in paths])
        assert found["differential"] == pytest.approx((1 / 0.64, 40e9, index))
        assert found["common"] == pytest.approx((1 / 0.49, 20e9, 1 - index))
        done = run_cli("mu", "--mixed", *paths)
        assert figures(done) == pytest.approx({"mu_min": 1 / 0.64, "mu_freq_ghz": 40.0,
                                               "mu_cm_min": 1 / 0.49, "mu_cm_freq_ghz": 20.0}, rel=1e-5)
        assert notes(done) == ["mu_min at 40 GHz in stab_a.dat", "mu_cm_min at 20 GHz in stab_b.dat"]
    found = figures(run_cli("mu", "--mixed", "stab_*.dat", "--folder", tmp_path))
    assert found["mu_cm_min"] == pytest.approx(1 / 0.49, rel=1e-5)


def test_mixed_mu_above_a_frequency(tmp_path):
    freqs = np.array([1e9, 2e9, 20e9, 40e9])
    path = four_port_file(tmp_path / "stab_a.dat", freqs, np.array([0.9, 0.5, 0.6, 0.5]),
                          np.array([0.5, 0.8, 0.5, 0.7]))
    found = figures(run_cli("mu", "--mixed", path, "--above", "3"))
    assert found == pytest.approx({"mu_min": 1 / 0.81, "mu_freq_ghz": 1.0, "mu_cm_min": 1 / 0.64,
                                   "mu_cm_freq_ghz": 2.0, "mu_above_3ghz_min": 1 / 0.36,
                                   "mu_above_3ghz_freq_ghz": 20.0, "mu_cm_above_3ghz_min": 1 / 0.49,
                                   "mu_cm_above_3ghz_freq_ghz": 40.0}, rel=1e-5)
    with pytest.raises(measure.MeasureError, match="no frequency"):
        measure.mixed_mu_worst([measure.read_wrdata(path)], above=50e9)


def test_mixed_mu_bad_input_fails(tmp_path):
    freqs = np.array([1e9, 2e9])
    path = four_port_file(tmp_path / "full.dat", freqs, 0.5, 0.5)
    lines = path.read_text().splitlines()

    # one S-parameter missing
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if name != "s_3_4"]
    short = tmp_path / "short.dat"
    short.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="s_3_4"):
        measure.mixed_mu_worst([measure.read_wrdata(short)])
    assert run_cli("mu", "--mixed", short).returncode != 0

    # a two-port, a time scale, a cut line, no file
    assert run_cli("mu", "--mixed", CASES / "sp_series_r.dat").returncode != 0
    timed = tmp_path / "timed.dat"
    timed.write_text(path.read_text().replace("frequency", "time", 1))
    with pytest.raises(MeasureError, match="frequency"):
        measure.mixed_mu_worst([measure.read_wrdata(timed)])
    cut = tmp_path / "cut.dat"
    cut.write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    assert run_cli("mu", "--mixed", cut).returncode != 0
    assert run_cli("mu", "--mixed", path, tmp_path / "none.dat").returncode != 0
    assert run_cli("mu", "--mixed", "none_*.dat", "--folder", tmp_path).returncode != 0
    with pytest.raises(MeasureError):
        measure.mixed_mode(np.zeros((3, 2, 2)))


# kick ringing

def damped(time, kick, amplitude, sigma, freq):
    elapsed = time - kick
    return np.where(elapsed > 0, amplitude * np.exp(-sigma * elapsed) * np.sin(2 * np.pi * freq * elapsed), 0)


def test_growth_damped_sinusoid_analytic():
    time = uneven_time(12 * NS)
    sigma = 0.5 / NS
    signal = 0.3 + damped(time, 3 * NS, 0.05, sigma, 20e9)
    omega = 2 * np.pi * 20e9
    peak = math.atan(omega / sigma) / omega
    ringing = measure.kick_ringing(time, signal, 3 * NS)
    assert ringing[(0, 1)] == pytest.approx(0.05 * math.exp(-sigma * peak) * math.sin(omega * peak), rel=0.05)
    result = measure.growth([(time, signal, 3 * NS)])
    assert result["growth"] == pytest.approx(math.exp(-0.5), rel=0.05)
    assert result["decay"] == pytest.approx(math.exp(-1.5), rel=0.02)


@pytest.mark.parametrize("freq, low, high", [(0.5e9, 0, 0.01), (1e9, 0.05, 0.1), (2.5e9, 0.85, 1.25),
                                             (5e9, 0.85, 1.25), (10e9, 0.95, 1.05), (45e9, 0.95, 1.05)])
def test_ringing_band_starts_near_2_ghz(freq, low, high):
    time = uneven_time(8 * NS, step=2e-12)
    kick = 1 * NS
    tone = np.where(time > kick, np.sin(2 * np.pi * freq * (time - kick)), 0)
    ringing = measure.kick_ringing(time, tone, kick)
    assert low <= ringing[(4, 5)] <= high
    assert ringing[(1, 2)] == pytest.approx(ringing[(4, 5)], rel=1e-3)


def test_growth_hidden_mode_that_keeps_ringing():
    time = uneven_time(12 * NS)
    kick = 2 * NS
    elapsed = np.maximum(time - kick, 0)
    fast = damped(time, kick, 0.1, 1 / (0.1 * NS), 40e9)
    slow = 0.008 * (1 - np.exp(-elapsed / NS)) * np.sin(2 * np.pi * 10e9 * elapsed)
    result = measure.growth([(time, fast + slow, kick)])
    assert result["growth"] < 0.3
    assert result["decay"] > 1
    assert result["decay"] == pytest.approx((1 - math.exp(-4.975)) / (1 - math.exp(-1.975)), rel=0.02)


def test_growth_hidden_mode_growing_exponentially():
    time = uneven_time(12 * NS)
    kick = 2 * NS
    elapsed = np.maximum(time - kick, 0)
    fast = damped(time, kick, 0.1, 1 / (0.1 * NS), 40e9)
    slow = 0.008 * np.exp((elapsed - NS) / NS) * np.sin(2 * np.pi * 10e9 * elapsed)
    result = measure.growth([(time, fast + slow, kick)])
    assert result["growth"] < 0.3
    assert result["decay"] > 1


def test_decay_floor_is_a_thousandth_of_the_first_response():
    time = uneven_time(12 * NS)
    kick = 2 * NS
    elapsed = np.maximum(time - kick, 0)
    fast = damped(time, kick, 0.1, 1 / (0.1 * NS), 40e9)
    first = measure.kick_ringing(time, fast, kick)[(0, 1)]

    # an undamped ring at 0.03% of the first response is below the floor
    ring = np.where(time > kick, 3e-4 * first * np.sin(2 * np.pi * 25e9 * elapsed), 0)
    below = measure.growth([(time, fast + ring, kick)])
    assert below["decay"] == pytest.approx(0.3, rel=0.05)

    # ten times larger it is above the floor and reads as undamped
    above = measure.growth([(time, fast + 10 * ring, kick)])
    assert above["decay"] == pytest.approx(1.0, rel=0.02)


def test_slow_response_is_not_ringing():
    time = uneven_time(12 * NS)
    kick = 3 * NS
    elapsed = np.maximum(time - kick, 0)
    fast = damped(time, kick, 0.1, 1 / (0.1 * NS), 20e9)
    clean = measure.growth([(time, fast, kick)])

    # a ramp and a 1 ns settling tail that start with the kick
    slow = np.where(time > kick, -1e-3 * elapsed / NS + 0.02 * (1 - np.exp(-elapsed / (0.05 * NS)))
                    * np.exp(-elapsed / NS), 0)
    result = measure.growth([(time, fast + slow, kick)])
    assert result["decay"] == pytest.approx(clean["decay"], abs=1e-3)
    assert result["growth"] == pytest.approx(clean["growth"], abs=1e-3)


def test_kick_from_an_unsettled_state_fails():
    time = uneven_time(12 * NS)
    kick = 3 * NS
    fast = damped(time, kick, 0.1, 1 / (0.1 * NS), 20e9)
    with pytest.raises(MeasureError, match="settled"):
        measure.growth([(time, fast + damped(time, 1 * NS, 0.1, 1 / NS, 20e9), kick)])
    with pytest.raises(MeasureError, match="settled"):
        measure.growth([(time, fast - 1e-3 * (time - kick) / NS, kick)])
    assert measure.growth([(time, fast + 0.6, kick)])["decay"] < 1e-3


# the three cases that the first cut's figures got wrong: a ring growing under a large damped
# response and an undamped ring must fail decay, a slow tail with no ring must pass

CASE_KICK = 0.5 * NS


def large_response(time):
    elapsed = np.maximum(time - CASE_KICK, 0)
    on = time > CASE_KICK
    rise = 1 - np.exp(-elapsed / (0.02 * NS))
    return on * (0.02 * np.exp(-elapsed / (0.1 * NS)) * np.sin(2 * np.pi * 20e9 * elapsed)
                 + 0.01 * rise * np.exp(-elapsed / (0.3 * NS)))


def case_signals(seed=1):
    time = uneven_time(6.5 * NS, seed=seed)
    elapsed = np.maximum(time - CASE_KICK, 0)
    on = time > CASE_KICK
    large = large_response(time)
    kick = np.max(np.abs(large))
    growing = on * 0.005 * kick * np.exp(elapsed / (20 * NS)) * np.sin(2 * np.pi * 45e9 * elapsed)
    undamped = on * 0.009 * kick * np.sin(2 * np.pi * 45e9 * elapsed)
    tail = on * 5e-3 * (1 - np.exp(-elapsed / (0.02 * NS))) * np.exp(-elapsed / (6 * NS))
    return time, {"growing": large + growing, "undamped": large + undamped, "tail": large + tail}


def test_ring_growing_under_a_large_response_fails():
    time, cases = case_signals()
    result = measure.growth([(time, cases["growing"], CASE_KICK)])
    assert result["decay"] == pytest.approx(math.exp(3 / 20), rel=0.03)
    assert result["decay"] > 0.5
    assert result["growth"] < 0.3


def test_undamped_ring_fails():
    time, cases = case_signals()
    result = measure.growth([(time, cases["undamped"], CASE_KICK)])
    assert result["decay"] == pytest.approx(1.0, rel=0.03)


def test_slow_tail_without_ring_passes():
    time, cases = case_signals()
    result = measure.growth([(time, cases["tail"], CASE_KICK)])
    assert result["decay"] < 0.01
    assert result["growth"] < 0.01


@pytest.mark.parametrize("case, fails", [("growing", True), ("undamped", True), ("tail", False)])
def test_cases_against_a_damped_kick_in_both_orders(tmp_path, case, fails):
    time, cases = case_signals()
    benign = large_response(time) + damped(time, CASE_KICK, 0.002, 0.3 / NS, 30e9)
    single = measure.growth([(time, cases[case], CASE_KICK)])
    reference = measure.growth([(time, benign, CASE_KICK)])
    assert reference["decay"] == pytest.approx(math.exp(-0.9), rel=0.03)
    worst = max(single["decay"], reference["decay"])
    path = write_wrdata(tmp_path / "kick.dat", "time", time, {"case": cases[case], "benign": benign})
    for order in (["case", "benign"], ["benign", "case"]):
        result = measure.growth([(time, cases[case] if name == "case" else benign, CASE_KICK)
                                 for name in order])
        assert result["decay"] == pytest.approx(worst)
        assert result["decay_kick"] == order.index("case" if fails else "benign")
        assert (result["decay"] > 0.5) == fails
        arguments = [argument for name in order for argument in ("--kick", f"{name}:0.5")]
        done = run_cli("growth", path, *arguments)
        assert figures(done)["decay"] == pytest.approx(worst, rel=1e-5)
        assert f"decay worst at {'case' if fails else 'benign'} in kick.dat" in notes(done)


def test_growth_worst_kick_in_both_orders(tmp_path):
    time = uneven_time(14 * NS)
    quick = damped(time, 2 * NS, 0.05, 2 / NS, 20e9)
    slow = damped(time, 6 * NS, 0.02, 0.2 / NS, 25e9)
    path = write_wrdata(tmp_path / "kick.dat", "time", time, {"v(casp)": quick, "v(drainn)": slow})
    for order, index in (([("v(casp)", 2), ("v(drainn)", 6)], 1), ([("v(drainn)", 6), ("v(casp)", 2)], 0)):
        record = measure.read_wrdata(path)
        kicks = [(record.scale, record.real(name), at * NS) for name, at in order]
        result = measure.growth(kicks)
        assert result["growth"] == pytest.approx(math.exp(-0.2), rel=0.05)
        assert result["decay"] == pytest.approx(math.exp(-0.6), rel=0.02)
        assert result["worst_kick"] == index
        arguments = [argument for name, at in order for argument in ("--kick", f"{name}:{at}")]
        found = figures(run_cli("growth", path, *arguments))
        assert found["growth"] == pytest.approx(math.exp(-0.2), rel=0.05)
        assert found["worst_kick"] == index


def test_growth_worst_file_in_both_orders(tmp_path):
    time = uneven_time(10 * NS)
    mild = write_wrdata(tmp_path / "kick_g0.dat", "time", time,
                        {"dm": damped(time, 1 * NS, 0.05, 1 / NS, 20e9), "cm": damped(time, 1 * NS, 0.05, 2 / NS, 20e9)})
    ringing = write_wrdata(tmp_path / "kick_g1.dat", "time", time,
                           {"dm": damped(time, 1 * NS, 0.05, 2 / NS, 20e9), "cm": damped(time, 1 * NS, 0.05, 0.3 / NS, 20e9)})
    for paths, index in (([mild, ringing], 1), ([ringing, mild], 0)):
        done = run_cli("growth", *paths, "--kick", "dm:1", "--kick", "cm:1")
        found = figures(done)
        assert found["growth"] == pytest.approx(math.exp(-0.3), rel=0.05)
        assert found["decay"] == pytest.approx(math.exp(-0.9), rel=0.02)
        assert (found["worst_kick"], found["worst_file"]) == (1, index)
        assert (found["decay_kick"], found["decay_file"]) == (1, index)
        assert notes(done) == ["growth worst at cm in kick_g1.dat", "decay worst at cm in kick_g1.dat"]
    found = figures(run_cli("growth", "kick_*.dat", "--folder", tmp_path, "--kick", "dm:1", "--kick", "cm:1"))
    assert found["worst_file"] == 1


def test_growth_kick_too_close_to_the_ends_fails(tmp_path):
    time = uneven_time(10 * NS)
    signal = damped(time, 2 * NS, 0.05, 1 / NS, 20e9)
    late = damped(time, 4.7 * NS, 0.05, 1 / NS, 20e9)
    with pytest.raises(MeasureError, match="must reach"):
        measure.growth([(time, late, 4.7 * NS)])
    with pytest.raises(MeasureError, match="must reach"):
        measure.growth([(time - 3 * NS, signal, -4 * NS)])
    path = write_wrdata(tmp_path / "short.dat", "time", time, {"v(casp)": signal, "v(casn)": late})
    assert figures(run_cli("growth", path, "--kick", "v(casp):2"))["decay"] == pytest.approx(math.exp(-3), rel=0.02)
    assert run_cli("growth", path, "--kick", "v(casn):4.7").returncode != 0
    assert run_cli("growth", path, "--kick", "v(missing):2").returncode != 0
    assert run_cli("growth", path, "--kick", "v(casp)").returncode != 0
    assert run_cli("growth", tmp_path / "none.dat", "--kick", "v(casp):2").returncode != 0


def test_growth_no_response_fails():
    time = uneven_time(10 * NS)
    with pytest.raises(MeasureError, match="no response"):
        measure.growth([(time, np.full_like(time, 0.6), 2 * NS)])


def test_growth_garbled_file_fails(tmp_path):
    time = uneven_time(8 * NS)
    path = write_wrdata(tmp_path / "kick.dat", "time", time, {"dm": damped(time, 1 * NS, 0.05, 1 / NS, 20e9)})
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines) + "\n")
    assert run_cli("growth", garbled, "--kick", "dm:1").returncode != 0
    nan = tmp_path / "nan.dat"
    nan.write_text(path.read_text().replace(lines[-1].split()[1], "nan"))
    assert run_cli("growth", nan, "--kick", "dm:1").returncode != 0


# noise figure

K = 1.380649e-23


def test_nf_noiseless_amplifier():
    gain, rs = 5.0, 100.0
    onoise = math.sqrt(gain ** 2 * 4 * K * 300.15 * rs)
    assert measure.nf_db(onoise, gain, rs, 27) == pytest.approx(0.0, abs=1e-6)


def test_nf_added_noise_equal_to_source_at_290k():
    gain, rs = 5.0, 100.0
    source_290 = gain ** 2 * 4 * K * 290 * rs
    for temp in (27, 125, -40):
        own = gain ** 2 * 4 * K * (temp + 273.15) * rs
        assert measure.nf_db(math.sqrt(own + source_290), gain, rs, temp) == \
            pytest.approx(10 * math.log10(2), abs=1e-6)


def test_nf_temperature_correction_sign():
    gain, rs = 5.0, 100.0
    onoise = math.sqrt(gain ** 2 * 4 * K * 398.15 * rs * 1.5)
    assert measure.nf_db(onoise, gain, rs, 125) == pytest.approx(10 * math.log10(1 + 0.5 * 398.15 / 290))


@pytest.mark.parametrize("arguments", [
    (0.0, 5.0, 100.0, 27), (-1e-9, 5.0, 100.0, 27), (float("nan"), 5.0, 100.0, 27),
    (1e-9, 0.0, 100.0, 27), (1e-9, float("inf"), 100.0, 27), (1e-9, 5.0, 0.0, 27),
    (1e-9, 5.0, 100.0, float("nan")),
])
def test_nf_bad_input_fails(arguments):
    with pytest.raises(MeasureError):
        measure.nf_db(*arguments)


def test_nf_below_source_fails():
    onoise = math.sqrt(25 * 4 * K * 300.15 * 100) * 0.99
    with pytest.raises(MeasureError, match="below"):
        measure.nf_db(onoise, 5.0, 100.0, 27)


def test_nf_cli_on_ngspice_divider():
    found = figures(run_cli("nf", CASES / "noise_divider.dat", CASES / "ac_divider.dat",
                            "--out", "v(out)", "--freq", 24e9, "--temp", 27))
    assert found["nf_db"] == pytest.approx(10 * math.log10(1 + 300.15 / 290), abs=1e-4)
    assert run_cli("nf", CASES / "noise_divider.dat", CASES / "ac_divider.dat",
                   "--out", "v(out)", "--freq", 30e9, "--temp", 27).returncode != 0
    assert run_cli("nf", CASES / "noise_divider.dat", CASES / "ac_divider.dat",
                   "--out", "v(out)", "--freq", 24e9, "--temp", 27, "--rs", 400).returncode != 0


def trapezoidal_tank(step, centre=24.6e9, quality=8.0):
    """A parallel tank's transfer as the trapezoidal rule at a fixed step integrates it."""
    from scipy.signal import bilinear
    omega = 2 * np.pi * centre
    analog = ([omega / quality, 0.0], [1.0, omega / quality, omega ** 2])
    digital = bilinear(*analog, fs=1.0 / step)

    def response(numerator, denominator, s):
        return np.polyval(numerator, s) / np.polyval(denominator, s)
    return (lambda freq: abs(response(*analog, 2j * np.pi * freq)),
            lambda freq: abs(response(*digital, np.exp(2j * np.pi * freq * step))))


@pytest.mark.parametrize("step", [1.25e-12, 2.5e-12, 4e-12])
def test_prewarped_tone_sees_the_analog_response(step):
    analog, integrated = trapezoidal_tank(step)
    assert integrated(measure.prewarped(24e9, step)) == pytest.approx(analog(24e9), rel=1e-9)
    # the unwarped tone reads the tank off its true response
    assert abs(20 * math.log10(integrated(24e9) / analog(24e9))) > 0.1


def test_prewarped_lies_below_the_tone():
    assert measure.prewarped(24e9, 2.5e-12) == pytest.approx(23.7217e9, rel=1e-5)
    assert measure.prewarped(24e9, 1e-15) == pytest.approx(24e9, rel=1e-6)


@pytest.mark.parametrize("freq, step", [(24e9, 0.0), (0.0, 2.5e-12), (24e9, float("nan")), (24e9, 11e-12)])
def test_prewarped_refuses_bad_input(freq, step):
    with pytest.raises(MeasureError):
        measure.prewarped(freq, step)


def test_fixed_step_share_counts_only_after_the_time():
    time = np.concatenate((np.arange(0, 100) * 0.5e-12, 49.5e-12 + np.arange(1, 301) * 1.25e-12))
    assert measure.fixed_step_share(time, 50e-12, 1.25e-12) == 1.0
    assert measure.fixed_step_share(time, 0.0, 1.25e-12) == pytest.approx(300 / 399)
    assert measure.fixed_step_share(time, 50e-12, 2.5e-12) == 0.0


def test_fixed_step_share_without_steps_fails():
    with pytest.raises(MeasureError):
        measure.fixed_step_share(np.arange(10) * 1e-12, 1e-9, 1e-12)
