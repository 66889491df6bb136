"""The macro's added output noise split by element and by group, from a 'print all' of the
noise1 plot of a whole-circuit .noise run.

Every element is placed by the nets that it touches, as the flattened macro names them
(the extracted core keeps in1p, drain1p, cas1p, out1p and the like on its numbered
devices):

| Group | Elements |
|---|---|
| stage1_cs | stage-1 transistors with the gate on in1p/n and a channel terminal on drain1p/n |
| stage1_cascode | stage-1 transistors with the gate on cas1p/n and a channel terminal on drain1p/n, passives on the CS drains alone |
| stage1_gate | passives on cas1p/n or vcas1: the cascode gate coils, their shunts and damping |
| stage1_load | passives on out1p/n: the load coils and shunts |
| input | passives on the pins, in1p/n or vbias1: coupling, gate resistors or coils, bias feed, neutralisation |
| stage2 | every element on a stage-2 node, the coupling from stage 1 included |
| rest | the reference, the DAC, the mirror, supply decoupling and the testbench's own elements |

Passives joined by a node that no rule knows (the middle of a series RC) are placed as one
branch. An element that no rule places goes to rest and is listed as unclassified.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from vga24 import measure, spice, sweep

GROUPS = ("stage1_cs", "stage1_cascode", "stage1_gate", "stage1_load", "input", "stage2", "rest")
SOURCE = "rsrc"
SOURCE_OHM = 100.0
INSTANCE = "xdut"
TOLERANCE = 1e-3

STAGE1 = {"in1", "drain1", "cas1", "out1", "stage1", "pin"}
STAGE2 = {"in2", "drain2", "cas2", "out2", "stage2"}


class NoiseError(ValueError):
    pass


# contributions

def contributions(text):
    """onoise_spectrum and each element's own total (V/rtHz) from a 'print all' of noise1.

    ngspice prints an element's total and then its parts under the total's name with a
    suffix (x0.nsg13_lv_nmos_idid, nr1_body thermal noise), so a name that extends another
    one after an underscore is a part and is left out."""
    printed = []
    for line in text.splitlines():
        if not line.startswith("onoise_"):
            continue
        found = re.fullmatch(r"onoise_(.+?) = (\S+)\s*", line)
        try:
            value = float(found[2]) if found else math.nan
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value >= 0):
            raise NoiseError(f"garbled noise line: {line.strip()!r}")
        printed.append((found[1].lower(), value))

    names = {name for name, _ in printed}
    totals = {}
    for name, value in printed:
        if any(name[:cut] in names for cut in range(1, len(name)) if name[cut] == "_"):
            continue
        if totals.get(name, value) != value:
            raise NoiseError(f"noise of {name} printed twice with different values")
        totals[name] = value

    spectrum = totals.pop("spectrum", None)
    if spectrum is None or not totals:
        raise NoiseError("the noise run printed no onoise_spectrum or no contributions")
    summed = sum(value * value for value in totals.values())
    if not math.isclose(summed, spectrum * spectrum, rel_tol=TOLERANCE):
        raise NoiseError(f"the contributions add up to {math.sqrt(summed):.6g} V/rtHz, "
                         f"onoise_spectrum is {spectrum:.6g}")
    return spectrum, totals


# netlist

@dataclass(frozen=True)
class Leaf:
    """An element that the split places as a whole: a kit device, a coil or a primitive."""

    path: str
    model: str
    nets: tuple

    @property
    def transistor(self):
        return "mos" in self.model


def subcircuits(*texts):
    """{name: (ports, lines)} of every .subckt in the texts."""
    found = {}
    for text in texts:
        text = re.sub(r"\n\+", " ", text.lower())
        for match in re.finditer(r"(?ms)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
            ports = [word for word in match[2].split() if "=" not in word]
            lines = [line.split() for line in match[3].splitlines()
                     if line.strip() and not line.lstrip().startswith(("*", "."))]
            found[match[1]] = (ports, lines)
    return found


def _connections(words):
    """Nets and model of an instance line."""
    if words[0].startswith("x"):
        nets = [word for word in words[1:] if "=" not in word]
        return nets[:-1], nets[-1]
    if words[0].startswith("m"):
        return words[1:5], "mos"
    if words[0].startswith("k"):
        return [], "k"
    return words[1:3], words[0][0]


def leaves(macro_text, netlist_text, top="vga24"):
    """{path: Leaf} of the macro, paths and nets relative to it (xcore.x0, xlload1p,
    xcore.xstage1.xcsp; drain1p inside the core is xcore.drain1p). A subcircuit of the
    texts that holds instances is a cell and is opened, one of primitives alone (a coil)
    is a leaf."""
    cells = subcircuits(netlist_text, macro_text)
    if top not in cells:
        raise NoiseError(f"no .subckt {top} in the macro")
    found = {}

    def walk(name, prefix, mapping):
        for words in cells[name][1]:
            nets, model = _connections(words)
            path = prefix + words[0]
            nets = [mapping.get(net, f"{prefix}{net}") for net in nets]
            if model in cells and any(line[0].startswith("x") for line in cells[model][1]):
                ports = cells[model][0]
                if len(ports) != len(nets):
                    raise NoiseError(f"{path}: {len(nets)} nets on {len(ports)} ports of {model}")
                walk(model, path + ".", dict(zip(ports, nets)))
            elif nets:
                found[path] = Leaf(path, model, tuple(nets))

    walk(top, "", {port: port for port in cells[top][0]})
    return found


# roles and groups

def role(net):
    """What a flattened net is, or None for a node that no rule knows."""
    *path, name = net.split(".")
    found = re.fullmatch(r"(in|drain|cas|out)([12])[pn]", name)
    if found:
        return found[1] + found[2]
    if name in ("outp", "outn"):
        return "out2"
    if name in ("inp", "inn"):
        return "pin"
    if re.fullmatch(r"(vcas|vbias)[12]", name):
        return name
    if name in ("vdd", "vss", "0"):
        return "supply"
    if name in ("iref", "vbp", "pd") or re.fullmatch(r"(gain|trim)\d", name):
        return "rest"

    # inside a cell: the schematic names a node by its path, Magic by the instance (xstage2_dg1)
    owners = path + re.findall(r"^(x[a-z]+\d*)_", name)
    for owner in owners:
        stage = re.fullmatch(r"xstage([12])", owner)
        if stage:
            return "stage" + stage[1]
    if any(re.fullmatch(r"x(bias|trim|mirror)\w*", owner) for owner in owners):
        return "rest"
    return None


def _transistor_group(roles):
    drain, gate, source = roles[:3]
    channel = {drain, source}
    if gate == "in1" and "drain1" in channel:
        return "stage1_cs"
    if gate == "cas1" and "drain1" in channel:
        return "stage1_cascode"
    if set(roles) & STAGE2:
        return "stage2"
    if set(roles) & STAGE1 or None in roles:
        return None
    # the mirror's cascode-gate line drivers touch vcas1 or vcas2 and no stage node
    return "rest"


def _passive_group(roles, unknown):
    if "cas1" in roles:
        return "stage1_gate"
    if roles & (STAGE2 | {"vcas2", "vbias2"}):
        return "stage2"
    if "out1" in roles:
        return "stage1_load"
    if roles & {"in1", "pin", "vbias1"}:
        return "input"
    if "drain1" in roles:
        return "stage1_cascode"
    if "vcas1" in roles:
        return "stage1_gate"
    if "stage1" in roles or not roles or (unknown and roles == {"supply"}):
        return None
    return "rest"


def classify(found):
    """{path: group, or None where no rule places the element} for the leaves."""
    groups = {}
    passives = [leaf for leaf in found.values() if not leaf.transistor]

    # passives joined at unknown nodes form one branch
    members = {}
    for leaf in passives:
        for net in leaf.nets:
            if role(net) is None:
                members.setdefault(net, []).append(leaf.path)
    parent = {leaf.path: leaf.path for leaf in passives}

    def root(path):
        while parent[path] != path:
            parent[path] = parent[parent[path]]
            path = parent[path]
        return path

    for paths in members.values():
        for path in paths[1:]:
            parent[root(path)] = root(paths[0])
    branches = {}
    for leaf in passives:
        branches.setdefault(root(leaf.path), set()).update(role(net) for net in leaf.nets)

    for leaf in found.values():
        if leaf.transistor:
            groups[leaf.path] = _transistor_group([role(net) for net in leaf.nets])
        else:
            roles = branches[root(leaf.path)]
            groups[leaf.path] = _passive_group(roles - {None}, None in roles)
    return groups


# the split

@dataclass(frozen=True)
class Element:
    name: str
    group: str
    basis: str  # nets, testbench or unclassified
    density: float  # V^2/Hz at the output


@dataclass
class Split:
    elements: list
    source: float
    total: float
    kelvin: float

    @property
    def added(self):
        return sum(element.density for element in self.elements)

    def share(self, element):
        return element.density / self.added

    def shares(self):
        """{group: share of the added output noise}, every group, adding to 1."""
        found = dict.fromkeys(GROUPS, 0.0)
        for element in self.elements:
            found[element.group] += element.density
        return {group: value / self.added for group, value in found.items()}

    def unclassified(self):
        return sum(element.density for element in self.elements if element.basis == "unclassified") / self.added

    def _figure(self, density):
        # the source's own noise at the run's temperature, referred to 290 K as measure.nf_db does
        return 10 * math.log10(1 + density / (self.source * measure.T0 / self.kelvin))

    def nf_db(self):
        return self._figure(self.added)

    def input_pair_nf_db(self):
        """The source and the stage-1 CS devices alone, every other element noiseless."""
        return self._figure(sum(element.density for element in self.elements if element.group == "stage1_cs"))


def split(text, found, temp_c, instance=INSTANCE, source=SOURCE):
    """The added output noise of a 'print all' by element, the elements of the macro
    instance placed by classify(found), the source's own noise apart."""
    spectrum, totals = contributions(text)
    groups = classify(found)
    if source not in totals:
        raise NoiseError(f"the noise run printed no contribution of the source {source}")
    densities, places = {}, {}
    for name, value in totals.items():
        if name == source:
            continue
        # ngspice prefixes an element inside a subcircuit with its letter: r.xdut.xlload1p.rs
        parts = name.split(".")
        if len(parts) > 1 and len(parts[0]) == 1:
            parts = parts[1:]
        if parts[0] != instance or len(parts) == 1:
            element, place = ".".join(parts), ("rest", "testbench")
        else:
            parts = parts[1:]
            element = next((".".join(parts[:k]) for k in range(len(parts), 0, -1)
                            if ".".join(parts[:k]) in groups), ".".join(parts))
            group = groups.get(element)
            place = (group, "nets") if group else ("rest", "unclassified")
        densities[element] = densities.get(element, 0.0) + value * value
        places[element] = place

    result = Split([Element(name, *places[name], density) for name, density in densities.items()],
                   totals[source] ** 2, spectrum ** 2, temp_c + 273.15)
    if not result.added > 0:
        raise NoiseError("the macro adds no noise")
    result.elements.sort(key=lambda element: -element.density)
    return result


# the whole-circuit run

def deck(header, netlist, temp, vdd, code):
    """The trim sweep's reference measurement and die signature, then the macro at trim code
    `code` and gain code 000 at the point, .noise at the band centre with every element's
    contribution."""
    # the reference lines are the sweep's own, so that the operating points follow the same
    # path and the signature's near-zero drain offset prints the same digits
    reference = sweep.control(temp, vdd, trims=[]).splitlines()
    if reference[-2:] != ["quit", ".endc"]:
        raise NoiseError("the trim sweep's control lines do not end with quit and .endc")
    frequency = sweep.FREQUENCY
    lines = reference[:-2] + sweep.settings(code, [0, 0, 0], 0, temp)
    lines += [f"ac lin 1 {frequency} {frequency}", "let e = mag(v(outp) - v(outn))", 'echo "emf = $&e"',
              f"noise v(outp,outn) vsrc lin 1 {frequency} {frequency} 1", "print all", "quit", ".endc"]
    return (f"* vga24 noise split\n{sweep.reference_header(header)}.include {netlist}\n{sweep.fixture()}"
            + "\n".join(lines) + "\n.end\n")


def run(folder, header, netlist, temp, vdd, code, reference=None):
    """The split at one point. With reference, the trim sweep's values at its reference code,
    the run must hold the same die."""
    text = spice.run(deck(header, netlist, temp, vdd, code), folder, name="noise")
    found = sweep.values(text)
    if reference is not None:
        sweep.same_die(found, reference)
    if "emf" not in found:
        raise NoiseError("the noise run printed no gain from the source EMF")
    macro = (spice.ROOT / "cells" / "vga24.sp").read_text()
    result = split(text, leaves(macro, Path(netlist).read_text()), temp)

    # the source is found by name, so its share must be the one that its resistance gives
    expected = measure.nf_db(math.sqrt(result.total), found["emf"], SOURCE_OHM, temp)
    if abs(result.nf_db() - expected) > 0.01:
        raise NoiseError(f"the split's noise figure {result.nf_db():.4f} dB is not {expected:.4f} dB "
                         f"from the source resistance")
    return result
