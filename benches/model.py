"""Model testbench: the block benches at the point (bias with its DAC, stage 1, stage 2),
the Python model built from them alone, and the whole circuit at the trim code that the
production procedure returns for this die, side by side. Then the budget's figures and the
whole circuit's added noise split by element."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vga24 import blocks, measure, model, noise, spice, sweep  # noqa: E402

# stage currents either side of the judged one, for the gain's sensitivity
CURRENT_STEP = 1.05
BAND = (22e9, 26e9)


def whole(folder, header, netlist, temp, vdd):
    """The tester's measurement, the procedure's code, then the whole circuit at that code."""
    code, found = sweep.trimmed(folder, header, netlist, temp, vdd)
    gains = sweep.gains(found, code)
    nf = measure.nf_db(found[f"onoise_t{code}"], found[f"emf_t{code}"], 100.0, temp)
    return code, gains, nf, found


@dataclass
class Blocks:
    """The block benches' results: stage pairs by current (below, judged, above), each
    stage's own noise, large-signal transfer and wide-span terms at the judged current."""

    irefs: list
    currents: list
    pairs: list
    noises: list
    large: list
    wide: list


def build(folder, header, netlist, code):
    """The model's stages at the bias of trim code `code`, from the block benches alone."""
    macro = blocks.write_macro(folder)
    irefs = blocks.parse_bias(spice.run(blocks.bias_deck(header, netlist, macro), folder / "bias", name="bias"))
    owner = blocks.elements((ROOT / "cells" / "vga24.sp").read_text(), Path(netlist).read_text())
    currents = [irefs[code] / CURRENT_STEP, irefs[code], irefs[code] * CURRENT_STEP]
    stages, noises, large, wide = [], [], [], []
    for stage in (1, 2):
        run = folder / f"stage{stage}"
        text = spice.run(blocks.stage_deck(header, netlist, macro, stage, currents, 1), run, name="stage")
        terms, density = blocks.parse_stage(run, stage, currents, text, owner, judged=1)
        if stage == 2:
            for term in terms:
                term.pop("h_in"), term.pop("h_src")
        stages.append([model.Stage(**term) for term in terms])
        noises.append(density)
        wide.append(blocks.parse_wide(run))
        run = folder / f"large{stage}"
        text = spice.run(blocks.large_signal_deck(header, netlist, macro, stage, irefs[code]), run, name="large")
        found = blocks.parse_large_signal(run, text)
        large.append(model.LargeSignal(found["vd"], found["current"], found["swing"]))
    return Blocks(irefs, currents, list(zip(*stages)), noises, large, wide)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    freq = sweep.FREQUENCY

    code, gains, nf, reference = whole(folder / "whole", header, netlist, temp, vdd)
    found = build(folder / "blocks", header, netlist, code)
    first, second = found.pairs[1]
    (noise1, noise2), (large1, large2) = found.noises, found.large

    gain = model.gain_db(first, second, freq)
    codes = sweep.GAIN_CODES
    steps, phases = model.steps(second, freq, codes)
    print(f"trim_code = {code}")
    print(f"iref_ua = {found.irefs[code] * 1e6:.3f}")
    print(f"gm1_ms = {abs(first.at(first.gm, freq)) * 1e3:.4f}")
    print(f"boost1 = {abs(first.at(first.boost(), freq)):.4f}")
    print(f"gm_boost1_ms = {abs(first.at(first.gm * first.boost(), freq)) * 1e3:.4f}")
    print(f"z1_ohm = {abs(first.at(first.z(), freq)):.2f}")
    print(f"gm2_ms = {abs(second.at(second.gm, freq)) * 1e3:.4f}")
    print(f"boost2 = {abs(second.at(second.boost(), freq)):.4f}")
    print(f"gm_boost_share2_ms = {abs(second.at(second.gm * second.boost() * second.share('000'), freq)) * 1e3:.4f}")
    print(f"z2_ohm = {abs(second.at(second.z(), freq)):.2f}")
    print(f"h_in = {abs(first.at(first.h_in, freq)):.4f}")
    for edge in (BAND[0], freq, BAND[1]):
        print(f"h_in_{edge / 1e9:.0f}ghz = {abs(first.at(first.h_in, edge)):.4f}")
    print(f"h_in_flatness_db = {model.flatness_db(first.f, first.h_in, *BAND):.4f}")
    print(f"gain_model_db = {gain:.4f}")
    print(f"gain_transistor_db = {gains[0]:.4f}")
    print(f"gain_error_db = {abs(gain - gains[0]):.4f}")
    below, above = (model.gain_db(*found.pairs[k], freq) for k in (0, 2))
    print(f"gain_sensitivity_db_per_db = {model.sensitivity((below, above), found.currents[::2]):.4f}")
    for k, (low, high) in enumerate(zip(codes, codes[1:])):
        print(f"step_{low}_{high}_model_db = {steps[k]:.4f}")
        print(f"step_{low}_{high}_phase_model_deg = {phases[k]:.2f}")
        print(f"step_{low}_{high}_transistor_db = {gains[k] - gains[k + 1]:.4f}")
    terms = model.noise_terms(first, second, noise1, noise2, freq)
    print(f"nf_model_db = {10 * math.log10(1 + sum(terms)):.4f}")
    print(f"noise_share_stage1 = {terms[0] / sum(terms):.4f}")
    print(f"nf_transistor_db = {nf:.4f}")
    for stage, large in ((1, large1), (2, large2)):
        # the gate transfer's 1 dB amplitude, where it compresses within the sweep at all
        print(f"gate_limits_stage{stage} = {int(large.gate is not None)}")
        if large.gate is not None:
            print(f"gate_1db_stage{stage}_mv = {large.gate * 1e3:.2f}")
        print(f"swing_stage{stage}_mv = {large.swing * 1e3:.2f}")
    print(f"p1db_dbm = {model.p1db_dbm(first, second, large1, large2, freq):.4f}")

    # figures that can fail, after the judged ones
    for stage, wide in ((1, found.wide[0]), (2, found.wide[1])):
        # a gate loop resonates where the impedance at its cascode gates peaks, the outputs
        # shorted as for gm, which is the gate coil against the gate capacitance and the CS
        # drain node behind it. the boost peaks lower, the more so the harder the loop is damped
        print(f"loop{stage}_ghz = {model.peak(wide['f'], wide['gate']) / 1e9:.3f}")
        print(f"tank{stage}_ghz = {model.peak(wide['f'], wide['z']) / 1e9:.3f}")

    # the whole circuit again, split by element. the input pair is the source and the
    # stage-1 CS devices, every other element noiseless
    split = noise.run(folder / "split", header, netlist, temp, vdd, code, reference)
    print(f"nf_split_db = {split.nf_db():.4f}")
    print(f"nf_input_pair_db = {split.input_pair_nf_db():.4f}")
    for group, share in split.shares().items():
        print(f"noise_split_{group} = {share:.4f}")
    print(f"noise_split_unclassified = {split.unclassified():.4f}")


if __name__ == "__main__":
    main()
