"""Block testbenches of the model: the reference with its DAC, stage 1 and stage 2, each
with the macro's own passives around it, at the point that the header sets.

The stage benches run the macro with its reference removed, a current into the core's
iref node standing in for it, and read each stage as a two-port: its short-circuit
current with the gates forced, its tank with the gates at AC ground. Nodes inside the
macro are reached by their flattened names (xdut.in1p, xdut.xcore.drain1p).
"""

import re
from pathlib import Path

import numpy as np

from vga24 import measure, noise, spice, sweep

FREQUENCIES = (18e9, 30e9, 25)  # ac lin points, start, stop: 0.5 GHz apart
# the gate loops and the tanks at the judged current, wide enough for either to peak inside
WIDE = (10e9, 70e9, 121)
GAIN_CODES = sweep.GAIN_CODES
CODES = tuple(range(16))
GATE_SWEEP = (-1.4, 1.4, 0.01)  # differential DC gate voltage, V: each gate from about vss upwards

STAGE_NETS = {
    1: {"in1p", "in1n", "out1p", "out1n", "cas1p", "cas1n", "drain1p", "drain1n", "vcas1", "vbias1"},
    2: {"in2p", "in2n", "outp", "outn", "cas2p", "cas2n", "drain2p", "drain2n", "vcas2", "vbias2"},
}


class BlockError(RuntimeError):
    pass


def macro_without_bias(text):
    """cells/vga24.sp with its reference and DAC removed, as subcircuit vga24_blocks."""
    text, removed = re.subn(r"(?m)^x(bias|trim) .*\n", "", text)
    if removed != 2:
        raise BlockError(f"cells/vga24.sp: expected the xbias and xtrim lines, found {removed}")
    text, named = re.subn(r"(?m)^(\.subckt|\.ends) vga24\b", r"\1 vga24_blocks", text)
    if named != 2:
        raise BlockError("cells/vga24.sp: no .subckt vga24 ... .ends vga24 pair")
    return text


def write_macro(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "blocks.sp"
    path.write_text(macro_without_bias((spice.ROOT / "cells" / "vga24.sp").read_text()))
    return path


def _top(header, netlist, macro, source, extra):
    fixture = sweep.fixture(source, include=f".include {macro}", macro="vga24_blocks")
    return f"* vga24 block bench\n{header}.include {netlist}\n{fixture}{extra}"


def _ac(name, vectors, span=FREQUENCIES):
    lines = [f"ac lin {span[2]} {span[0]} {span[1]}"]
    lines += [f"let {key} = {expression}" for key, expression in vectors.items()]
    lines.append(f"wrdata {name}.dat " + " ".join(vectors))
    return lines


def _set(values):
    return [f"alterparam {key} = {value}" for key, value in values.items()] + ["reset"]


def bias_deck(header, netlist, macro):
    """The reference and the DAC, loaded by the core's replicas through the macro's feeds;
    the current into the core at every trim code."""
    extra = """
* the reference and its DAC, sensed where they feed the core
xbias irefb vbp pd vdd 0 vga_bias
xtrim irefb vbp trim0 trim1 trim2 trim3 pd vdd 0 vga_trim
vsense irefb xdut.iref 0
"""
    lines = [".control", "set noaskquit"]
    for code in CODES:
        lines += _set({f"t{k}": bit for k, bit in enumerate(sweep.bits(code))})
        lines += ["op", "let i = i(vsense)", f'echo "iref_c{code} = $&i"']
    lines += ["quit", ".endc"]
    return _top(header, netlist, macro, sweep.SOURCE, extra) + "\n".join(lines) + "\n.end\n"


def parse_bias(text):
    found = sweep.values(text)
    try:
        iref = [found[f"iref_c{code}"] for code in CODES]
    except KeyError as missing:
        raise BlockError(f"the bias bench printed no {missing}") from None
    if not all(np.isfinite(iref)) or min(iref) <= 0:
        raise BlockError(f"the bias bench gave a current that is not positive: {iref}")
    return iref


# per stage: its gates, its outputs, the node its transfer is read at, and its cascode pins
PORTS = {
    1: {"gates": ("xdut.in1p", "xdut.in1n"), "outs": ("xdut.out1p", "xdut.out1n"),
        "next": ("xdut.in2p", "xdut.in2n"), "cas": ("xdut.cas1p", "xdut.cas1n"), "line": "xdut.vcas1",
        "bias": "xdut.vbias1"},
    2: {"gates": ("xdut.in2p", "xdut.in2n"), "outs": ("outp", "outn"),
        "next": ("outp", "outn"), "cas": ("xdut.cas2p", "xdut.cas2n"), "line": "xdut.vcas2",
        "bias": "xdut.vbias2"},
}


def _diff(pair):
    return f"v({pair[0]}) - v({pair[1]})"


def stage_codes(stage, index, judged):
    """Gain codes read at the index-th current: every code of stage 2 at the judged one."""
    return GAIN_CODES if stage == 2 and index == judged else ("000",)


def stage_deck(header, netlist, macro, stage, irefs, judged):
    """Small-signal terms of one stage at every current of irefs (stage 2's gain codes at
    irefs[judged] alone), then at irefs[judged] the impedance at its cascode gates and its
    tank over a wide span, and its noise."""
    ports = PORTS[stage]
    (gp, gn), (op, on), (cp, cn) = ports["gates"], ports["outs"], ports["cas"]
    extra = f"""
.param ib=100u sc=0 plain=0 inj=0 src=1 force=0 fg=0 gi=0
ibias 0 xdut.iref dc {{ib}}
* the stage's gates forced, differentially, through capacitors that leave the operating
* point alone: fg=1 drives them with 1 V, fg=0 holds them at AC ground
vfp fp 0 dc 0 ac {{fg/2}}
rfp fp fpc {{force > 0.5 ? 1m : 1T}}
cfp fpc {gp} 10
vfn fn 0 dc 0 ac {{fg/2}} 180
rfn fn fnc {{force > 0.5 ? 1m : 1T}}
cfn fnc {gn} 10
* AC short of the stage's outputs
vscp {op} scp 0
rscp scp scpc {{sc > 0.5 ? 1m : 1T}}
cscp scpc 0 10
vscn {on} scn 0
rscn scn scnc {{sc > 0.5 ? 1m : 1T}}
cscn scnc 0 10
* cascode gates tied to their line: no boost
rplp {cp} {ports['line']} {{plain > 0.5 ? 1m : 1T}}
rpln {cn} {ports['line']} {{plain > 0.5 ? 1m : 1T}}
* differential injection at the outputs, +1 into p and -1 into n
iinjp 0 {op} dc 0 ac {{inj}}
iinjn {on} 0 dc 0 ac {{inj}}
* differential injection at the cascode gates
igatep 0 {cp} dc 0 ac {{gi}}
igaten {cn} 0 dc 0 ac {{gi}}
"""
    short = {"isc": "(i(vscp) - i(vscn)) / 2", "vg": _diff(ports["gates"])}
    tank = {"zt": _diff(ports["next"]), "zp": _diff(ports["outs"])}
    quiet = {"g1": 0, "g2": 0, "g3": 0}
    shorted = {"force": 1, "fg": 1, "sc": 1, "inj": 0, "src": 0}
    injected = {"force": 1, "fg": 0, "sc": 0, "plain": 0, "inj": 1, "src": 0}
    lines = [".control", "set noaskquit", "set wr_vecnames", "set wr_singlescale"]
    for index, current in enumerate(irefs):
        base = {"ib": f"{current:.6e}"}
        codes = stage_codes(stage, index, judged)
        for code in codes:
            gain = {f"g{k + 1}": int(c) for k, c in enumerate(code)}
            lines += _set({**base, **gain, **shorted, "plain": 0})
            lines += _ac(f"short_i{index}_g{code}", short)
        lines += _set({**base, **quiet, **shorted, "plain": 1})
        lines += _ac(f"plain_i{index}", short)
        for code in codes:
            gain = {f"g{k + 1}": int(c) for k, c in enumerate(code)}
            lines += _set({**base, **gain, **injected})
            lines += _ac(f"tank_i{index}_g{code}", tank)
        lines += _set({**base, **quiet, "force": 0, "fg": 0, "sc": 0, "plain": 0, "inj": 0, "src": 1})
        lines += _ac(f"input_i{index}", {"vg": _diff(ports["gates"]), "vpin": "v(inp) - v(inn)",
                                         "vemf": "v(srcd)"})
    base = {"ib": f"{irefs[judged]:.6e}", **quiet}
    lines += _set({**base, "force": 1, "fg": 0, "sc": 1, "plain": 0, "inj": 0, "src": 0, "gi": 1})
    lines += _ac("wide_gate", {"zg": f"({_diff(ports['cas'])}) / 2"}, WIDE)
    lines += _set({**base, **injected, "gi": 0}) + _ac("wide_tank", tank, WIDE)
    lines += _set({"ib": f"{irefs[judged]:.6e}", "force": 0, "fg": 0, "sc": 0, "plain": 0, "inj": 0, "src": 1})
    lines += [f"noise v({ports['next'][0]},{ports['next'][1]}) vsrc lin 1 {sweep.FREQUENCY} {sweep.FREQUENCY} 1",
              "print all"]
    lines += ["quit", ".endc"]
    return _top(header, netlist, macro, "vsrc srcd 0 dc 0 ac {src}", extra) + "\n".join(lines) + "\n.end\n"


def cascode_size(stage):
    """The w, l and ng of the stage's signal cascode, read from its schematic."""
    text = (spice.ROOT / "cells" / f"vga_stage{stage}.sp").read_text()
    found = re.search(r"(?m)^xcasp \S+ \S+ \S+ \S+ sg13_lv_nmos (.*)$", text)
    if not found:
        raise BlockError(f"cells/vga_stage{stage}.sp holds no xcasp cascode")
    return found[1].strip()


def large_signal_deck(header, netlist, macro, stage, current):
    """DC transfer of one stage at one current: short-circuit current against a differential
    gate voltage about the bias, and the cascodes' margin above VDSAT at the bias point."""
    ports = PORTS[stage]
    (gp, gn), (op, on), (cp, cn) = ports["gates"], ports["outs"], ports["cas"]
    drains = (f"xdut.xcore.drain{stage}p", f"xdut.xcore.drain{stage}n")
    extra = f"""
ibias 0 xdut.iref dc {current:.6e}
vd vd 0 0
* gates forced about their bias; the gate resistors carry equal and opposite currents
bgp {gp} 0 v = v({ports['bias']}) + v(vd)/2
bgn {gn} 0 v = v({ports['bias']}) - v(vd)/2
* outputs held at vdd, their currents sensed; the load coils then carry no current
bop fop 0 v = v(vdd)
bon fon 0 v = v(vdd)
vsop {op} fop 0
vson {on} fon 0
* VDSAT probes: a copy of each signal cascode on its nodes' voltages, since an extracted
* core renumbers its devices. the copies' currents come from the sources, not the macro
ecgp pcgp 0 {cp} 0 1
ecsp pcsp 0 {drains[0]} 0 1
ecdp pcdp 0 {op} 0 1
xprobep pcdp pcgp pcsp 0 sg13_lv_nmos {cascode_size(stage)}
ecgn pcgn 0 {cn} 0 1
ecsn pcsn 0 {drains[1]} 0 1
ecdn pcdn 0 {on} 0 1
xproben pcdn pcgn pcsn 0 sg13_lv_nmos {cascode_size(stage)}
"""
    lines = [".control", "set noaskquit", "set wr_vecnames", "set wr_singlescale", "op",
             "let mp = v(pcdp) - v(pcsp) - @n.xprobep.nsg13_lv_nmos[vdss]",
             "let mn = v(pcdn) - v(pcsn) - @n.xproben.nsg13_lv_nmos[vdss]",
             'echo "swing_p = $&mp"', 'echo "swing_n = $&mn"',
             f"dc vd {GATE_SWEEP[0]} {GATE_SWEEP[1]} {GATE_SWEEP[2]}",
             "let id = (i(vsop) - i(vson)) / 2", "wrdata gate.dat id", "quit", ".endc"]
    return _top(header, netlist, macro, sweep.SOURCE, extra) + "\n".join(lines) + "\n.end\n"


def stage_of(nets):
    """1 or 2 for an element that touches a stage's nets, else 0."""
    nets = set(nets)
    for stage in (1, 2):
        if nets & STAGE_NETS[stage] or any(net.startswith(f"xstage{stage}_") for net in nets):
            return stage
    return 0


def elements(macro_text, core_text):
    """{flattened element path: stage} for the macro's instances and the extracted core's devices."""
    owner = {}
    for line in macro_text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[0].lower() not in ("xcore",):
            nets = [w for w in words[1:] if "=" not in w][:-1]
            owner[f"xdut.{words[0].lower()}"] = stage_of(nets)
    found = re.search(r"(?ms)^\.subckt vga_core\b(.*?)^\.ends", core_text)
    if not found:
        raise BlockError("the netlist holds no vga_core subcircuit")
    for line in found[1].splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            nets = [w for w in words[1:] if "=" not in w][:-1]
            owner[f"xdut.xcore.{words[0].lower()}"] = stage_of(nets)
    return owner


def stage_noise(text, owner, stage):
    """Output noise density (V^2/Hz) from the stage's own elements, from a 'print all' of the
    noise1 plot. Only the totals of each element are summed; its named parts are not."""
    try:
        _, totals = noise.contributions(text)
    except noise.NoiseError as error:
        raise BlockError(str(error)) from None
    summed, seen = 0.0, 0
    for name, value in totals.items():
        path = name.split(".", 1)[1] if "." in name else name
        for element, block in owner.items():
            if block == stage and (path == element or path.startswith(element + ".")):
                summed += value * value
                seen += 1
                break
    if not seen:
        raise BlockError(f"no noise contribution belongs to stage {stage}")
    return summed


def read_ac(folder, name):
    record = measure.read_wrdata(Path(folder) / f"{name}.dat")
    return {key: record.complex(key) for key in record.vectors}, record.scale


def parse_stage(folder, stage, irefs, text, owner, judged=0):
    """The stage's terms at every current, per side of the differential pair: f; gm, the
    short-circuit transconductance with the cascode gates tied to their line; gm_code,
    the same with the gate coils in place, by gain code; z_code, the transfer impedance
    from the outputs to the next node, by gain code; z_port_code, the impedance at the
    outputs; h_in, gate over pin voltage, and h_src, pin voltage over source EMF, in
    operation. Stage 2 has every gain code at irefs[judged] and code 000 elsewhere. Then
    the stage's own noise density at its next node at the judged current."""
    terms = []
    for index, _ in enumerate(irefs):
        def gm(values):
            return 2 * values["isc"] / values["vg"]
        codes = stage_codes(stage, index, judged)
        shorts = {code: read_ac(folder, f"short_i{index}_g{code}")[0] for code in codes}
        plain, frequency = read_ac(folder, f"plain_i{index}")
        tanks = {code: read_ac(folder, f"tank_i{index}_g{code}")[0] for code in codes}
        inputs, _ = read_ac(folder, f"input_i{index}")
        terms.append({
            "f": frequency,
            "gm": gm(plain),
            "gm_code": {code: gm(values) for code, values in shorts.items()},
            "z_code": {code: values["zt"] / 2 for code, values in tanks.items()},
            "z_port_code": {code: values["zp"] / 2 for code, values in tanks.items()},
            "h_in": inputs["vg"] / inputs["vpin"],
            "h_src": inputs["vpin"] / inputs["vemf"],
        })
    return terms, stage_noise(text, owner, stage)


def parse_wide(folder):
    """{f, gate, z} over the wide span at the judged current and code 000, per side: the
    impedance at the cascode gates with the outputs shorted, and the transfer impedance."""
    gate, frequency = read_ac(folder, "wide_gate")
    tank, _ = read_ac(folder, "wide_tank")
    return {"f": frequency, "gate": gate["zg"], "z": tank["zt"] / 2}


def parse_large_signal(folder, text):
    """{vd, current, swing}: the DC transfer and the lesser cascode margin above VDSAT."""
    found = sweep.values(text)
    if "swing_p" not in found or "swing_n" not in found:
        raise BlockError("the large-signal bench printed no cascode margin")
    gate = measure.read_wrdata(Path(folder) / "gate.dat")
    return {"vd": gate.scale, "current": gate.real("id"), "swing": min(found["swing_p"], found["swing_n"])}
