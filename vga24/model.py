"""Behavioural model of vga24: gain, gain steps, noise figure and input 1 dB compression,
from the block benches' results (vga24.blocks) at one point, never from the whole circuit.

Per side of the differential pair, stage k delivers a current into its tank:

    i_k = gm_k * B_k * s_k(code) * v_gate,k          (short-circuit current, Norton)
    v_next,k = z_k(code) * i_k                        (transfer impedance of the tank)

gm_k is the transconductance under an unboosted cascode (cascode gates tied to their line),
B_k = Gm_k / gm_k the boost of the gate coils, s_k(code) = Gm_k(code) / Gm_k(000) the share
of the CS current that the signal cascode keeps against the dumps (stage 2 only; 1 for
stage 1), and z_k the transfer impedance from the stage's outputs to the next node (stage
2's gates, or the pins), which holds the load coil, its shunt, the stage's own output
admittance and its load. z_2 follows the code too: the boosted cascode's output
conductance is negative and scales with its current, which the dumps take. Every term
is read at the bias current that the bias bench gives for the trim code. Then

    gain(f, code, trim) = h_in * [gm_1 B_1 z_1] * [gm_2 B_2 s_2(code) z_2(code)]

with h_in the gate over pin voltage at the input. Because each Gm is read with the gates
forced and each z with the gates at AC ground, the product is the exact cascade of the two
stages as two-ports; what the model does not hold is taken from the benches, not assumed.

Noise (Friis), each stage's own noise referred to the source EMF of a 100 ohm source at
290 K:

    F = 1 + [N_1 / |h_src h_in G_1|^2 + N_2 / |h_src h_in G_1 G_2|^2] / (4 k T0 Rs)

with N_k the noise density of stage k's own devices and passives at its next node, and
G_k = gm_k B_k s_k z_k.

Compression: stage k compresses by 1 dB at the gate amplitude where its large-signal
transfer (short-circuit current against DC differential gate voltage, taken as a quasi-
static describing function) has lost 1 dB, or where its output swing reaches the margin
that keeps its cascodes in saturation, whichever first, combined as 1/A_k^2 = 1/A_gate^2
+ 1/A_swing^2 (a transfer that has not lost 1 dB with the gates swung over the supply does
not limit). The two stages cascade as 1/A^2 = 1/A_1^2 + |G_1|^2 / A_2^2 at stage 1's
gates, and the input 1 dB point is the power available from the 100 ohm source whose EMF
puts A at the gates.
"""

import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 100.0
ONE_DB = 10 ** (-1 / 20)


class ModelError(ValueError):
    pass


def at(f, values, freq):
    """A complex term at one frequency, linear between the benches' points."""
    if not f[0] <= freq <= f[-1]:
        raise ModelError(f"{freq:.4g} Hz is outside the benches' {f[0]:.4g} to {f[-1]:.4g} Hz")
    values = np.asarray(values)
    return complex(np.interp(freq, f, values.real) + 1j * np.interp(freq, f, values.imag))


@dataclass
class Stage:
    """One stage at one bias current, per side, complex values over frequency f."""

    f: np.ndarray
    gm: np.ndarray
    gm_code: dict
    z_code: dict
    z_port_code: dict
    h_in: np.ndarray = None
    h_src: np.ndarray = None

    def __post_init__(self):
        self.f = np.asarray(self.f, dtype=float)
        if self.f.ndim != 1 or len(self.f) < 1 or not np.all(np.isfinite(self.f)):
            raise ModelError("a stage needs a finite frequency list")
        if "000" not in self.gm_code or set(self.z_code) != set(self.gm_code) \
                or set(self.z_port_code) != set(self.gm_code):
            raise ModelError("a stage needs its transconductance and tank at gain code 000 and at the same codes")
        values = [self.gm, *self.gm_code.values(), *self.z_code.values(), *self.z_port_code.values()]
        if self.h_in is not None:
            values += [self.h_in, self.h_src]
        for value in values:
            value = np.asarray(value)
            if value.shape != self.f.shape or not np.all(np.isfinite(value)):
                raise ModelError("a stage term is missing, not finite or not one value per frequency")
        if np.any(np.abs(self.gm) == 0) or np.any(np.abs(self.gm_code["000"]) == 0):
            raise ModelError("a stage has no transconductance")

    def at(self, values, freq):
        return at(self.f, values, freq)

    def boost(self):
        return self.gm_code["000"] / self.gm

    def share(self, code):
        if code not in self.gm_code:
            raise ModelError(f"the stage has no result at gain code {code}")
        return self.gm_code[code] / self.gm_code["000"]

    def z(self, code="000"):
        return self.z_code[code]

    def gain(self, code="000"):
        """Voltage gain from the stage's gates to its next node, per frequency."""
        return self.gm * self.boost() * self.share(code) * self.z(code)

    def port_gain(self, code="000"):
        """Voltage gain from the stage's gates to its own outputs."""
        return self.gm * self.boost() * self.share(code) * self.z_port_code[code]


def _check_pair(first, second):
    if first.h_in is None or first.h_src is None:
        raise ModelError("stage 1 needs its input terms h_in and h_src")
    if first.f.shape != second.f.shape or not np.allclose(first.f, second.f):
        raise ModelError("the two stages were read at different frequencies")


def gain(first, second, code="000"):
    """Pin-to-pin voltage gain, complex, per frequency."""
    _check_pair(first, second)
    return first.h_in * first.gain() * second.gain(code)


def gain_db(first, second, freq, code="000"):
    return 20 * math.log10(abs(first.at(gain(first, second, code), freq)))


def steps(second, freq, codes):
    """Gain steps (dB) and their phase (degrees) between successive codes: the dump shares,
    and the tank, whose impedance falls with the signal cascode's current, since the boosted
    cascode's output conductance is negative and scales with its gm."""
    shares = [second.at(second.share(code) * second.z(code), freq) for code in codes]
    return ([20 * math.log10(abs(high / low)) for high, low in zip(shares, shares[1:])],
            [math.degrees(np.angle(low / high)) for high, low in zip(shares, shares[1:])])


def noise_terms(first, second, noise_first, noise_second, freq, code="000"):
    """The two Friis terms, F1 - 1 and (F2 - 1) / G1, of the stages' own noise densities
    (V^2/Hz at each stage's next node), referred to the source EMF."""
    _check_pair(first, second)
    for value in (noise_first, noise_second):
        if not (np.isfinite(value) and value >= 0):
            raise ModelError(f"a stage noise density is not a finite, non-negative number: {value}")
    g1 = first.at(first.h_src * first.h_in * first.gain(), freq)
    g2 = second.at(second.gain(code), freq)
    source = 4 * BOLTZMANN * T0 * SOURCE_OHM
    return noise_first / abs(g1) ** 2 / source, noise_second / abs(g1 * g2) ** 2 / source


def noise_factor(*args, **options):
    return 1 + sum(noise_terms(*args, **options))


def nf_db(*args, **options):
    return 10 * math.log10(noise_factor(*args, **options))


def peak(f, values):
    """Frequency where abs(values) peaks, refined by a parabola through the highest sample and
    its neighbours. A peak at either end of the sweep raises."""
    f, magnitude = np.asarray(f, dtype=float), np.abs(np.asarray(values))
    if f.shape != magnitude.shape or len(f) < 3 or not np.all(np.isfinite(magnitude)):
        raise ModelError("a peak needs one finite value per frequency")
    k = int(np.argmax(magnitude))
    if k in (0, len(f) - 1):
        raise ModelError(f"the peak lies at the end of the sweep ({f[k] / 1e9:.4g} GHz)")
    low, middle, high = magnitude[k - 1:k + 2]
    offset = 0.5 * (low - high) / (low - 2 * middle + high)
    return float(f[k] + offset * (f[k + 1] - f[k - 1]) / 2)


def flatness_db(f, values, low, high):
    """Spread in dB of abs(values) from low to high, the ends included."""
    f = np.asarray(f, dtype=float)
    inside = [freq for freq in f if low < freq < high]
    levels = [20 * math.log10(abs(at(f, values, freq))) for freq in [low, *inside, high]]
    return max(levels) - min(levels)


def sensitivity(gains_db, currents):
    """Gain change in dB per dB of stage current between two currents."""
    (low, high), (below, above) = gains_db, currents
    if not (below > 0 and above > below):
        raise ModelError(f"the currents must rise and be positive: {below}, {above}")
    return (high - low) / (20 * math.log10(above / below))


def describing_gain(vd, current, amplitude, points=720):
    """Fundamental of current(amplitude cos theta) over amplitude, the quasi-static
    describing function of a DC transfer curve (about its value at zero)."""
    theta = np.linspace(0, 2 * np.pi, points, endpoint=False)
    wave = np.interp(amplitude * np.cos(theta), vd, current) - np.interp(0.0, vd, current)
    return 2 * np.mean(wave * np.cos(theta)) / amplitude


def gate_compression(vd, current):
    """Differential gate amplitude at which the transfer's fundamental has fallen 1 dB, or
    None where it has not within the sweep (the bench sweeps the gates from about vss to
    beyond vdd, so a transfer that holds there does not limit the stage)."""
    vd, current = np.asarray(vd, dtype=float), np.asarray(current, dtype=float)
    if vd.ndim != 1 or vd.shape != current.shape or len(vd) < 5 or not np.all(np.isfinite(current)):
        raise ModelError("a large-signal transfer needs matching, finite sweep columns")
    if not np.all(np.diff(vd) > 0) or vd[0] >= 0 or vd[-1] <= 0:
        raise ModelError("a large-signal sweep must rise through zero")
    reach = min(-vd[0], vd[-1])
    small = describing_gain(vd, current, reach * 1e-3)
    if small == 0:
        raise ModelError("the large-signal transfer has no slope at its bias")
    amplitudes = np.linspace(reach * 1e-3, reach, 2000)
    ratio = np.array([describing_gain(vd, current, a) / small for a in amplitudes])
    below = np.nonzero(ratio <= ONE_DB)[0]
    if not len(below):
        return None
    k = below[0]
    if k == 0:
        return amplitudes[0]
    return float(np.interp(ONE_DB, [ratio[k], ratio[k - 1]], [amplitudes[k], amplitudes[k - 1]]))


@dataclass
class LargeSignal:
    """One stage's large-signal results at the judged current: the DC transfer (differential
    gate volts, per-side short-circuit amps) and the per-side output swing margin (V)."""

    vd: np.ndarray
    current: np.ndarray
    swing: float
    gate: float = field(init=False)

    def __post_init__(self):
        if not (np.isfinite(self.swing) and self.swing > 0):
            raise ModelError(f"the output swing margin is not positive: {self.swing}")
        self.gate = gate_compression(self.vd, self.current)

    def amplitude(self, stage, freq, code="000"):
        """Stage input amplitude (differential peak) of 1 dB compression: gate or swing."""
        port = abs(stage.at(stage.port_gain(code), freq))
        swing = 2 * self.swing / port
        gate = 0.0 if self.gate is None else 1 / self.gate ** 2
        return 1 / math.sqrt(gate + 1 / swing ** 2)


def p1db_dbm(first, second, large_first, large_second, freq, code="000"):
    """Input 1 dB compression point, dBm available from the 100 ohm differential source."""
    _check_pair(first, second)
    g1 = abs(first.at(first.gain(), freq))
    a1 = large_first.amplitude(first, freq)
    a2 = large_second.amplitude(second, freq, code)
    gates = 1 / math.sqrt(1 / a1 ** 2 + g1 ** 2 / a2 ** 2)
    emf = gates / abs(first.at(first.h_in * first.h_src, freq))
    return 10 * math.log10(emf ** 2 / (8 * SOURCE_OHM) / 1e-3)
