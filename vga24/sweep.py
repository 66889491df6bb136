"""Small-signal sweeps of the whole macro over trim and gain codes, in one ngspice session.

The reference point (27 C, 1.2 V) and the judged point share one session, so that
both see the same die, mismatch draw included.
"""

import math
import re
from pathlib import Path

from vga24 import spice, trim

REFERENCE_CODE = 6
GAIN_CODES = ("000", "100", "110", "111")
FREQUENCY = 24e9
TABLE = Path(__file__).resolve().parent.parent / "data" / "trim_table.csv"
# values that show two runs simulate one die
DIE = ("s21_reference", "die_iref", "die_drain", "die_reference_ua")
# the reference's output units, whose summed drain current is its output
REFERENCE_UNITS = len(re.findall(r"(?m)^xpo_\d+ ", (Path(__file__).resolve().parent.parent / "cells" / "vga_bias.sp").read_text()))
BAND_EDGES = (22e9, 26e9)

SOURCE = "vsrc srcd 0 dc 0 ac {1-sp}"

FIXTURE = """
{include}
.include benches/harness.sp

.param sp=0 asleep=0 release=10n g1=0 g2=0 g3=0 t0=0 t1=0 t2=0 t3=0

xsupply vdd 0 supply
xdut inp inn outp outn gain1 gain2 gain3 trim0 trim1 trim2 trim3 pd vdd 0 {macro}
* pd is held low, or with asleep=1 released with a 100 ps edge
vpd pdd 0 pwl(0 {asleep*vdd} {release} {asleep*vdd} {release+100p} 0)
rpd pdd pd 1k
vg1 gain1d 0 {g1*vdd}
rg1 gain1d gain1 1k
vg2 gain2d 0 {g2*vdd}
rg2 gain2d gain2 1k
vg3 gain3d 0 {g3*vdd}
rg3 gain3d gain3 1k
vt0 trim0d 0 {t0*vdd}
rt0 trim0d trim0 1k
vt1 trim1d 0 {t1*vdd}
rt1 trim1d trim1 1k
vt2 trim2d 0 {t2*vdd}
rt2 trim2d trim2 1k
vt3 trim3d 0 {t3*vdd}
rt3 trim3d trim3 1k

* with sp=0 a 100 ohm differential source and the 50 fF mixer load, with sp=1
* the tester's 100 ohm differential ports and no mixer
{source}
rsrc srcd d1 {sp > 0.5 ? 1e12 : 100}
vport1 p1 0 dc 0 ac {sp} portnum 1 z0 100
rport1 p1 d1 {sp > 0.5 ? 1e-3 : 1e12}
xbalin d1 inp inn 0 balun
vport2 p2 0 dc 0 ac 0 portnum 2 z0 100
rport2 p2 d2 {sp > 0.5 ? 1e-3 : 1e12}
xbalout d2 outp outn cmout balun
clp outp 0 {sp > 0.5 ? 1e-18 : 50f}
cln outn 0 {sp > 0.5 ? 1e-18 : 50f}
"""


def fixture(source=SOURCE, include=".include cells/vga24.sp", macro="vga24"):
    """The pins' drivers, source and load around the macro (or around another subcircuit with
    the macro's pins, such as the model's block benches use)."""
    return FIXTURE.replace("{source}", source).replace("{include}", include).replace("{macro}", macro)


def bits(code):
    return [(code >> k) & 1 for k in range(4)]


def settings(trim, gain, sp, temp=None):
    lines = [f"alterparam t{k} = {bit}" for k, bit in enumerate(bits(trim))]
    lines += [f"alterparam g{k + 1} = {bit}" for k, bit in enumerate(gain)]
    lines += [f"alterparam sp = {sp}", "reset"]
    # reset reloads the deck's .temp, so the judged temperature is set again after it
    if temp is not None:
        lines.append(f"option temp = {temp}")
    return lines


def signature():
    """Operating point at the reference, printed so that two runs can show they hold one die."""
    return settings(REFERENCE_CODE, [0, 0, 0], 0) + [
        "op", "let die_iref = v(xdut.iref)", "let die_drain = v(xdut.xcore.drain1p) - v(xdut.xcore.drain1n)",
        'echo "die_iref = $&die_iref"', 'echo "die_drain = $&die_drain"',
        "let die_reference_ua = 1e6*abs(" + " + ".join(
            f"@n.xdut.xbias.xpo_{k}.nsg13_lv_pmos[ids]" for k in range(REFERENCE_UNITS)) + ")",
        'echo "die_reference_ua = $&die_reference_ua"']


def control(temp, vdd, trims=range(16), gains=GAIN_CODES, noise=True, tester=False, band=False):
    """Control lines: the tester's S21 and the pin gain at the reference code at 27 C and 1.2 V,
    then the pin gain of every trim and gain code (and noise at maximum gain) at temp and vdd,
    with tester the S21 of every trim code there too, and with band the pin gain at the band
    edges at maximum gain."""
    lines = [".control", "set noaskquit"]
    lines += settings(REFERENCE_CODE, "000", 1) + [f"sp lin 1 {FREQUENCY} {FREQUENCY}",
                                               "let s21 = db(s_2_1)", 'echo "s21_reference = $&s21"']
    lines += settings(REFERENCE_CODE, "000", 0) + [f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                                               "let g = db(v(outp) - v(outn)) - db(v(inp) - v(inn))",
                                               'echo "gain_reference = $&g"']
    lines += signature()
    lines.append(f"alterparam vdd = {vdd}")
    for trim in trims:
        for gain in gains:
            lines += settings(trim, [int(c) for c in gain], 0, temp)
            lines += [f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                      "let g = db(v(outp) - v(outn)) - db(v(inp) - v(inn))",
                      f'echo "gain_t{trim}_g{gain} = $&g"']
            if tester and gain == "000":
                lines += settings(trim, [0, 0, 0], 1, temp) + [
                    f"sp lin 1 {FREQUENCY} {FREQUENCY}", "let s21 = db(s_2_1)", f'echo "s21_t{trim} = $&s21"']
            if noise and gain == "000":
                lines += ["let e = mag(v(outp) - v(outn))", f'echo "emf_t{trim} = $&e"',
                          f"noise v(outp,outn) vsrc lin 1 {FREQUENCY} {FREQUENCY}",
                          "let n = onoise_spectrum", f'echo "onoise_t{trim} = $&n"']
            # ngspice 45 gives a single point for lin 2, so the edges are the ends of lin 3
            if band and gain == "000":
                lines += [f"ac lin 3 {BAND_EDGES[0]} {BAND_EDGES[1]}",
                          "let g = db(v(outp) - v(outn)) - db(v(inp) - v(inn))"]
                for index, edge in zip((0, 2), BAND_EDGES):
                    lines += [f"let edge = g[{index}]", f'echo "{edge_name(trim, edge)} = $&edge"']
    lines += ["quit", ".endc"]
    return "\n".join(lines) + "\n"


def reference_header(header):
    """The point's header moved to 27 C and 1.2 V, models and mismatch seed kept."""
    if not (re.search(r"(?m)^\.temp ", header) and re.search(r"(?m)^\.param vdd=", header)):
        raise ValueError("the header holds no .temp or .param vdd line to replace")
    reference = re.sub(r"(?m)^\.temp .*$", ".temp 27", header)
    return re.sub(r"(?m)^\.param vdd=.*$", ".param vdd=1.2", reference)


def deck(header, netlist, temp, vdd, **options):
    """A whole deck: header rewritten to 27 C and 1.2 V for the reference, then the sweep."""
    reference = reference_header(header)
    return f"* vga24 trim sweep\n{reference}.include {netlist}\n{fixture()}{control(temp, vdd, **options)}.end\n"


def values(text):
    """{name: value} of the lines that the control sections echo."""
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)\s*$", text)}


def parse(text):
    """The echoed values of a sweep; fails where the reference measurement or the die signature
    is missing, or the reference current is not a current."""
    found = values(text)
    missing = [name for name in ("s21_reference", "gain_reference", *DIE[1:]) if name not in found]
    if missing:
        raise RuntimeError(f"the sweep printed no {', '.join(missing)}")
    if not found["die_reference_ua"] > 1:
        raise RuntimeError(f"the reference current read {found['die_reference_ua']} uA")
    return found


def nominal_header(header):
    """The point's header with the kit's mismatch sections swapped for their nominal ones."""
    return re.sub(r"(?m)^(\.lib \S+ \w+?)_mismatch\s*$", r"\1", header)


def reference_ratio(folder, header, netlist, found):
    """The die's reference current over the nominal die's, both at 27 C, 1.2 V and code 6."""
    if nominal_header(header) == header:
        return 1.0
    nominal = parse(spice.run(deck(nominal_header(header), netlist, 27, 1.2, trims=[]), folder, name="nominal"))
    return found["die_reference_ua"] / nominal["die_reference_ua"]


def gains(found, trim):
    return [found[f"gain_t{trim}_g{code}"] for code in GAIN_CODES]


def edge_name(trim, freq):
    return f"gain_t{trim}_g000_{freq / 1e9:g}ghz"


def band(found, trim):
    """The lower of the band-edge gains minus the 24 GHz gain, code 000, in dB."""
    names = [f"gain_t{trim}_g000"] + [edge_name(trim, edge) for edge in BAND_EDGES]
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"the sweep printed no {', '.join(missing)}")
    centre, *edges = (found[name] for name in names)
    if not all(math.isfinite(value) for value in (centre, *edges)):
        raise RuntimeError(f"trim code {trim}: gains {centre} and {edges} dB are not all finite")
    return min(edges) - centre


def trim_code(folder, header, netlist, temp, vdd):
    """The tester's measurement at 27 C and 1.2 V and the code that the procedure returns for it."""
    reference = parse(spice.run(deck(header, netlist, temp, vdd, trims=[]), folder, name="reference"))
    return trim.choose(reference["s21_reference"], trim.load_table(TABLE)), reference


def same_die(found, reference, names=DIE):
    """Fails unless a later run printed the reference's die signature exactly."""
    for name in names:
        if found.get(name) != reference[name]:
            raise RuntimeError(f"the judged run is not the measured die: {name} {found.get(name)} "
                               f"against {reference[name]}")


def trimmed(folder, header, netlist, temp, vdd, trims=(), **options):
    """The procedure's code for this die, then a second run of the sweep at that code (and at
    trims) at temp and vdd. The second run simulates only the codes it needs, which is far
    shorter than one session over every code, and it must print the same die signature."""
    code, reference = trim_code(folder, header, netlist, temp, vdd)
    judged = sorted({code, *trims})
    found = parse(spice.run(deck(header, netlist, temp, vdd, trims=judged, **options), folder, name="judged"))
    same_die(found, reference)
    return code, found
