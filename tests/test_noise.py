import math

import pytest

from vga24 import noise, spice

MACRO = """.subckt vga24 inp inn outp outn pd vdd vss
xcore in1p in1n out1p out1n cas1p cas1n in2p in2n outp outn cas2p cas2n
+ iref vcas1 vcas2 pd vdd vss vga_core
xbias iref vbp pd vdd vss vga_bias
xcinp inp in1p cap_cmim w=20u l=20u
xlin1p in1p vbias1 vss coil l=300p
xrfeed1 iref vbias1 vss rppd w=0.5u l=3.7u b=0
xlload1p vdd out1p vss coil l=222p
xlgate1p cas1p vcas1 vss coil l=150p
xrdamp1p cas1p damp1p vss rppd w=2u l=2u b=0
xcdamp1p damp1p vcas1 cap_cmim w=10u l=10u
xcdamp2p cas2p damp2p cap_cmim w=10u l=10u
xrdamp2p damp2p vcas2 vss rppd w=2u l=2u b=0
xc12p out1p in2p cap_cmim w=20u l=20u
xrload2p vdd outp vss rsil w=0.5u l=14u b=0
xcdvdd vdd vss cap_cmim w=115u l=115u
xodd stray vss rppd w=1u l=1u b=0
.ends vga24
"""

# an extracted core: numbered devices, channel ends either way round, Magic's names inside stage 2
CORE = """.subckt vga_core in1p in1n out1p out1n cas1p cas1n in2p in2n outp outn cas2p cas2n
+ iref vcas1 vcas2 pd vdd vss
X0 vss in1p drain1p vss sg13_lv_nmos w=2u l=0.13u
X1 drain1p in1p vss vss sg13_lv_nmos w=2u l=0.13u
X2 out1p cas1p drain1p vss sg13_lv_nmos w=2u l=0.13u
X3 drain1n in1p cap_cmim l=5.6u w=5.6u
X4 drain2p in2p vss vss sg13_lv_nmos w=2u l=0.13u
X5 vdd xstage2_dg3 drain2p vss sg13_lv_nmos w=5u l=0.13u
X6 vcas1 pd vdd vdd sg13_lv_pmos w=2u l=0.13u
X7 iref iref vss vss sg13_lv_nmos w=2u l=0.13u
X8 out1p drain1p vdd vss sg13_lv_nmos w=2u l=0.13u
Cw0 cas1n drain1n 3.9e-15
.ends vga_core
"""

SCHEMATIC = """.subckt vga_core in1p in1n out1p out1n cas1p cas1n in2p in2n outp outn cas2p cas2n
+ iref vcas1 vcas2 pd vdd vss
xstage1 in1p in1n out1p out1n cas1p cas1n drain1p drain1n vss vga_stage1
xstage2 in2p outp cas2p drain2p vcas2 pd vdd vss vga_stage2
xmirror iref vcas1 pd vdd vss vga_mirror
.ends vga_core
.subckt vga_stage1 inp inn outp outn casp casn dp dn vss
xcsp dp inp vss vss sg13_lv_nmos w=80u l=0.13u ng=40
xcasp outp casp dp vss sg13_lv_nmos w=80u l=0.13u ng=40
.ends vga_stage1
.subckt vga_stage2 inp outp casp dp vcas pd vdd vss
xcsp dp inp vss vss sg13_lv_nmos w=64u l=0.13u ng=32
xdump1p0 vdd dg1 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xpass1 dg1 pd vcas vdd sg13_lv_pmos w=12u l=0.13u ng=6
.ends vga_stage2
.subckt vga_mirror iref vcas1 pd vdd vss
xrep1 iref iref vss vss sg13_lv_nmos w=2u l=0.13u
xline1p vcas1 pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
.ends vga_mirror
"""

BIAS = """.subckt vga_bias iref vbp pd vdd vss
xp1 n1 vbp vdd vdd sg13_lv_pmos w=72u l=0.5u ng=36
xr nr vss vss rppd w=4u l=12.5u b=0
.ends vga_bias
.subckt coil p1 p2 sub l=300p
ls p1 mid {l}
rs mid p2 1
rsub p1 sub 1k
.ends coil
"""

GROUPS = {"xcore.x0": "stage1_cs", "xcore.x1": "stage1_cs", "xcore.x2": "stage1_cascode",
          "xcore.x3": "input", "xcore.x4": "stage2", "xcore.x5": "stage2", "xcore.x6": "rest",
          "xcore.x7": "rest", "xcore.x8": None, "xcinp": "input", "xlin1p": "input", "xrfeed1": "input",
          "xlload1p": "stage1_load", "xlgate1p": "stage1_gate", "xrdamp1p": "stage1_gate",
          "xcdamp1p": "stage1_gate", "xrdamp2p": "stage2", "xc12p": "stage2", "xrload2p": "stage2",
          "xcdvdd": "rest", "xbias.xp1": "rest", "xbias.xr": "rest", "xodd": None}

# V/rtHz at the output, by ngspice's name of each element's total
DENSITIES = {
    "rsrc": 4e-9,
    "n.xdut.xcore.x0.nsg13_lv_nmos": 3e-9,
    "n.xdut.xcore.x1.nsg13_lv_nmos": 3e-9,
    "n.xdut.xcore.x2.nsg13_lv_nmos": 2e-9,
    "r.xdut.xcore.x3.r1": 1e-10,
    "n.xdut.xcore.x4.nsg13_lv_nmos": 2e-9,
    "n.xdut.xcore.x8.nsg13_lv_nmos": 1e-9,
    "r.xdut.xlgate1p.rs": 1e-9,
    "r.xdut.xlgate1p.rsub": 1e-9,
    "n.xdut.xrdamp1p.nr1": 5e-10,
    "n.xdut.xrdamp2p.nr1": 5e-10,
    "r.xdut.xlload1p.rs": 2e-9,
    "n.xdut.xbias.xr.nr1": 1e-10,
    "n.xdut.xnew.nr1": 1e-10,
    "r.xsupply.rfeed": 1e-11,
}


def print_all(densities, total=None):
    """A 'print all' of noise1 as ngspice 45 writes it, parts after each total."""
    if total is None:
        total = math.sqrt(sum(value * value for value in densities.values()))
    lines = ["frequency = 2.4000000000e+10", "inoise_spectrum = 1.0e-09"]
    for name, value in densities.items():
        lines.append(f"onoise_{name} = {value:.10e}")
        if name.startswith("n.xdut.xcore"):
            lines += [f"onoise_{name}_idid = {value * 0.9:.10e}", f"onoise_{name}_flicker = 0.0e+00",
                      f"onoise_{name}_flicker = {value * 1e-3:.10e}"]
        elif name.startswith("n."):
            lines.append(f"onoise_{name}_body thermal noise = {value * 0.9:.10e}")
        else:
            lines.append(f"onoise_{name}_thermal = {value:.10e}")
    lines.append(f"onoise_spectrum = {total:.10e}")
    return "\n".join(lines) + "\n"


def split(text, temp=16.85):
    return noise.split(text, noise.leaves(MACRO, BIAS + CORE), temp)


# placing elements by their nets

def test_elements_land_in_the_group_of_the_nets_they_touch():
    groups = noise.classify(noise.leaves(MACRO, BIAS + CORE))
    assert {path: groups[path] for path in GROUPS} == GROUPS


def test_a_series_branch_is_placed_by_its_outer_nets():
    # the damping resistor touches only its middle node and vcas2, so the capacitor places it
    found = noise.leaves(MACRO, BIAS + CORE)
    assert found["xrdamp2p"].nets == ("damp2p", "vcas2", "vss")
    assert noise.classify(found)["xrdamp2p"] == "stage2"


def test_a_schematic_core_is_placed_through_its_hierarchy():
    found = noise.leaves(MACRO, BIAS + SCHEMATIC)
    assert found["xcore.xstage1.xcsp"].nets == ("xcore.drain1p", "in1p", "vss", "vss")
    groups = noise.classify(found)
    assert groups["xcore.xstage1.xcsp"] == "stage1_cs" and groups["xcore.xstage1.xcasp"] == "stage1_cascode"
    assert groups["xcore.xstage2.xdump1p0"] == "stage2" and groups["xcore.xstage2.xpass1"] == "stage2"
    assert groups["xcore.xmirror.xline1p"] == "rest" and groups["xcore.xmirror.xrep1"] == "rest"


def test_the_macro_and_its_cells_are_read():
    text = (spice.ROOT / "cells" / "vga24.sp").read_text()
    found = noise.leaves(text, spice.cells(extracted=False))
    groups = noise.classify(found)
    assert {"stage1_cs", "stage1_cascode", "stage1_gate", "stage1_load", "input", "stage2", "rest"} <= set(groups.values())


# the split

def test_the_split_adds_up_and_groups_the_contributions():
    result = split(print_all(DENSITIES))
    added = sum(value ** 2 for name, value in DENSITIES.items() if name != "rsrc")
    assert result.added == pytest.approx(added, rel=1e-9)
    assert result.source == pytest.approx(4e-9 ** 2, rel=1e-9)
    shares = result.shares()
    assert list(shares) == list(noise.GROUPS)
    assert sum(shares.values()) == pytest.approx(1.0, abs=1e-12)
    expected = {"stage1_cs": 2 * 9e-18, "stage1_cascode": 4e-18, "stage1_gate": 2e-18 + 0.25e-18,
                "stage1_load": 4e-18, "input": 1e-20, "stage2": 4e-18 + 0.25e-18,
                "rest": 1e-18 + 1e-20 + 1e-20 + 1e-22}
    assert shares == pytest.approx({group: value / added for group, value in expected.items()}, rel=1e-6)


def test_a_coil_is_one_element_of_all_its_resistors():
    elements = {element.name: element for element in split(print_all(DENSITIES)).elements}
    assert elements["xlgate1p"].density == pytest.approx(2e-18, rel=1e-6)
    assert elements["xlgate1p"].group == "stage1_gate"


def test_unknown_elements_land_in_rest_and_are_listed():
    result = split(print_all(DENSITIES))
    elements = {element.name: element for element in result.elements}
    # a stage-1 device that is neither CS nor cascode, one on a node no rule knows, one not in the netlist
    for name in ("xcore.x8", "xnew.nr1"):
        assert (elements[name].group, elements[name].basis) == ("rest", "unclassified")
    assert (elements["xsupply.rfeed"].group, elements["xsupply.rfeed"].basis) == ("rest", "testbench")
    assert result.unclassified() == pytest.approx((1e-18 + 1e-20) / result.added, rel=1e-6)
    assert result.elements[0].density >= result.elements[-1].density


def test_noise_figures_at_290_kelvin():
    result = split(print_all(DENSITIES), temp=290 - 273.15)
    source = 4e-9 ** 2
    assert result.nf_db() == pytest.approx(10 * math.log10(1 + result.added / source), abs=1e-9)
    assert result.input_pair_nf_db() == pytest.approx(10 * math.log10(1 + 2 * 9e-18 / source), abs=1e-9)
    # run hot, the source's own noise stands for more than 290 K of it
    hot = split(print_all(DENSITIES), temp=125)
    assert hot.nf_db() == pytest.approx(10 * math.log10(1 + result.added / (source * 290 / 398.15)), abs=1e-9)


# missing or garbled results

def test_a_missing_contribution_fails():
    total = math.sqrt(sum(value * value for value in DENSITIES.values()))
    short = {name: value for name, value in DENSITIES.items() if name != "n.xdut.xcore.x2.nsg13_lv_nmos"}
    with pytest.raises(noise.NoiseError):
        split(print_all(short, total))


def test_a_garbled_contribution_fails():
    text = print_all(DENSITIES)
    for garbled in ("= 2.0000000000e-O9", "= nan", "= -2.0000000000e-09", "="):
        bad = text.replace("onoise_n.xdut.xcore.x2.nsg13_lv_nmos = 2.0000000000e-09",
                           f"onoise_n.xdut.xcore.x2.nsg13_lv_nmos {garbled}")
        assert bad != text
        with pytest.raises(noise.NoiseError):
            split(bad)


def test_no_spectrum_or_no_source_fails():
    text = print_all(DENSITIES)
    with pytest.raises(noise.NoiseError):
        split("\n".join(line for line in text.splitlines() if not line.startswith("onoise_spectrum")))
    rest = {name: value for name, value in DENSITIES.items() if name != "rsrc"}
    with pytest.raises(noise.NoiseError):
        split(print_all(rest))
