import math

import numpy as np
import pytest

from vga24 import blocks, measure, model, spice

F = np.linspace(18e9, 30e9, 25)
F0 = 24e9
SOURCE = 4 * model.BOLTZMANN * model.T0 * model.SOURCE_OHM


def rlc(r, f0=F0, q=5.0):
    """Parallel RLC at resonance f0 with quality factor q."""
    w0 = 2 * math.pi * f0
    c = q / (w0 * r)
    l = 1 / (w0 ** 2 * c)
    w = 2 * math.pi * F
    return 1 / (1 / r + 1j * w * c + 1 / (1j * w * l))


def stage(gm, r, boost=1.0, shares=None, first=False, h_in=1.0, h_src=1.0):
    shares = shares or {"000": 1.0}
    tank = rlc(r)
    gm = np.full(F.shape, gm, dtype=complex)
    return model.Stage(f=F, gm=gm, gm_code={code: gm * boost * share for code, share in shares.items()},
                       z_code={code: tank for code in shares}, z_port_code={code: tank for code in shares},
                       h_in=np.full(F.shape, h_in, complex) if first else None,
                       h_src=np.full(F.shape, h_src, complex) if first else None)


# ideal transconductors into parallel RLC tanks

def test_gain_at_resonance_is_gm_r_of_each_stage():
    first, second = stage(-20e-3, 300.0, first=True), stage(-10e-3, 250.0)
    assert model.gain_db(first, second, F0) == pytest.approx(20 * math.log10(20e-3 * 300 * 10e-3 * 250), abs=1e-6)


def test_two_inverting_stages_are_in_phase_at_resonance_and_one_is_not():
    first, second = stage(-20e-3, 300.0, first=True), stage(-10e-3, 250.0)
    cascade = first.at(model.gain(first, second), F0)
    assert cascade.real > 0 and abs(cascade.imag) < 1e-9 * abs(cascade)
    assert first.at(first.gain(), F0).real < 0


def test_gain_off_resonance_follows_the_tank():
    first, second = stage(-20e-3, 300.0, first=True), stage(-10e-3, 250.0)
    freq = F[-1]
    expected = 20e-3 * abs(first.at(rlc(300.0), freq)) * 10e-3 * abs(second.at(rlc(250.0), freq))
    assert model.gain_db(first, second, freq) == pytest.approx(20 * math.log10(expected), abs=1e-6)
    assert model.gain_db(first, second, freq) < model.gain_db(first, second, F0) - 3


def test_boost_of_two_adds_six_db():
    plain = model.gain_db(stage(-20e-3, 300.0, first=True), stage(-10e-3, 250.0), F0)
    boosted = model.gain_db(stage(-20e-3, 300.0, boost=2.0, first=True), stage(-10e-3, 250.0), F0)
    assert boosted - plain == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_input_divider_scales_the_gain():
    full = model.gain_db(stage(-20e-3, 300.0, first=True), stage(-10e-3, 250.0), F0)
    half = model.gain_db(stage(-20e-3, 300.0, first=True, h_in=0.5), stage(-10e-3, 250.0), F0)
    assert full - half == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_steps_follow_the_shares():
    shares = {"000": 1.0, "100": 0.5, "110": 0.25, "111": 0.05}
    second = stage(-10e-3, 250.0, shares=shares)
    steps, phases = model.steps(second, F0, list(shares))
    assert steps == pytest.approx([20 * math.log10(2), 20 * math.log10(2), 20 * math.log10(5)], abs=1e-9)
    assert phases == pytest.approx([0, 0, 0], abs=1e-9)
    assert model.gain_db(stage(-2e-2, 300.0, first=True), second, F0, "100") == pytest.approx(
        model.gain_db(stage(-2e-2, 300.0, first=True), second, F0) - 20 * math.log10(2), abs=1e-9)


# Friis

def test_friis_of_two_known_stages():
    # F1 = 2 and F2 = 11 against the same source, stage-1 voltage gain 10: F = 2 + 10 / 100
    first, second = stage(-1 / 30, 300.0, first=True), stage(-1 / 25, 250.0)
    g1, g2 = 10.0, 10.0
    noise_first = 1.0 * SOURCE * g1 ** 2
    noise_second = 10.0 * SOURCE * g2 ** 2
    assert model.noise_factor(first, second, noise_first, noise_second, F0) == pytest.approx(2.1, rel=1e-9)
    assert model.nf_db(first, second, noise_first, noise_second, F0) == pytest.approx(10 * math.log10(2.1), abs=1e-9)
    # swapped, the stage-2 density would count a hundred times more
    assert model.noise_factor(first, second, noise_second, noise_first, F0) == pytest.approx(1 + 10 + 0.01, rel=1e-9)


def test_friis_weights_the_second_stage_by_the_first_stage_gain():
    low, second = stage(-1 / 30, 300.0, first=True), stage(-1 / 25, 250.0)
    high = stage(-1 / 3, 300.0, first=True)
    noise = SOURCE * 100.0
    assert model.noise_factor(high, second, 0.0, noise * 100, F0) < model.noise_factor(low, second, 0.0, noise * 100, F0)
    # the same density at stage 1's output counts the same for either gain only after the referral
    assert model.noise_factor(low, second, noise, 0.0, F0) == pytest.approx(2.0, rel=1e-9)


def test_noise_density_must_be_finite():
    with pytest.raises(model.ModelError):
        model.noise_factor(stage(-0.02, 300.0, first=True), stage(-0.01, 250.0), float("nan"), 0.0, F0)


# compression

def test_tanh_pair_compresses_at_its_known_amplitude():
    thermal = 0.025852
    vd = np.linspace(-0.4, 0.4, 1601)
    current = -1e-3 * np.tanh(vd / (2 * thermal))
    # the 1 dB point of tanh(x) is x = 0.7127 (describing function, solved by quadrature)
    assert model.gate_compression(vd, current) == pytest.approx(2 * thermal * 0.7127, rel=2e-3)


def test_cubic_compresses_at_its_analytic_amplitude():
    vd = np.linspace(-1.0, 1.0, 2001)
    a1, a3 = 1e-2, -4e-3
    expected = math.sqrt((1 - model.ONE_DB) * 4 / 3 * abs(a1 / a3))
    assert model.gate_compression(vd, a1 * vd + a3 * vd ** 3) == pytest.approx(expected, rel=2e-3)


def test_linear_transfer_does_not_limit():
    vd = np.linspace(-1.0, 1.0, 201)
    assert model.gate_compression(vd, 5e-3 * vd) is None


def test_p1db_from_a_gate_limit_and_the_cascade():
    vd = np.linspace(-1.0, 1.0, 2001)
    a1, a3 = 1e-2, -4e-3
    amplitude = math.sqrt((1 - model.ONE_DB) * 4 / 3 * abs(a1 / a3))
    first, second = stage(-1 / 30, 300.0, first=True), stage(-1 / 25, 250.0)
    soft = model.LargeSignal(vd, a1 * vd + a3 * vd ** 3, swing=1e3)
    hard = model.LargeSignal(vd, 5e-3 * vd, swing=1e3)
    alone = 10 * math.log10(amplitude ** 2 / (8 * 100) / 1e-3)
    assert model.p1db_dbm(first, second, soft, hard, F0) == pytest.approx(alone, abs=0.02)
    # the same compression in stage 2, behind 20 dB of stage-1 gain, comes 20 dB earlier
    assert model.p1db_dbm(first, second, hard, soft, F0) == pytest.approx(alone - 20, abs=0.02)


def test_p1db_from_the_output_swing():
    vd = np.linspace(-1.0, 1.0, 201)
    first, second = stage(-1 / 30, 300.0, first=True), stage(-1 / 25, 250.0)
    linear = model.LargeSignal(vd, 5e-3 * vd, swing=1e3)
    # stage 2 gains 10 to its outputs, so a 0.25 V margin per side limits it at 50 mV
    tight = model.LargeSignal(vd, 5e-3 * vd, swing=0.25)
    expected = 10 * math.log10((0.05 / 10) ** 2 / (8 * 100) / 1e-3)
    assert model.p1db_dbm(first, second, linear, tight, F0) == pytest.approx(expected, abs=0.02)


# missing or garbled results

def test_stage_refuses_a_non_finite_term():
    gm = np.full(F.shape, -0.02, complex)
    gm[3] = np.nan
    with pytest.raises(model.ModelError):
        model.Stage(f=F, gm=gm, gm_code={"000": gm}, z_code={"000": rlc(300)}, z_port_code={"000": rlc(300)})


def test_stage_refuses_a_missing_code_or_a_short_term():
    gm = np.full(F.shape, -0.02, complex)
    with pytest.raises(model.ModelError):
        model.Stage(f=F, gm=gm, gm_code={"100": gm}, z_code={"100": rlc(300)}, z_port_code={"100": rlc(300)})
    with pytest.raises(model.ModelError):
        model.Stage(f=F, gm=gm, gm_code={"000": gm}, z_code={"000": rlc(300)[:-1]}, z_port_code={"000": rlc(300)})


def test_first_stage_needs_its_input_terms():
    with pytest.raises(model.ModelError):
        model.gain_db(stage(-0.02, 300.0), stage(-0.01, 250.0), F0)


def test_frequency_outside_the_benches_fails():
    with pytest.raises(model.ModelError):
        model.gain_db(stage(-0.02, 300.0, first=True), stage(-0.01, 250.0), 40e9)


def test_garbled_large_signal_sweep_fails():
    with pytest.raises(model.ModelError):
        model.gate_compression([0.1, 0.2, 0.3, 0.4, 0.5], [1, 2, 3, 4, 5])
    with pytest.raises(model.ModelError):
        model.LargeSignal(np.linspace(-1, 1, 11), np.linspace(-1, 1, 11), swing=-0.1)


def test_bias_results_missing_a_code_fail():
    text = "\n".join(f"iref_c{code} = 1.5e-04" for code in range(15))
    with pytest.raises(blocks.BlockError):
        blocks.parse_bias(text)
    with pytest.raises(blocks.BlockError):
        blocks.parse_bias("\n".join(f"iref_c{code} = {-1.5e-4 if code == 3 else 1.5e-4}" for code in range(16)))
    assert blocks.parse_bias("\n".join(f"iref_c{code} = {1e-4 + code * 1e-6}" for code in range(16)))[15] == 1.15e-4


def test_missing_stage_results_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        blocks.read_ac(tmp_path, "short_i0_g000")
    with pytest.raises(blocks.BlockError):
        blocks.parse_large_signal(tmp_path, "swing_p = 0.4\n")


# block bookkeeping

MACRO = """.subckt vga24 inp inn outp outn vdd vss
xcore in1p in1n out1p out1n vga_core
xrload1p vdd out1p vss rsil w=0.5u l=43u b=0
xc12p out1p in2p cap_cmim w=20u l=20u
xrgate2p cas2p vcas2 vss rppd w=2u l=0.58u b=0
xcdvdd vdd vss cap_cmim w=115u l=115u
.ends vga24
"""
CORE = """.subckt vga_core in1p in1n
X0 outp cas2p drain2p vss sg13_lv_nmos w=2u l=0.13u
X1 drain1p in1p vss vss sg13_lv_nmos w=2u l=0.13u
X2 vdd xstage2_dg3 drain2n vss sg13_lv_nmos w=5u l=0.13u
X3 iref iref vss vss sg13_lv_nmos w=2u l=0.13u
.ends vga_core
"""


def test_elements_belong_to_the_stage_whose_nets_they_touch():
    owner = blocks.elements(MACRO, CORE)
    assert owner["xdut.xrload1p"] == 1 and owner["xdut.xc12p"] == 1
    assert owner["xdut.xrgate2p"] == 2 and owner["xdut.xcdvdd"] == 0
    assert owner["xdut.xcore.x0"] == 2 and owner["xdut.xcore.x1"] == 1
    assert owner["xdut.xcore.x2"] == 2 and owner["xdut.xcore.x3"] == 0


def noise_text(values, total):
    lines = [f"onoise_{name} = {value:.10e}" for name, value in values.items()]
    return "\n".join(lines + [f"onoise_spectrum = {total:.10e}"]) + "\n"


def test_stage_noise_sums_the_stage_elements_once():
    values = {"n.xdut.xcore.x1.nsg13_lv_nmos": 3e-9, "n.xdut.xcore.x1.nsg13_lv_nmos_idid": 2.9e-9,
              "n.xdut.xrload1p.nr1": 4e-9, "n.xdut.xrload1p.nr1_thermal": 4e-9,
              "n.xdut.xcore.x0.nsg13_lv_nmos": 5e-9, "rsrc": 1e-9}
    total = math.sqrt(3e-9 ** 2 + 4e-9 ** 2 + 5e-9 ** 2 + 1e-9 ** 2)
    owner = blocks.elements(MACRO, CORE)
    assert blocks.stage_noise(noise_text(values, total), owner, 1) == pytest.approx(3e-9 ** 2 + 4e-9 ** 2, rel=1e-6)
    assert blocks.stage_noise(noise_text(values, total), owner, 2) == pytest.approx(5e-9 ** 2, rel=1e-6)


def test_stage_noise_that_does_not_add_up_fails():
    values = {"n.xdut.xcore.x1.nsg13_lv_nmos": 3e-9, "n.xdut.xcore.x0.nsg13_lv_nmos": 5e-9}
    with pytest.raises(blocks.BlockError):
        blocks.stage_noise(noise_text(values, 1e-9), blocks.elements(MACRO, CORE), 1)
    with pytest.raises(blocks.BlockError):
        blocks.stage_noise("onoise_spectrum = 1e-9\n", blocks.elements(MACRO, CORE), 1)


def test_macro_without_bias_drops_the_reference_and_the_dac():
    text = blocks.macro_without_bias((spice.ROOT / "cells" / "vga24.sp").read_text())
    assert ".subckt vga24_blocks " in text and ".ends vga24_blocks" in text
    assert not any(line.startswith(("xbias ", "xtrim ")) for line in text.splitlines())
    with pytest.raises(blocks.BlockError):
        blocks.macro_without_bias(MACRO)


# budget figures

def test_peak_of_a_tank_between_the_points():
    wide = np.linspace(10e9, 70e9, 121)
    w0, r, q = 2 * math.pi * 24.3e9, 300.0, 5.0
    c = q / (w0 * r)
    w = 2 * math.pi * wide
    tank = 1 / (1 / r + 1j * w * c + 1 / (1j * w / (w0 ** 2 * c)))
    assert model.peak(wide, tank) == pytest.approx(24.3e9, abs=0.05e9)


def test_peak_at_the_end_of_the_sweep_fails():
    with pytest.raises(model.ModelError):
        model.peak(F, F / F[0])
    with pytest.raises(model.ModelError):
        model.peak(F, F[::-1])


def test_flatness_over_the_band():
    assert model.flatness_db(F, np.full(F.shape, 0.8 + 0j), 22e9, 26e9) == pytest.approx(0, abs=1e-12)
    # a magnitude linear in f, read at the band's edges
    assert model.flatness_db(F, F / 24e9, 22e9, 26e9) == pytest.approx(20 * math.log10(26 / 22), abs=1e-9)


def test_sensitivity_of_a_gain_that_goes_with_the_cube_of_the_current():
    currents = (100e-6 / 1.05, 100e-6 * 1.05)
    gains = [20 * math.log10(current ** 3) for current in currents]
    assert model.sensitivity(gains, currents) == pytest.approx(3.0, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.sensitivity(gains, currents[::-1])


def test_stage_deck_reads_the_gain_codes_at_the_judged_current_alone():
    deck = blocks.stage_deck("", "cells.spice", "blocks.sp", 2, [1e-4, 1.05e-4, 1.1e-4], 1)
    assert all(f"short_i1_g{code}.dat" in deck and f"tank_i1_g{code}.dat" in deck for code in blocks.GAIN_CODES)
    assert "short_i0_g000.dat" in deck and "short_i2_g000.dat" in deck and "short_i0_g100.dat" not in deck
    # the gate injection of the wide run is off again before the tank and the noise
    assert deck.index("wide_gate.dat") < deck.index("alterparam gi = 0") < deck.index("wide_tank.dat")
    assert deck.index("wide_tank.dat") < deck.index("noise v(")
