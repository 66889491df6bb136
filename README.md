# vga24

vga24 is a trimmed 24 GHz variable-gain amplifier hard macro in IHP SG13G2 for the receive
chain of a 22 to 26 GHz short-range radar. It is a two-stage differential NMOS cascode. Each
cascode gate returns to its bias through a coil that resonates with the gate capacitance above
the band (gate-inductive gain boosting), which raises the stage's effective transconductance at
24 GHz. Each gate coil carries its own damping resistor. Stage 2 steers part of its signal
current into the supply under a 3-bit thermometer code, a constant-gm reference biases both
stages, and a 4-bit binary DAC adds a trim current so that production trim sets the maximum
gain from one tester measurement. Power-down pulls every RF gate to vss and cuts the start-up.

```
            +----------------+  AC  +-----------------------+
inp, inn -->| vga_stage1     |----->| vga_stage2            |--> outp, outn
  (AC)      | CS + boosted   |      | CS + boosted cascode  |    (50 fF per side)
            | cascode        |      | + 3 dump cascodes     |<-- gain1..gain3
            +-------^--------+      +-----------^-----------+
                    | vbias, vcas               | vbias, vcas, vdump
            +-------+---------------------------+-----------+
            | vga_mirror (master replica, cascode bias, pd) |
            +-------^------------------^--------------------+
                    | iref + itrim     | icas (vcas)
            +-------+--------+   +-----+---------+
 pd ------->| vga_bias       |-->| vga_trim      |<-- trim0..trim3
            | constant gm    |vbp| binary DAC    |
            +----------------+   +---------------+
```

The circuit is hand-written SPICE in cells/, one block a file. The coils, their damping
resistors, the coupling and decoupling capacitors and the bias resistors sit in the top cell
cells/vga24.sp around the core (cells/vga_core.sp: both stages and the mirror). The core is
not drawn yet, so every figure below is from the schematic.

## Results

| Figure | tt value | Row | Limit | Run |
|---|---|---|---|---|
| mu_min | 1.146 | stability | at least 1 | signoff run, schematic |
| growth | 0.091 (27 C) | kick_growth | at most 0.3 | signoff run, schematic |
| decay | 1.001 (27 C) | kick_decay | at most 1 | signoff run, schematic, open |
| gain_db | 14.42 | gain_trimmed | 12 to 16 dB | signoff run, schematic |
| gain_untrimmed_db | 16.74 | gain_untrimmed | printed | signoff run, schematic |
| range_db | 18.76 | gain_range | at least 15 dB | signoff run, schematic |
| nf_db | 7.27 | noise_figure | at most 8 dB | signoff run, schematic |
| settle_ns | 144.4 | wake_up | at most 200 ns | signoff run, schematic |
| gain_db (wake) | 14.18 | function_tt | 12 to 16 dB | signoff run, schematic |
| idd_ma | 22.96 | supply_current | at most 20 mA | signoff run, schematic, open |
| ipd_ua | 0.325 (125 C) | power_down_current | at most 5 uA | signoff run, schematic |
| iref_ratio | 1.000 to 1.0001 | startup | 0.9 to 1.1 | signoff run, schematic |

Every value is from `signoff run signoff/vga24.toml` on 2026-12-22, on the schematic with
estimated wire loads, at tt (1.2 V, 27 C unless a temperature is given). The worst values over
all corners, and the rows still open, are in signoff/pending. The model rows (model_gain,
model_p1db) have no value yet because the model is not built.

## Commands

| Command | What it does |
|---|---|
| `make` | rebuilds the trim table from source and compares it with the committed one, compiles the Python and validates the sign-off configuration |
| `make sim` | runs the trim, stab and idle testbenches of the whole macro at tt and prints their figures |
| `make test` | what CI runs: `make`, the unit tests, then `signoff run signoff/vga24.toml` |
| `make tables` | regenerates the gm/ID tables (data/gmid) into build/gmid |
| `make trim-table` | regenerates data/trim_table.csv |

## Tools

- `signoff`, the project's sign-off. It runs the testbenches at the corners of the locked limits
  (signoff/vga24.limits.toml, a copy of the shared lock) and holds each figure to them. Its last
  line is the verdict, and only SIGNOFF PASS is signed off. Open items are listed in
  signoff/pending, which CI prints.
- ngspice 45 with the OSDI models of the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- Python 3.11 with the packages of requirements.txt.

The macro has no logic: the static gates that drive the gain and trim switches are transistors
of their analog blocks. There is therefore no SystemVerilog, no OpenROAD flow and no logic fault.

## Documents

doc/datasheet.rst (pins, operation and figures), doc/design_review.rst, doc/failures.rst,
doc/coil.rst and doc/bias.rst.
