import math
import re
from pathlib import Path

import pytest

from vga24 import spice

COIL = spice.ROOT / "cells" / "coil.sp"
MACRO = spice.ROOT / "cells" / "vga24.sp"
FIXED = ("0.1n", "0.15n", "0.3n", "0.45n", "0.6n")
RANGE = (100e-12, 600e-12)
# self-resonance, one port: above twice the band's top, and the 0.3 nH coil's own value
RESONANCE = (52e9, 130e9)
RESONANCE_300P = (73e9, 3e9)
FREQUENCY = 24e9
TC1 = 3.8e-3

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?h?", re.IGNORECASE)


def spice_number(text):
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(found.group(1))
    if found.group(2):
        value *= SUFFIXES[found.group(2).lower()]
    return value


def logical_lines(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        text = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation without a line: {raw!r}")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


def coil_instances(path):
    """(name, l in henry) of every coil instance in a netlist."""
    found = []
    for line in logical_lines(path):
        if not line[0].lower() == "x":
            continue
        words = re.sub(r"\s*=\s*", "=", line).split()
        positional = [word for word in words if "=" not in word]
        if positional[-1].lower() != "coil":
            continue
        if len(positional) != 5:
            raise ValueError(f"{path}: coil instance needs p1 p2 sub: {line!r}")
        settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if set(settings) != {"l"}:
            raise ValueError(f"{path}: coil instance must set l and nothing else: {line!r}")
        try:
            found.append((words[0], spice_number(settings["l"])))
        except ValueError as error:
            raise ValueError(f"{path}: {error} in {line!r}") from None
    return found


def macro_values():
    if not MACRO.is_file():
        raise FileNotFoundError(f"{MACRO} is missing, so the coil values of the macro are unknown")
    instances = coil_instances(MACRO)
    if not instances:
        raise ValueError(f"{MACRO} holds no coil instance")
    return sorted({value for _, value in instances})


def include(coil):
    coil = Path(coil)
    if not coil.is_file():
        raise FileNotFoundError(f"{coil} is missing")
    return f".include {coil}\n"


def one_port(values, folder, coil=COIL):
    """Q and inductance at 24 GHz and the self-resonance, one port driven, p2 and sub grounded."""
    lines = ["* coil one-port", include(coil)]
    for index, value in enumerate(values):
        lines += [f"i{index} 0 p{index} dc 0 ac 1", f"x{index} p{index} 0 0 coil l={value!r}"]
    lines += [".control", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    for index in range(len(values)):
        lines += [f"let q{index} = imag(v(p{index}))/real(v(p{index}))",
                  f"let l{index} = imag(v(p{index}))/(2*pi*{FREQUENCY})", f"print q{index} l{index}"]
    lines += ["ac lin 1781 22e9 200e9"]
    lines += [f"let z{index} = imag(v(p{index}))\nmeas ac x{index} when z{index}=0 fall=1"
              for index in range(len(values))]
    lines += [".endc", ".end"]
    found = spice.values(spice.run("\n".join(lines), folder, "coil_one_port"))
    result = []
    for index, value in enumerate(values):
        names = [f"q{index}", f"l{index}", f"x{index}"]
        missing = [name for name in names if name not in found]
        if missing:
            raise RuntimeError(f"ngspice printed no {missing} for l = {value}")
        result.append(tuple(found[name] for name in names))
    return result


def dc_resistance(folder, value=0.3e-9, coil=COIL):
    lines = ["* coil dc resistance", include(coil), "i1 0 p dc 1", f"x1 p 0 0 coil l={value!r}",
             ".control"]
    for name, temperature in (("cold", -40), ("room", 27), ("hot", 125)):
        lines += [f"option temp={temperature}", "op", f"let r{name} = v(p)", f"print r{name}"]
    lines += [".endc", ".end"]
    found = spice.values(spice.run("\n".join(lines), folder, "coil_dc"))
    return {name: found[f"r{name}"] for name in ("cold", "room", "hot")}


def check_one_port(values, folder):
    failures = []
    for value, (quality, inductance, reactance) in zip(values, one_port(values, folder)):
        if value == pytest.approx(300e-12):
            if not abs(reactance - RESONANCE_300P[0]) <= RESONANCE_300P[1]:
                failures.append(f"0.3 nH: self-resonance {reactance / 1e9:.1f} GHz")
        if not RANGE[0] <= value <= RANGE[1]:
            failures.append(f"l = {value:.4g} H lies outside the model's range")
        if not abs(quality - 10) <= 0.3:
            failures.append(f"l = {value:.4g} H: Q = {quality:.3f}")
        if not abs(inductance / value - 1) <= 0.05:
            failures.append(f"l = {value:.4g} H: L at 24 GHz = {inductance:.4g} H")
        if not RESONANCE[0] <= reactance <= RESONANCE[1]:
            failures.append(f"l = {value:.4g} H: self-resonance {reactance / 1e9:.1f} GHz")
    assert not failures, "; ".join(failures)


def test_fixed_values(tmp_path):
    check_one_port([spice_number(text) for text in FIXED], tmp_path)


def test_macro_values(tmp_path):
    check_one_port(macro_values(), tmp_path)


def test_metal_temperature_coefficient(tmp_path):
    resistance = dc_resistance(tmp_path)
    below = (resistance["room"] - resistance["cold"]) / (resistance["room"] * 67)
    above = (resistance["hot"] - resistance["room"]) / (resistance["room"] * 98)
    for slope in (below, above):
        assert slope == pytest.approx(TC1, rel=0.05), resistance


def test_q_test_sees_a_lossy_coil(tmp_path):
    # a coil with twice the series resistance must fail the Q check
    text = COIL.read_text()
    for name in ("rs mid p2 {rseries}", "rsk skin p2 {rskin}"):
        assert name in text
        text = text.replace(name, name.replace("}", "*2}"))
    lossy = tmp_path / "lossy.sp"
    lossy.write_text(text)
    (quality, _, _), = one_port([0.3e-9], tmp_path, coil=lossy)
    assert 4 < quality < 8


def test_resonance_test_sees_a_coil_without_its_capacitance(tmp_path):
    text = COIL.read_text()
    assert ".param cport = 17.9e-15" in text
    light = tmp_path / "light.sp"
    light.write_text(text.replace(".param cport = 17.9e-15", ".param cport = 1.5e-15"))
    # without it the coil does not resonate below 200 GHz, so the measurement itself fails
    with pytest.raises(RuntimeError, match="out of interval"):
        one_port([0.3e-9], tmp_path, coil=light)


@pytest.mark.parametrize("text, value", [("320p", 320e-12), ("1.0n", 1e-9), ("0.15N", 0.15e-9),
                                         ("1.5nH", 1.5e-9), ("2e-10", 2e-10), ("1u", 1e-6),
                                         ("3meg", 3e6), ("4m", 4e-3), (".5n", 0.5e-9)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "", "n1", "1..2n", "{lg}", "1nx", "1 n", "1e"])
def test_spice_number_garbled(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_coil_instances(tmp_path):
    netlist = tmp_path / "macro.sp"
    netlist.write_text("* macro\n.subckt top a b c d vss\n"
                       "xlload1 a b vss coil l=320p\n"
                       "* xold a b vss coil l=9n\n"
                       "xgate1 c d vss coil\n+ l = 1.2n $ gate coil\n"
                       "rdamp a b rppd w=1u l=4u\n"
                       "xcore a b c d vss core l=5n\n"
                       ".ends top\n")
    assert coil_instances(netlist) == [("xlload1", 320e-12), ("xgate1", pytest.approx(1.2e-9))]


@pytest.mark.parametrize("line", ["xl1 a b vss coil l=abc", "xl1 a b vss coil",
                                  "xl1 a b coil l=1n", "xl1 a b vss coil l=1n m=2"])
def test_coil_instances_garbled(tmp_path, line):
    netlist = tmp_path / "macro.sp"
    netlist.write_text(f"* macro\n{line}\n")
    with pytest.raises(ValueError):
        coil_instances(netlist)


def test_missing_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        coil_instances(tmp_path / "vga24.sp")
    with pytest.raises(FileNotFoundError):
        one_port([0.3e-9], tmp_path, coil=tmp_path / "coil.sp")
    with pytest.raises(FileNotFoundError):
        dc_resistance(tmp_path, coil=tmp_path / "coil.sp")
