"""Writes the ngspice output files in tests/cases from small decks: python3 tests/cases/make_cases.py WORK_FOLDER"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from vga24 import spice

CASES = Path(__file__).resolve().parent

DECKS = {
    "sp_series_r": """* series resistor between two 100 ohm ports
v1 a 0 dc 0 ac 1 portnum 1 z0 100
v2 b 0 dc 0 ac 0 portnum 2 z0 100
r1 a b 50
.control
set wr_vecnames
set wr_singlescale
sp lin 10 1e9 60e9
wrdata sp_series_r.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
""",
    "sp_series_rc": """* series 50 ohm and 100 fF, shunted by 1 kohm, between two 100 ohm ports
v1 a 0 dc 0 ac 1 portnum 1 z0 100
v2 b 0 dc 0 ac 0 portnum 2 z0 100
r1 a m 50
c1 m b 100f
r2 a b 1k
.control
set wr_vecnames
set wr_singlescale
sp lin 4 1e9 60e9
wrdata sp_series_rc.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
""",
    "tran_rc": """* 24 GHz tone into an rc low pass
vin in 0 sin(0 0.1 24e9)
r1 in out 100
c1 out 0 50f
.control
set wr_vecnames
set wr_singlescale
tran 1p 200p
wrdata tran_rc.dat v(out) v(in) v(in,out) i(vin)
.endc
""",
    "noise_divider": """* 100 ohm source into a 100 ohm load
vs s 0 dc 0 ac 1
rs s out 100
rl out 0 100
.control
set wr_vecnames
set wr_singlescale
ac lin 3 20e9 24e9
wrdata ac_divider.dat v(out)
noise v(out) vs lin 3 20e9 24e9
setplot noise1
wrdata noise_divider.dat onoise_spectrum inoise_spectrum
.endc
""",
    "sp_mixed": """* symmetric passive four-port: 200 ohm input shunts, 100 fF across the inputs,
* 30 ohm in series, a tee of 40 ohm per side and 60 ohm to ground at the outputs
v1 a 0 dc 0 ac 1 portnum 1 z0 50
v2 b 0 dc 0 ac 0 portnum 2 z0 50
v3 c 0 dc 0 ac 0 portnum 3 z0 50
v4 d 0 dc 0 ac 0 portnum 4 z0 50
rga a 0 200
rgb b 0 200
cd a b 100f
rsa a c 30
rsb b d 30
rma c m 40
rmb d m 40
rx m 0 60
.control
set wr_vecnames
set wr_singlescale
sp lin 6 1e9 60e9
wrdata sp_mixed.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
""",
}


def main(folder):
    folder = Path(folder)
    for name, deck in DECKS.items():
        spice.run(deck, folder, name)
    for path in sorted(folder.glob("*.dat")):
        note = f"# written by ngspice from tests/cases/make_cases.py ({path.stem})\n"
        (CASES / path.name).write_text(note + path.read_text())


if __name__ == "__main__":
    main(sys.argv[1])
