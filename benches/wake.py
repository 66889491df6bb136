"""Wake-up testbench: trim as in production, then pd released with a 100 ps edge
while a -40 dBm tone at 24 GHz is applied, and the output envelope followed."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vga24 import measure, spice, sweep  # noqa: E402

RELEASE_NS = 4
OFF_LIMIT_DB = -20

# the record proves settling up to 20 ns before its end, 100 ns after release, which is the
# wake-up budget. it is not longer because this transient sets the length of CI, and a part
# that settles later fails here even though the specification allows 200 ns
WINDOW_NS = 120
# the record's last 20 ns must agree with AC at the same codes, so that a drift too slow to
# show inside the window cannot pass as the final value
FINAL_AC_DB = 0.25
STEP_PS = 1.25
FIXED_SHARE = 0.99
TONE_HZ = measure.prewarped(sweep.FREQUENCY, STEP_PS * 1e-12)

# -40 dBm available from 100 ohm differential is 8.94 mV of EMF amplitude
TONE = f"vsrc srcd 0 dc 0 ac 1 sin(0 8.94m {TONE_HZ:.6e})"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    minutes = float(os.environ.get("WAKE_MINUTES", "70"))
    stop_ns = float(os.environ.get("WAKE_STOP_NS", RELEASE_NS + WINDOW_NS))

    code, reference = sweep.trim_code(folder, header, netlist, temp, vdd)

    # the same header, hence the same mismatch seed; the die's signature is compared below
    lines = [".control", "set noaskquit", "set wr_vecnames", "set wr_singlescale"]
    lines += sweep.signature()
    lines.append(f"alterparam vdd = {vdd}")
    lines += ["alterparam asleep = 1", f"alterparam release = {RELEASE_NS}n"]
    lines += sweep.settings(code, [0, 0, 0], 0, temp)
    # the trapezoidal rule, because gear damps the tanks numerically (1 dB of envelope at 2 ps).
    # at a fixed step it is the bilinear transform, which tunes the tanks low by about (w h)^2 / 12,
    # so the tone is set below 24 GHz by that warping and the envelope reads the circuit at 24 GHz
    lines += ["option method=trap", "save inp inn outp outn", f"tran {STEP_PS}p {stop_ns}n 0 {STEP_PS}p",
              "let vin = v(inp) - v(inn)", "let vout = v(outp) - v(outn)", "wrdata wake.dat vin vout",
              "alterparam asleep = 0"]
    lines += sweep.settings(code, [0, 0, 0], 0, temp)
    lines += [f"ac lin 1 {sweep.FREQUENCY} {sweep.FREQUENCY}",
              "let g = db(v(outp) - v(outn)) - db(v(inp) - v(inn))", 'echo "gain_ac = $&g"', "quit", ".endc"]
    deck = (f"* vga24 wake-up\n{sweep.reference_header(header)}.include {netlist}\n"
            f"{sweep.fixture(TONE)}" + "\n".join(lines) + "\n.end\n")
    found = sweep.values(spice.run(deck, folder, name="wake", minutes=minutes))

    # the wake deck repeats the signature but not the tester's measurement
    sweep.same_die(found, reference, names=("die_iref", "die_drain"))
    record = measure.read_wrdata(folder / "wake.dat")
    release = RELEASE_NS * measure.NS
    share = measure.fixed_step_share(record.scale, release, STEP_PS * 1e-12)
    if share < FIXED_SHARE:
        sys.exit(f"only {share:.1%} of the steps after release are {STEP_PS} ps, and the tone's "
                 f"prewarping holds only at a fixed step")
    settled = measure.envelope_settling(record.scale, record.real("vout"), record.real("vin"), release, TONE_HZ)
    settle_ns, gain_db = settled["settle_ns"], settled["gain_db"]
    if abs(gain_db - found["gain_ac"]) > FINAL_AC_DB:
        sys.exit(f"the envelope at the end of the record gives {gain_db:.3f} dB but AC gives "
                 f"{found['gain_ac']:.3f} dB, so the record ends before the output has settled")

    # an output that never shut off would otherwise pass with a settling time of zero
    off_db = measure.envelope_off(record.scale, record.real("vout"), release, TONE_HZ)
    if not off_db < OFF_LIMIT_DB:
        sys.exit(f"the output envelope before pd release is {off_db:.2f} dB of its final value, "
                 f"power-down must hold it under {OFF_LIMIT_DB} dB")

    print(f"trim_code = {code}")
    print(f"gain_ac_db = {found['gain_ac']:.4f}")
    print(f"settle_ns = {settle_ns:.3f}")
    print(f"gain_db = {gain_db:.4f}")
    print(f"off_db = {off_db:.4f}")
    print(f"fixed_step_share = {share:.4f}")


if __name__ == "__main__":
    main()
