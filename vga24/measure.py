"""Figures that the benches print, computed from ngspice wrdata files."""

import argparse
import glob
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.signal import savgol_filter

BOLTZMANN = 1.380649e-23
T0 = 290.0

NS = 1e-9
FINAL_WINDOW = 20 * NS
SETTLE_DB = 1.0
OFF_WINDOW = 1 * NS
OFF_FLOOR_DB = -200.0
POINTS_PER_PERIOD = 32
KICK_STEP = 1e-12
SMOOTHING = 0.7 * NS
KICK_FLOOR = 1e-6
DECAY_FLOOR = 1e-3

# single-ended ports (1, 2, 3, 4) to differential (1, 2) and common-mode (1, 2) ports
MIXED = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)


class MeasureError(ValueError):
    pass


class Record:
    """One wrdata file: the scale column and the vectors by lower-case name."""

    def __init__(self, path, scale_name, scale, vectors):
        self.path = Path(path)
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def _vector(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise MeasureError(f"{self.path}: no column {name} (has {', '.join(self.vectors)})")
        values = self.vectors[key]
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{self.path}: column {name} holds non-finite values")
        return values

    def real(self, name):
        values = self._vector(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column {name} is complex, a real vector was expected")
        return values

    def complex(self, name):
        return self._vector(name).astype(complex)


def read_wrdata(path):
    """Read a file written by wrdata with wr_vecnames and wr_singlescale set.

    ngspice 45 writes a complex vector as two columns, real then imaginary, both headed by the
    vector's name, so two equal adjacent names are read as one complex vector. Leading lines
    starting with '#' are skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip()]
    while lines and lines[0][1].lstrip().startswith("#"):
        lines.pop(0)
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    header = lines[0][1].split()
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")
    if len(header) < 2:
        raise MeasureError(f"{path}: header names no vector")

    # data
    rows = []
    for number, line in lines[1:]:
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} columns against {len(header)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line") from None
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows)

    # columns to vectors
    scale_name = header[0].lower()
    vectors = {}
    column = 1
    while column < len(header):
        name = header[column].lower()
        if name == scale_name:
            raise MeasureError(f"{path}: scale {name} repeated (set wr_singlescale)")
        if name in vectors:
            raise MeasureError(f"{path}: vector {name} written twice")
        if column + 1 < len(header) and header[column + 1].lower() == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1

    scale = data[:, 0]
    if not np.all(np.isfinite(scale)):
        raise MeasureError(f"{path}: scale holds non-finite values")
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: scale {scale_name} is not increasing")
    return Record(path, scale_name, scale, vectors)


def _strict(time, *signals):
    """Drop repeated time points (keeping the last) so that interpolation is defined."""
    keep = np.append(np.diff(time) > 0, True)
    return (time[keep],) + tuple(signal[keep] for signal in signals)


def envelope(time, signal, freq, points=POINTS_PER_PERIOD):
    """Amplitude of the tone at freq by I/Q demodulation with a one-period boxcar.

    The signal is first interpolated onto a uniform grid of points per period, because ngspice
    writes a variable time step. The interpolation is a cubic spline, since a linear one loses
    amplitude by the square of the local step and leaves a ripple of about 0.1% at 40 points per
    period. Returns the window centres and the amplitudes.
    """
    time, signal = _strict(np.asarray(time, float), np.asarray(signal, float))
    step = 1.0 / (freq * points)
    count = int(math.floor((time[-1] - time[0]) / step)) + 1
    if count < 2 * points:
        raise MeasureError("record shorter than two periods of the tone")
    grid = time[0] + step * np.arange(count)
    values = CubicSpline(time, signal)(grid)

    # demodulate
    phase = 2 * np.pi * freq * grid
    inphase = np.concatenate(([0.0], np.cumsum(values * np.cos(phase))))
    quadrature = np.concatenate(([0.0], np.cumsum(values * np.sin(phase))))
    mean_i = (inphase[points:] - inphase[:-points]) / points
    mean_q = (quadrature[points:] - quadrature[:-points]) / points
    centres = grid[:count - points + 1] + 0.5 * (points - 1) * step
    return centres, 2 * np.hypot(mean_i, mean_q)


def envelope_settling(time, output, inp, release, freq):
    """settle_ns and gain_db of the output envelope after release (time and release in seconds)."""
    time = np.asarray(time, float)
    period = 1.0 / freq

    # the tone must be resolved after release
    after = time[1:] > release
    if after.any() and np.max(np.diff(time)[after]) > period / 8:
        raise MeasureError(f"time step {np.max(np.diff(time)[after]) / 1e-12:.3g} ps after release "
                           f"exceeds an eighth of the tone period")

    centres, env_out = envelope(time, output, freq)
    _, env_in = envelope(time, inp, freq)
    end = centres[-1]
    if release < time[0] or release > end - FINAL_WINDOW:
        raise MeasureError(f"release at {release / NS:.4g} ns leaves no 20 ns final window "
                           f"in a record ending at {end / NS:.4g} ns")

    # final values
    last = centres >= end - FINAL_WINDOW
    final_out = float(np.mean(env_out[last]))
    final_in = float(np.mean(env_in[last]))
    if not final_out > 0 or not final_in > 0:
        raise MeasureError("final envelope is zero")

    # last excursion beyond 1 dB
    low = final_out * 10 ** (-SETTLE_DB / 20)
    high = final_out * 10 ** (SETTLE_DB / 20)
    outside = (centres >= release) & ((env_out < low) | (env_out > high))
    if outside.any():
        index = int(np.flatnonzero(outside)[-1])
        crossing = centres[index]
        if index + 1 < len(centres):
            bound = low if env_out[index] < low else high
            fraction = (env_out[index] - bound) / (env_out[index] - env_out[index + 1])
            crossing += fraction * (centres[index + 1] - centres[index])
        if end - crossing < FINAL_WINDOW:
            raise MeasureError(f"record ends {(end - crossing) / NS:.4g} ns after the last excursion, "
                               f"20 ns are needed")
        settle_time = crossing - release
    else:
        settle_time = 0.0

    return {"settle_ns": float(settle_time / NS), "gain_db": 20 * math.log10(final_out / final_in)}


def prewarped(freq, step):
    """The tone frequency that the trapezoidal rule at a fixed step maps onto freq (Hz, s).

    With a fixed step h the rule is the bilinear transform, so a linear circuit driven at f
    responds as it does in AC at tan(pi f h) / (pi h). A tone at the frequency returned here
    therefore sees the circuit's response at freq.
    """
    if not (math.isfinite(freq) and freq > 0 and math.isfinite(step) and step > 0):
        raise MeasureError(f"frequency {freq} Hz and step {step} s must be positive and finite")
    if freq * step >= 0.25:
        raise MeasureError(f"step {step / 1e-12:.3g} ps leaves fewer than four points a period at {freq:.4g} Hz")
    return math.atan(math.pi * freq * step) / (math.pi * step)


def fixed_step_share(time, after, step, tolerance=1e-3):
    """Share of the time steps that end after `after` and equal `step` within a relative tolerance."""
    time = np.asarray(time, float)
    steps = np.diff(time)[time[1:] > after]
    if not steps.size:
        raise MeasureError(f"the record holds no step after {after / NS:.4g} ns")
    return float(np.mean(np.abs(steps - step) <= tolerance * step))


def settle(path, output, inp, release_ns, freq):
    """(settle_ns, gain_db) from a wrdata transient file, the release time in ns."""
    record = read_wrdata(path)
    figures = envelope_settling(record.scale, record.real(output), record.real(inp), release_ns * NS, freq)
    return figures["settle_ns"], figures["gain_db"]


def envelope_off(time, output, release, freq, window=OFF_WINDOW):
    """off_db: the highest output envelope in the window that ends at release over the mean
    envelope of the record's last 20 ns, in dB (time, release and window in seconds)."""
    time = np.asarray(time, float)
    period = 1.0 / freq
    centres, amplitude = envelope(time, output, freq)

    # one-period boxcars that lie wholly inside the window before release
    inside = (centres >= release - window + period / 2) & (centres <= release - period / 2)
    if release - window < time[0] or not inside.any():
        raise MeasureError(f"the record from {time[0] / NS:.4g} ns holds no {window / NS:g} ns window "
                           f"before the release at {release / NS:.4g} ns")
    steps = np.diff(time)[(time[1:] > release - window) & (time[:-1] < release)]
    if np.max(steps) > period / 8:
        raise MeasureError(f"time step {np.max(steps) / 1e-12:.3g} ps before release "
                           f"exceeds an eighth of the tone period")
    end = centres[-1]
    if end - FINAL_WINDOW < release:
        raise MeasureError(f"record ends {(end - release) / NS:.4g} ns after release, "
                           f"the 20 ns final window must follow it")

    final = float(np.mean(amplitude[centres >= end - FINAL_WINDOW]))
    if not final > 0:
        raise MeasureError("final envelope is zero")
    asleep = float(np.max(amplitude[inside]))

    # an output that is exactly zero is held at the floor, so the figure stays a number
    if asleep <= final * 10 ** (OFF_FLOOR_DB / 20):
        return OFF_FLOOR_DB
    return 20 * math.log10(asleep / final)


def off(path, output, release_ns, freq):
    """off_db from a wrdata transient file, the release time in ns."""
    record = read_wrdata(path)
    return envelope_off(record.scale, record.real(output), release_ns * NS, freq)


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor of the output port."""
    s11, s12, s21, s22 = (np.asarray(value, complex) for value in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def least_mu(records, matrices, above=0.0):
    """Least mu over every frequency from `above` (Hz) up of every record, from 2x2 S-parameters
    of shape (n, 2, 2).

    Returns (mu_min, frequency in Hz, record index).
    """
    worst = None
    for index, (record, matrix) in enumerate(zip(records, matrices)):
        values = mu(matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1])
        if np.any(np.isnan(values)):
            raise MeasureError(f"{record.path}: mu is undefined at some frequency")
        values = np.where(record.scale >= above, values, np.inf)
        if not np.any(np.isfinite(values)):
            raise MeasureError(f"{record.path}: no frequency at or above {above / 1e9:g} GHz")
        point = int(np.argmin(values))
        if worst is None or values[point] < worst[0]:
            worst = (float(values[point]), float(record.scale[point]), index)
    if worst is None:
        raise MeasureError("no S-parameter file given")
    if not math.isfinite(worst[0]):
        raise MeasureError("mu is not finite at its minimum")
    return worst


def s_matrix(record, ports):
    """The record's S-parameters s_i_j as an array of shape (n, ports, ports)."""
    if record.scale_name != "frequency":
        raise MeasureError(f"{record.path}: scale is {record.scale_name}, not frequency")
    rows = [[record.complex(f"s_{row}_{column}") for column in range(1, ports + 1)]
            for row in range(1, ports + 1)]
    return np.moveaxis(np.array(rows), -1, 0)


def mixed_mode(single):
    """Differential and common-mode S-parameters (Sdd, Scc) of single-ended four-ports.

    Ports 1 and 2 form the first pair and 3 and 4 the second, the positive pin first. With 50 ohm
    single-ended ports Sdd is referred to 100 ohm and Scc to 25 ohm.
    """
    single = np.asarray(single, complex)
    if single.shape[-2:] != (4, 4):
        raise MeasureError(f"four-port S-parameters expected, got shape {single.shape}")
    mixed = MIXED @ single @ MIXED.T
    return mixed[..., :2, :2], mixed[..., 2:, 2:]


def mu_worst(records, above=0.0):
    """Least mu of two-port records: (mu_min, frequency in Hz, record index)."""
    return least_mu(records, [s_matrix(record, 2) for record in records], above)


def mixed_mu_worst(records, above=0.0):
    """Least differential and common-mode mu of four-port records, each as least_mu returns it."""
    modes = [mixed_mode(s_matrix(record, 4)) for record in records]
    return {"differential": least_mu(records, [sdd for sdd, _ in modes], above),
            "common": least_mu(records, [scc for _, scc in modes], above)}


def kick_ringing(time, signal, kick):
    """A(a, b) for the windows (0, 1), (1, 2) and (4, 5) ns after a kick at time kick (seconds).

    A is the peak of the ringing, the response less its slow part. The response from the kick on
    is put on a 1 ps grid, and its slow part is a cubic fitted over the 0.7 ns about each point,
    which passes ringing above about 2 GHz and removes bias settling and drift. The signal must be
    settled before the kick.
    """
    time, signal = _strict(np.asarray(time, float), np.asarray(signal, float))
    if kick < time[0] or kick + 5 * NS + SMOOTHING / 2 > time[-1]:
        raise MeasureError(f"kick at {kick / NS:.4g} ns: the record from {time[0] / NS:.4g} to "
                           f"{time[-1] / NS:.4g} ns must reach {5 + SMOOTHING / NS / 2:g} ns after it")

    # resample from the kick on
    # a spline drawn through the kick's corner would ring and add to the first response
    after = time >= kick
    if np.count_nonzero(after) < 4:
        raise MeasureError(f"kick at {kick / NS:.4g} ns: too few points after it")
    first = time[after][0]
    grid = first + KICK_STEP * np.arange(int(math.floor((time[-1] - first) / KICK_STEP)) + 1)
    values = CubicSpline(time[after], signal[after])(grid)

    # remove the slow part
    # the settled value is held for half a window before the kick, because a fit that ends at
    # the kick is poor there and would misread the first response
    width = int(round(SMOOTHING / KICK_STEP)) | 1
    padded = np.concatenate((np.full(width // 2, values[0]), values))
    fast = (padded - savgol_filter(padded, width, 3, mode="interp"))[width // 2:]

    ringing = {}
    for start, stop in ((0, 1), (1, 2), (4, 5)):
        inside = (grid >= kick + start * NS) & (grid <= kick + stop * NS)
        ringing[(start, stop)] = float(np.max(np.abs(fast[inside])))

    # settled state
    before = signal[time < kick]
    if len(before) > 1 and np.ptp(before) > DECAY_FLOOR * ringing[(0, 1)]:
        raise MeasureError(f"kick at {kick / NS:.4g} ns does not start from a settled state: the signal "
                           f"moves by {np.ptp(before):.3g} before it")
    return ringing


def growth(kicks):
    """growth and decay over kicks given as (time, signal, kick time in seconds)."""
    if not kicks:
        raise MeasureError("no kick given")
    growths, decays = [], []
    for index, (time, signal, kick) in enumerate(kicks):
        ringing = kick_ringing(time, signal, kick)
        if ringing[(0, 1)] < KICK_FLOOR:
            raise MeasureError(f"kick {index} at {kick / NS:.4g} ns shows no response")
        growths.append(ringing[(1, 2)] / ringing[(0, 1)])

        # ringing under 0.1% of the first response counts as settled, since a ratio of two
        # vanishing residues says nothing
        floor = DECAY_FLOOR * ringing[(0, 1)]
        decays.append(ringing[(4, 5)] / max(ringing[(1, 2)], floor))
    return {"growth": max(growths), "decay": max(decays),
            "worst_kick": int(np.argmax(growths)), "decay_kick": int(np.argmax(decays))}


def nf_db(onoise_v_per_rthz, gain_emf, rs_ohm, temp_c):
    """Noise figure against a 290 K source from .noise run at temp_c."""
    for name, value in (("output noise", onoise_v_per_rthz), ("gain", gain_emf),
                        ("source resistance", rs_ohm)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive and finite, got {value}")
    kelvin = temp_c + 273.15
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise MeasureError(f"temperature {temp_c} C is not physical")

    output = onoise_v_per_rthz ** 2
    source = gain_emf ** 2 * 4 * BOLTZMANN * kelvin * rs_ohm

    # allow for rounding in the last digits of the simulator's output
    if output < source * (1 - 1e-9):
        raise MeasureError(f"output noise {output:.4g} V^2/Hz is below the source's own {source:.4g}")
    added = max(output - source, 0.0)
    return 10 * math.log10(1 + added / (gain_emf ** 2 * 4 * BOLTZMANN * T0 * rs_ohm))


def at_frequency(record, values, freq):
    """Linear interpolation of values at freq on the record's frequency scale."""
    scale = record.scale
    if not scale[0] <= freq <= scale[-1]:
        raise MeasureError(f"{record.path}: {freq:.4g} Hz outside {scale[0]:.4g} to {scale[-1]:.4g} Hz")
    return float(np.interp(freq, scale, values))


def _paths(patterns, folder):
    """Resolve file arguments against folder, expanding wildcards, since a post script may get no shell."""
    paths = []
    for pattern in patterns:
        full = pattern if os.path.isabs(pattern) else os.path.join(folder, pattern)
        if any(mark in pattern for mark in "*?["):
            found = sorted(glob.glob(full))
            if not found:
                raise MeasureError(f"no file matches {full}")
            paths += found
        else:
            paths.append(full)
    return paths


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def _kick(text):
    name, _, value = text.rpartition(":")
    if not name:
        raise argparse.ArgumentTypeError(f"kick {text} is not NAME:T_NS")
    try:
        return name, float(value) * NS
    except ValueError:
        raise argparse.ArgumentTypeError(f"kick {text} is not NAME:T_NS") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vga24.measure",
                                     description="Bench figures from ngspice wrdata files.")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder of relative file names (default $SIGNOFF_DIR, else the current one)")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("settle", parents=[common], help="envelope settling after power-down release")
    command.add_argument("file")
    command.add_argument("--out", required=True, help="differential output vector")
    command.add_argument("--in", dest="inp", required=True, help="differential input vector")
    command.add_argument("--release", type=float, required=True, help="release time in ns")
    command.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")

    command = commands.add_parser("mu", parents=[common], help="least stability factor mu over S-parameter files")
    command.add_argument("files", nargs="+", help="files or wildcard patterns")
    command.add_argument("--mixed", action="store_true",
                         help="single-ended four-ports (inp, inn, outp, outn), judged in both modes")
    command.add_argument("--above", type=float, action="append", default=[],
                         help="also the least mu from this frequency in GHz up, as NAME_above_GHZ figures")

    command = commands.add_parser("growth", parents=[common], help="ringing growth and decay after current kicks")
    command.add_argument("files", nargs="+", help="files or wildcard patterns, each holding every kick")
    command.add_argument("--kick", type=_kick, action="append", required=True,
                         help="NAME:T_NS, the observed vector and the kick time; kicks and files count from 0")

    command = commands.add_parser("nf", parents=[common], help="noise figure from .noise and AC files")
    command.add_argument("noise_file")
    command.add_argument("ac_file")
    command.add_argument("--noise", default="onoise_spectrum", help="output noise density vector")
    command.add_argument("--out", required=True, help="AC output vector")
    command.add_argument("--freq", type=float, required=True, help="frequency in Hz")
    command.add_argument("--temp", type=float, required=True, help="simulation temperature in C")
    command.add_argument("--rs", type=float, default=100.0, help="source resistance in ohm")
    command.add_argument("--emf", type=float, default=1.0, help="AC magnitude of the source EMF")

    args = parser.parse_args(argv)
    notes = []
    try:
        if args.command == "settle":
            settle_ns, gain_db = settle(*_paths([args.file], args.folder), args.out, args.inp,
                                        args.release, args.freq)
            figures = {"settle_ns": settle_ns, "gain_db": gain_db}
        elif args.command == "mu":
            records = [read_wrdata(path) for path in _paths(args.files, args.folder)]
            worsts = {}
            for above in [0.0] + args.above:
                suffix = f"_above_{above:g}ghz" if above else ""
                if args.mixed:
                    found = mixed_mu_worst(records, above * 1e9)
                    worsts.update({f"mu{suffix}": found["differential"], f"mu_cm{suffix}": found["common"]})
                else:
                    worsts[f"mu{suffix}"] = mu_worst(records, above * 1e9)
            figures = {}
            for name, (worst, freq, index) in worsts.items():
                figures.update({f"{name}_min": worst, f"{name}_freq_ghz": freq / 1e9})
                notes.append(f"{name}_min at {freq / 1e9:.4g} GHz in {records[index].path.name}")
        elif args.command == "growth":
            records = [read_wrdata(path) for path in _paths(args.files, args.folder)]
            kicks = [(record.scale, record.real(name), kick) for record in records for name, kick in args.kick]
            found = growth(kicks)
            count = len(args.kick)
            figures = {"growth": found["growth"], "decay": found["decay"],
                       "worst_kick": found["worst_kick"] % count, "worst_file": found["worst_kick"] // count,
                       "decay_kick": found["decay_kick"] % count, "decay_file": found["decay_kick"] // count}
            for name, key in (("growth", "worst_kick"), ("decay", "decay_kick")):
                file, kick = divmod(found[key], count)
                notes.append(f"{name} worst at {args.kick[kick][0]} in {records[file].path.name}")
        else:
            noise_path, ac_path = _paths([args.noise_file, args.ac_file], args.folder)
            noise = read_wrdata(noise_path)
            ac = read_wrdata(ac_path)
            density = at_frequency(noise, noise.real(args.noise), args.freq)
            gain = at_frequency(ac, np.abs(ac.complex(args.out)), args.freq) / args.emf
            figures = {"nf_db": nf_db(density, gain, args.rs, args.temp)}
    except (ValueError, OSError) as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return 1
    _print(figures)
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
