"""Model testbench: the block benches at the point (bias with its DAC, stage 1, stage 2),
the Python model built from them alone, and the whole circuit at the trim code that the
production procedure returns for this die, side by side."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vga24 import blocks, measure, model, spice, sweep, trim  # noqa: E402


def whole(folder, header, netlist, temp, vdd):
    """The tester's measurement, the procedure's code, then the whole circuit at that code."""
    reference = sweep.parse(spice.run(sweep.deck(header, netlist, temp, vdd, trims=[]), folder, name="reference"))
    code = trim.choose(reference["s21_reference"], trim.load_table(ROOT / "data/trim_table.csv"))
    found = sweep.parse(spice.run(sweep.deck(header, netlist, temp, vdd, trims=[code]), folder, name="judged"))
    for name in ("s21_reference", "die_iref", "die_drain"):
        if found.get(name) != reference[name]:
            sys.exit(f"the judged run is not the measured die: {name} {found.get(name)} against {reference[name]}")
    gains = sweep.gains(found, code)
    noise = measure.nf_db(found[f"onoise_t{code}"], found[f"emf_t{code}"], 100.0, temp)
    return code, gains, noise


def build(folder, header, netlist, code):
    """The model's stages at the bias of trim code `code`, from the block benches alone."""
    macro = blocks.write_macro(folder)
    irefs = blocks.parse_bias(spice.run(blocks.bias_deck(header, netlist, macro), folder / "bias", name="bias"))
    owner = blocks.elements((ROOT / "cells" / "vga24.sp").read_text(), Path(netlist).read_text())
    stages, noises, large = [], [], []
    for stage in (1, 2):
        run = folder / f"stage{stage}"
        text = spice.run(blocks.stage_deck(header, netlist, macro, stage, [irefs[code]], 0), run, name="stage")
        terms, noise = blocks.parse_stage(run, stage, [irefs[code]], text, owner)
        if stage == 2:
            terms[0].pop("h_in"), terms[0].pop("h_src")
        stages.append(model.Stage(**terms[0]))
        noises.append(noise)
        run = folder / f"large{stage}"
        text = spice.run(blocks.large_signal_deck(header, netlist, macro, stage, irefs[code]), run, name="large")
        found = blocks.parse_large_signal(run, text)
        large.append(model.LargeSignal(found["vd"], found["current"], found["swing"]))
    return irefs, stages, noises, large


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    freq = sweep.FREQUENCY

    code, gains, noise = whole(folder / "whole", header, netlist, temp, vdd)
    irefs, (first, second), (noise1, noise2), (large1, large2) = build(folder / "blocks", header, netlist, code)

    gain = model.gain_db(first, second, freq)
    codes = sweep.GAIN_CODES
    steps, phases = model.steps(second, freq, codes)
    print(f"trim_code = {code}")
    print(f"iref_ua = {irefs[code] * 1e6:.3f}")
    print(f"gm1_ms = {abs(first.at(first.gm, freq)) * 1e3:.4f}")
    print(f"boost1 = {abs(first.at(first.boost(), freq)):.4f}")
    print(f"z1_ohm = {abs(first.at(first.z(), freq)):.2f}")
    print(f"gm2_ms = {abs(second.at(second.gm, freq)) * 1e3:.4f}")
    print(f"boost2 = {abs(second.at(second.boost(), freq)):.4f}")
    print(f"z2_ohm = {abs(second.at(second.z(), freq)):.2f}")
    print(f"h_in = {abs(first.at(first.h_in, freq)):.4f}")
    print(f"gain_model_db = {gain:.4f}")
    print(f"gain_transistor_db = {gains[0]:.4f}")
    print(f"gain_error_db = {abs(gain - gains[0]):.4f}")
    for k, (low, high) in enumerate(zip(codes, codes[1:])):
        print(f"step_{low}_{high}_model_db = {steps[k]:.4f}")
        print(f"step_{low}_{high}_phase_model_deg = {phases[k]:.2f}")
        print(f"step_{low}_{high}_transistor_db = {gains[k] - gains[k + 1]:.4f}")
    terms = model.noise_terms(first, second, noise1, noise2, freq)
    print(f"nf_model_db = {10 * math.log10(1 + sum(terms)):.4f}")
    print(f"noise_share_stage1 = {terms[0] / sum(terms):.4f}")
    print(f"nf_transistor_db = {noise:.4f}")
    for stage, large in ((1, large1), (2, large2)):
        # the gate transfer's 1 dB amplitude, where it compresses within the sweep at all
        print(f"gate_limits_stage{stage} = {int(large.gate is not None)}")
        if large.gate is not None:
            print(f"gate_1db_stage{stage}_mv = {large.gate * 1e3:.2f}")
        print(f"swing_stage{stage}_mv = {large.swing * 1e3:.2f}")
    print(f"p1db_dbm = {model.p1db_dbm(first, second, large1, large2, freq):.4f}")


if __name__ == "__main__":
    main()
