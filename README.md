# vga24

vga24 is a trimmed 24 GHz variable-gain amplifier hard macro in IHP SG13G2 for the receive
chain of a 22 to 26 GHz short-range radar. It is a two-stage differential NMOS cascode. Each
cascode gate returns to its bias through a coil that resonates with the gate capacitance above
the band (gate-inductive gain boosting), which raises the stage's effective transconductance at
24 GHz. Each gate coil carries its own damping resistor, and a shunt coil from each stage-1
gate to its bias line resonates the input capacitance for noise. Stage 2 steers part of its signal
current into the supply under a 3-bit thermometer code, a constant-gm reference biases both
stages, and a 4-bit binary DAC adds a trim current so that production trim sets the maximum
gain from one tester measurement. Power-down pulls every RF gate to vss and cuts the start-up.

```
            +----------------+  AC  +-----------------------+
inp, inn -->| vga_stage1     |----->| vga_stage2            |--> outp, outn
  (AC)      | CS + boosted   |      | CS + boosted cascode  |    (50 fF per side)
            | cascode        |      | + 3 dump cascodes     |<-- gain1..gain3
            +-------^--------+      +-----------^-----------+
                    | vbias1, vcas1             | vbias2, vcas2
            +-------+---------------------------+-----------+
            | vga_mirror (replicas, cascode-gate lines, pd) |
            +-------^---------------------------------------+
                    | iref + itrim
            +-------+--------+   +---------------+
 pd ------->| vga_bias       |-->| vga_trim      |<-- trim0..trim3
            | constant gm    |vbp| binary DAC    |
            +----------------+   +---------------+
```

The circuit is hand-written SPICE in cells/, one block a file. The coils, their damping
resistors, the coupling and decoupling capacitors and the bias resistors sit in the top cell
cells/vga24.sp around the core (cells/vga_core.sp: both stages and the mirror), which is drawn
by one gdstk script (layout/vga_core.py) and simulated from its extraction.

The Python package vga24 holds the production trim procedure (vga24/trim.py), the behavioural
model of gain, gain steps, noise and compression (vga24/model.py), whose parameters come from
block testbenches of the reference with its DAC and of each stage (vga24/blocks.py), and the
measurements that the testbenches print. The model testbench builds the model at each corner
and compares it with the extracted macro at the trim code that the procedure returns.

## Results

| Figure | tt | Worst corner | Row | Limit | State | Made from |
|---|---|---|---|---|---|---|
| mu_min | 1.065 | 1.049 (ss, -40 C) | stability, stability_temperature_tt, _ss, _ff | at least 1 | met | extracted |
| mu_cm_min | 1.085 | 1.069 (ss, -40 C) | stability_common_mode, and _tt, _ss, _ff | at least 1 | met | extracted |
| headroom_mv | 251.3 | 101.9 (ss, 125 C) | headroom, headroom_probes (32 probes read at every point) | at least 80 mV | met | extracted |
| growth | 0.0013 (-40 C) | 0.0013 (tt, -40 C) | kick_growth, kick_growth_ring | at most 0.3 | met | extracted |
| decay | 0.035 (125 C) | 0.048 (ss, -40 C) | kick_decay | at most 0.5 | met | extracted |
| gain_db (trimmed) | 14.48 | 13.03 (ff, -40 C) | gain_trimmed | 12 to 16 dB | met | extracted |
| gain_db (trimmed, 1.08 and 1.32 V) | 13.96, 13.96 | 13.71 (ff, 1.32 V) to 15.00 (ff, 1.08 V) | gain_trimmed_supply | 12 to 16 dB | met | extracted |
| gain_db (trimmed, 12 samples) | 13.76 to 15.25 at -40 C, 14.20 to 14.81 at 125 C | 15.25 (sample 12, -40 C) | gain_trimmed_mismatch | 12 to 16 dB | met | extracted |
| reference_ratio (12 samples) | 0.955 to 1.054 | 1.054 (sample 9) | reference_mismatch | 0.94 to 1.06 | met | extracted core, schematic reference |
| gain_untrimmed_db | 13.96 | 9.28 (ss, 125 C) to 15.09 (ff, 125 C) | gain_untrimmed | printed | | extracted |
| range_db | 17.21 | 16.55 (ss_hot) | gain_range | at least 15 dB | met | extracted |
| band_db | -8.96 | -10.20 (ss, -40 C) | band | at least -3 dB | open | extracted |
| steps_monotonic | 1 | 1 | gain_steps_monotonic | stretch | met | extracted |
| nf_db | 7.87 | 10.73 (ss_hot) | noise_figure | at most 8 dB | open at ss_hot | extracted |
| nf_db (-40, 27 and 125 C) | 6.67, 7.87, 9.56 | 10.73 (ss, 125 C) | noise_figure_temperature | at most 8 dB | open at 125 C on every part and on ss at 27 C | extracted |
| nf_db (1.08 and 1.32 V) | 8.10, 7.99 | 8.59 (ss, 1.08 V) | noise_figure_supply | at most 8 dB | open on tt at 1.08 V and on ss | extracted |
| settle_ns | 56.9 | 69.7 (ss_cold) | wake_up | at most 200 ns | met | extracted |
| off_db (wake) | -102.2 | -97.6 (ss_hot) | wake testbench check | under -20 dB | met | extracted |
| gain_db (wake) | 14.47 | 13.02 (ff_cold) | function_tt, function | 12 to 16 dB | met | extracted |
| idd_ma | 12.99 | 13.03 (ff_cold) | supply_current | at most 20 mA | met | extracted |
| idd_ma at 125 C | 16.15 | 18.12 (ff, bcs, 1.32 V) | printed by the idle testbench for the power_down_current row | at most 20 mA | met | extracted |
| ipd_ua | 0.785 (125 C) | 2.941 (ff_cold, 125 C) | power_down_current | at most 5 uA | met | extracted |
| iref_ratio | 0.99999 | 0.99999 (tt) to 1.00000 | startup | 0.9 to 1.1 | met | extracted core, schematic reference and DAC |
| gain_error_db | 0.011 | 0.015 (ff_cold) | model_gain | at most 1 dB | met | model and extracted |
| p1db_dbm | -14.9 | -16.1 (ss_cold) | model_p1db | stretch, at least -22 dBm | met | model |
| core mu_min | 1.065 | 1.049 (ss_cold) | core_stability (signoff/vga_core.toml) | at least 1 | met | extracted |

"Extracted" figures simulate the core extracted from its layout (build/vga_core.gds,
capacitance only) inside the macro, whose coils, resistors, capacitors, reference and DAC are
simulated from their schematics. tt is 1.2 V and 27 C unless a temperature or supply is given,
and ss at -40 C is the ss_hot and ss_cold corners' common point. Every figure is from run L,
`signoff run signoff/vga24.toml` on commit 087cd63 (2026-12-24, on 8 cores, 41.5 minutes by
itself), except core mu_min, which is from run K, `signoff run signoff/vga_core.toml` inside the
clean-clone CI run of commit b6896df; the core has changed only in comments since, and the
clean-clone CI run of commit d0a3c9a ended SIGNOFF PASS on it again. Run L ended with only the
pending rows failing (band and the three noise rows) and its three circuit faults caught; it
also reported gain_trimmed_mismatch, met, as still pending, and that row has left the list.
The clean-clone CI run of commit d0a3c9a printed the same figures for the rows it shares with
run L and took 41 minutes. Since then the planted faults are aimed at one point each and the
stab testbench no longer reloads its deck for each code (Design failures, CI over its ceiling
with the matched reference). The clean-clone CI run of commit ea478ae on 8 cores with an empty
HOME took 40 minutes on this machine (the macro's spec check 2320 s, its faults 66 s, the
core's spec check 260 s), ended SIGNOFF OPEN for vga24 with only the pending rows failing and
SIGNOFF PASS for vga_core, with the same figures as run L. The commit after it changes
documents only.

The trimmed gain at a sign-off corner is the trim table's own entry, because the table is
generated on the process corners that CI judges, so those rows prove little about the
procedure. The twelve mismatch samples and the crossings (doc/crossings.rst) are the dies the
table was not built on; the samples hold 12 to 16 dB, and the crossings' misses stand in
signoff/pending.

The rows still open, with their best figures and attempts, are in signoff/pending, which CI
prints. The datasheet (doc/datasheet.rst) gives the same figures with the model's beside the
transistors', the power-down current by block and the plots.

The drawn core (doc/vga_core.png) is 156.39 um by 42.80 um. `signoff run signoff/vga_core.toml`
judges its DRC, LVS, extraction and the core_stability row.

## Getting started

On a machine with ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout, Magic, Netgen and
`signoff`, the first command installs the Python packages that the project imports and builds
the core, and the second runs what CI runs:

```
python3 -m pip install -r requirements.txt && make
make test
```

## Commands

| Command | What it does |
|---|---|
| `make` | draws and extracts the core, rebuilds the trim table from it and compares it with the committed one, compiles the Python and validates the sign-off configuration |
| `make layout` | draws the core into build/vga_core.gds (never committed) |
| `make picture` | redraws doc/vga_core.png |
| `make bias` | the bias block testbench over process, temperature and supply |
| `make share` | the stage-2 share testbench (dumps present and removed, 24 GHz) |
| `make crossings` | each block's shortest testbench at the crossings of the specification's ranges, into doc/crossings.rst |
| `make sim` | runs the trim, stab, idle and model testbenches at tt and prints their figures |
| `make compression` | the extracted macro's input 1 dB compression at tt, one 24 GHz transient per level, into data/compression.csv (about 50 minutes on three cores) |
| `make plots` | redraws the datasheet's plots in doc/ from its own runs, the wake testbench among them (about 20 minutes) |
| `make leakage` | the power-down current of each block at 125 C |
| `make noise` | the added noise at 24 GHz split by element at tt and ss_hot, at the trimmed code, into data/noise_split.csv |
| `make test` | what CI runs: `make`, the unit tests and `signoff run` on signoff/vga24.toml and signoff/vga_core.toml (CI runs it with `make -j4`, so that the table check, the unit tests and both sign-off runs share the cores) |
| `make tables` | regenerates the gm/ID tables (data/gmid) into build/gmid |
| `make trim-table` | regenerates data/trim_table.csv |

## Tools

- `signoff`, the project's sign-off. It runs the testbenches at the corners of the locked limits
  (signoff/vga24.limits.toml and signoff/vga_core.limits.toml, copies of the shared lock), holds
  each figure to them, and for the drawn core runs DRC, LVS and extraction. Its last line is
  the verdict, and only SIGNOFF PASS is signed off. Open items are listed in signoff/pending,
  which CI prints.
- gdstk and KLayout (the PDK's DRC), Magic and Netgen (extraction and LVS), through signoff.
- ngspice 45 with the OSDI models of the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- Python 3.11 with the packages of requirements.txt.

The macro has no logic: the static gates that drive the gain and trim switches are transistors
of their analog blocks. There is therefore no SystemVerilog, no OpenROAD flow and no logic fault.

## Documents

doc/datasheet.rst (pins, operation, figures, the model, power-down current by block, layout
and known limits), doc/design_review.rst, doc/failures.rst, doc/coil.rst, doc/bias.rst and
doc/crossings.rst.
