import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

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
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def uneven_time(stop, step=1e-12, seed=1):
    """Time points with a variable step between 0.3 and 1.7 times step, as a transient writes."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(1.2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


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


# kick ringing

def damped(time, kick, amplitude, sigma, freq):
    elapsed = time - kick
    return np.where(elapsed > 0, amplitude * np.exp(-sigma * elapsed) * np.sin(2 * np.pi * freq * elapsed), 0)


def test_growth_damped_sinusoid_analytic():
    time = uneven_time(12 * NS)
    sigma = 0.5 / NS
    signal = 0.3 + damped(time, 3 * NS, 0.05, sigma, 3e9)
    omega = 2 * np.pi * 3e9
    peak = math.atan(omega / sigma) / omega
    ringing = measure.kick_ringing(time, signal, 3 * NS)
    assert ringing[(0, 1)] == pytest.approx(0.05 * math.exp(-sigma * peak) * math.sin(omega * peak), rel=1e-3)
    result = measure.growth([(time, signal, 3 * NS)])
    assert result["growth"] == pytest.approx(math.exp(-0.5), rel=2e-3)
    assert result["decay"] == pytest.approx(math.exp(-1.5), rel=2e-3)


def test_growth_hidden_mode_that_keeps_ringing():
    time = uneven_time(12 * NS)
    kick = 2 * NS
    elapsed = np.maximum(time - kick, 0)
    fast = damped(time, kick, 0.1, 1 / (0.1 * NS), 20e9)
    slow = 0.008 * (1 - np.exp(-elapsed / NS)) * np.sin(2 * np.pi * 1e9 * elapsed)
    result = measure.growth([(time, fast + slow, kick)])
    assert result["growth"] < 0.3
    assert result["decay"] > 1
    assert result["decay"] == pytest.approx((1 - math.exp(-4.75)) / (1 - math.exp(-1.75)), rel=0.02)


def test_growth_hidden_mode_growing_exponentially():
    time = uneven_time(12 * NS)
    kick = 2 * NS
    elapsed = np.maximum(time - kick, 0)
    fast = damped(time, kick, 0.1, 1 / (0.1 * NS), 20e9)
    slow = 0.008 * np.exp((elapsed - NS) / NS) * np.sin(2 * np.pi * 1e9 * elapsed)
    result = measure.growth([(time, fast + slow, kick)])
    assert result["growth"] < 0.3
    assert result["decay"] > 1


def test_decay_floor_is_one_percent_of_the_first_response():
    time = uneven_time(12 * NS)
    kick = 2 * NS
    elapsed = np.maximum(time - kick, 0)
    fast = damped(time, kick, 0.1, 1 / (0.1 * NS), 20e9)
    peak = measure.kick_ringing(time, fast, kick)[(0, 1)]

    # a drift that grows but stays under 1% of the first response is below the floor
    drift = 0.002 * peak * elapsed / NS
    below = measure.growth([(time, fast + drift, kick)])
    assert below["decay"] == pytest.approx(0.002 * 5 / 0.01, rel=0.02)

    # the same drift ten times larger is above it and shows its growth
    above = measure.growth([(time, fast + 10 * drift, kick)])
    assert above["decay"] == pytest.approx(5 / 2, rel=0.02)


def test_drift_before_the_kick_is_not_ringing():
    time = uneven_time(12 * NS)
    kick = 3 * NS
    fast = damped(time, kick, 0.1, 1 / (0.1 * NS), 20e9)
    drift = -1e-3 * (time - kick) / NS
    result = measure.growth([(time, fast + drift, kick)])
    clean = measure.growth([(time, fast, kick)])
    assert result["decay"] == pytest.approx(clean["decay"], abs=1e-3)
    assert result["growth"] == pytest.approx(clean["growth"], abs=1e-3)

    # a drift that starts with the kick is the kick's own response and counts
    late = np.where(time > kick, drift, 0)
    assert measure.growth([(time, fast + late, kick)])["decay"] > 1


def test_growth_worst_kick_in_both_orders(tmp_path):
    time = uneven_time(14 * NS)
    quick = damped(time, 2 * NS, 0.05, 2 / NS, 3e9)
    slow = damped(time, 6 * NS, 0.02, 0.2 / NS, 4e9)
    path = write_wrdata(tmp_path / "kick.dat", "time", time, {"v(casp)": quick, "v(drainn)": slow})
    for order, index in (([("v(casp)", 2), ("v(drainn)", 6)], 1), ([("v(drainn)", 6), ("v(casp)", 2)], 0)):
        record = measure.read_wrdata(path)
        kicks = [(record.scale, record.real(name), at * NS) for name, at in order]
        result = measure.growth(kicks)
        assert result["growth"] == pytest.approx(math.exp(-0.2), rel=2e-3)
        assert result["decay"] == pytest.approx(math.exp(-0.6), rel=2e-3)
        assert result["worst_kick"] == index
        arguments = [argument for name, at in order for argument in ("--kick", f"{name}:{at}")]
        found = figures(run_cli("growth", path, *arguments))
        assert found["growth"] == pytest.approx(math.exp(-0.2), rel=2e-3)
        assert found["worst_kick"] == index


def test_growth_worst_file_in_both_orders(tmp_path):
    time = uneven_time(10 * NS)
    mild = write_wrdata(tmp_path / "kick_g0.dat", "time", time,
                        {"k0": damped(time, 1 * NS, 0.05, 1 / NS, 3e9), "k1": damped(time, 3 * NS, 0.05, 2 / NS, 3e9)})
    ringing = write_wrdata(tmp_path / "kick_g1.dat", "time", time,
                           {"k0": damped(time, 1 * NS, 0.05, 2 / NS, 3e9), "k1": damped(time, 3 * NS, 0.05, 0.3 / NS, 3e9)})
    for paths, index in (([mild, ringing], 1), ([ringing, mild], 0)):
        found = figures(run_cli("growth", *paths, "--kick", "k0:1", "--kick", "k1:3"))
        assert found["growth"] == pytest.approx(math.exp(-0.3), rel=2e-3)
        assert found["decay"] == pytest.approx(math.exp(-0.9), rel=2e-3)
        assert (found["worst_kick"], found["worst_file"]) == (1, index)
        assert (found["decay_kick"], found["decay_file"]) == (1, index)
    found = figures(run_cli("growth", "kick_*.dat", "--folder", tmp_path, "--kick", "k0:1", "--kick", "k1:3"))
    assert found["worst_file"] == 1


def test_growth_kick_too_close_to_the_end_fails(tmp_path):
    time = uneven_time(10 * NS)
    signal = damped(time, 2 * NS, 0.05, 1 / NS, 3e9) + damped(time, 5.5 * NS, 0.05, 1 / NS, 3e9)
    with pytest.raises(MeasureError, match="5 ns after"):
        measure.growth([(time, signal, 2 * NS), (time, signal, 5.5 * NS)])
    with pytest.raises(MeasureError):
        measure.growth([(time, signal, 0.1 * NS)])
    path = write_wrdata(tmp_path / "short.dat", "time", time, {"v(casp)": signal})
    assert run_cli("growth", path, "--kick", "v(casp):5.5").returncode != 0
    assert run_cli("growth", path, "--kick", "v(casn):2").returncode != 0
    assert run_cli("growth", path, "--kick", "v(casp)").returncode != 0


def test_growth_no_response_fails():
    time = uneven_time(10 * NS)
    with pytest.raises(MeasureError, match="no response"):
        measure.growth([(time, np.full_like(time, 0.6), 2 * NS)])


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
