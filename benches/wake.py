"""Wake-up testbench: trim as in production, then pd released with a 100 ps edge
while a -40 dBm tone at 24 GHz is applied, and the output envelope followed."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vga24 import measure, spice, sweep  # noqa: E402

RELEASE_NS = 10
WINDOW_NS = 230
OFF_LIMIT_DB = -20

# -40 dBm available from 100 ohm differential is 8.94 mV of EMF amplitude
TONE = "vsrc srcd 0 dc 0 ac 1 sin(0 8.94m 24e9)"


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
    # gear integration damps the tanks numerically (1 dB of envelope at 2 ps steps). the trapezoidal
    # rule does not, but it tunes them low by about (w h)^2 / 12, which read the narrow response
    # 0.46 dB under AC at ss, 125 C with 1.5 ps steps and 0.31 dB with 1.25 ps
    lines += ["option method=trap", "save inp inn outp outn", f"tran 1.25p {stop_ns}n 0 1.25p",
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
    settle_ns, gain_db = measure.settle(folder / "wake.dat", "vout", "vin", RELEASE_NS, sweep.FREQUENCY)
    if abs(gain_db - found["gain_ac"]) > 1:
        sys.exit(f"the settled envelope gives {gain_db:.2f} dB but AC gives {found['gain_ac']:.2f} dB")

    # an output that never shut off would otherwise pass with a settling time of zero
    off_db = measure.off(folder / "wake.dat", "vout", RELEASE_NS, sweep.FREQUENCY)
    if not off_db < OFF_LIMIT_DB:
        sys.exit(f"the output envelope before pd release is {off_db:.2f} dB of its final value, "
                 f"power-down must hold it under {OFF_LIMIT_DB} dB")

    print(f"trim_code = {code}")
    print(f"gain_ac_db = {found['gain_ac']:.4f}")
    print(f"settle_ns = {settle_ns:.3f}")
    print(f"gain_db = {gain_db:.4f}")
    print(f"off_db = {off_db:.4f}")


if __name__ == "__main__":
    main()
