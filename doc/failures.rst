Design failures
===============

Each entry gives what failed, the cause and the fix. Figures are from the first-cut
schematic at tt with ideal stand-in currents for vga_bias and vga_trim, unless the entry
says otherwise.

Cascode bias set by a triode device
-----------------------------------
The first vcas generator stacked a diode at the cascode density over an NMOS with its gate
at the replica's gate. Its drain voltage is set only by the small difference in output
conductance, so vcas came out at 1.74 V with 0.4 um and 0.77 V with 0.6 um, leaving the CS
drains at 0.06 V. The lower device was replaced by an rppd, so that vcas is one cascode
VGS plus icas times a fixed resistor.

Slow common-mode relaxation of the cascode gates
------------------------------------------------
With 20 uA through 8.3 kohm and 0.3 pF of decoupling on each cascode-gate line, a
common-mode kick on the cascode gates relaxed with a time constant near 4 ns, so the kick
growth figure reached 0.45 (stage 1) and 0.63 (stage 2) against the 0.3 limit. Nothing
rang, but the node was too slow to prove the loop damped. icas is now 100 uA into a 2 um
diode over 1.7 kohm, the gate coils of both stages return to that node directly, and the
node carries no decoupling, so it sits near 3 kohm and 0.15 pF. Growth fell to 0.08.

Output port negative resistance near 35 GHz
-------------------------------------------
With a 300 ohm shunt across the stage-2 gate coils, the output port showed ``|S22|`` up to 1.16
between 32 and 37 GHz and the least mu was 0.82. The boosted cascode presents negative
resistance at its drain above the gate-coil resonance. The shunt was lowered to about
110 ohm, which costs 0.7 dB of gain and lifts the least mu above 1.1.

Input negative resistance at minimum gain
-----------------------------------------
After stage 1 was widened to 76 um for noise, the input showed a few ohm of negative
resistance at 24 GHz (``|S11|`` 1.04 at code 111, mu -1.56). Cgd of the CS device couples the
boosted cascode's source impedance back to the gate. The 10 kohm gate bias resistors of
stage 1 could not hold it, and 600 ohm can, for 0.2 dB of noise figure.

Noise figure of the first cut
-----------------------------
The first cut, with equal 50 um stages, gave 9.9 dB at tt, with most of the noise from the
stage-2 cascodes, whose gate coil is damped hard, and from stage 1's own channel noise.
Raising stage-1 gain (0.5 kohm load shunt) gave 9.1 dB. Widening stage 1 to 76 um at the
same density, with 1.5 times its current, gave 8.0 dB before the input shunt and 8.2 dB
after it. Later attempts are under Noise figure of the landed core and signoff/pending.

Floating substrate pin in a scratch deck
----------------------------------------
An rppd whose body pin went to an undriven node made the operating point singular.
ngspice then fell back to a transient operating point and, in one run, did not finish
within ten minutes. Every kit resistor in the macro takes vss as its body.

Envelope gain 1 dB short in the wake transient
----------------------------------------------
The first wake run gave 12.98 dB from the settled envelope against 14.01 dB from AC at the same
codes, so the command refused it. Gear integration at 2 ps steps damps the resonant tanks
numerically. The wake and kick testbenches now integrate with the trapezoidal rule, and the
envelope then came within 0.25 dB of AC.

Held gain low at -40 C
----------------------
With rhigh taking about 45% of the reference resistor, the current rose 2.3 times from -40 to
125 C and the gain held from the 27 C trim fell to 10.9 dB at tt and -40 C. Cutting the rhigh
share to a quarter gave 12.2 dB, and to 8% gave 12.3 dB, so the cold loss is not only the
reference's slope. The row was met once R became all rppd and the trim table covered the
temperature range (see Gain far more sensitive to current than budgeted).

Supply current over the limit
-----------------------------
At trim 15 the macro draws 23.0 mA at tt and 25.0 mA at ss_hot against 20 mA. Widening stage 1
for noise, with its current, and the smaller rhigh share, which raised iref to 37 uA at tt, both
added to it. The row was met after the stage currents were cut, and the present design draws
13.6 mA at ff_cold (see the README's results).

Tanks detuned by the drawn wiring
---------------------------------
The schematic carried 5 to 8 fF of estimated wiring on each core net. The extraction gave 25 to
35 fF on the RF nets and 92 fF on each stage-2 CS drain, where the dump rows run beside the vdd
rails. Both load tanks moved down to about 21.5 GHz and the maximum gain at 24 GHz fell from
14.9 dB to -1.5 dB at tt, trim 6, because the boosted stages are narrow. The load coils, which
lie outside the core, were re-centred on the extracted netlist (0.28 to 0.22 nH and 0.40 to
0.29 nH), and they must follow any change of the drawn core.

Input negative resistance at fast, cold corners
-----------------------------------------------
With 3 um neutralising capacitors (about 14 fF) in stage 1, the input showed ``|Sdd11|`` just over 1
at 23 to 24 GHz at ff, -40 C and trim codes 13 to 15, and mu fell to -1.68. Cgd of each CS device
carries the boosted cascode's source impedance back to the gate. 4.75 um capacitors closed it
on the schematic, with a window from about 4.5 to 5 um. On the extraction the window closed:
5.25 um left the instability at ff, -40 C and 5.75 um over-neutralised stage 1, which then rang
near 37 GHz at ss, 125 C (mu -4.5). 5.6 um capacitors with the stage-1 gate bias resistors cut
from 3 kohm to 1 kohm pass at tt, ss, 125 C and ff, -40 C.

Noise figure with a light stage-1 gain
--------------------------------------
The first resize (80 um stages at 2.2 mA, stage-1 load shunt 600 ohm) gave 8.8 dB at tt in a
scratch netlist: the source was only 14% of the output noise, the stage-1 CS devices 23%, the
stage-1 cascodes 18% and the stage-2 cascodes 17%. Raising the stage-1 shunt to 3 kohm, so that
stage 1 carries more of the gain, gave 8.0 dB. Narrower CS devices at a higher density gave
7.1 dB but left no headroom at ss, 125 C, trim 15.

Stage 2 near unity gain
-----------------------
With the dumps sized for 17 dB of range, the share testbench found that they cost 5.5 dB of
stage 2 (schematic, before the load coils were set for the extraction), and with a 250 ohm load shunt stage 2 gave about 0 dB. The load shunt was raised to
300 ohm. The dumps' cost stays over the budget, because an off dump loads the CS drain with
about 0.6 fF per um, more than the boosted cascode can recover.

Gain far more sensitive to current than budgeted
------------------------------------------------
The boosted stages are regenerative. From the trim table, their gain moves about 3 dB per dB of
stage current on the extraction, against about 1.5 dB for two plain cascodes, and every spread
is amplified with it. The reference holds the CS gm to 1/R, so the stage current goes as
1/R^2. With a quarter of R in rhigh (1020 to 1700 ohm per square between the bcs and wcs
corners), the held gain at code 6 spread from 7.4 dB (ss) to 21.2 dB (ff) on the extraction at
27 C, beyond what 15 trim steps span, and the steps at low codes reached 0.9 dB. Three attempts
on the reference alone did not close it. A scratch sweep at tt (2026-12-23) split the spread
into 4 dB each way from the resistor corners, 2.9 dB each way from the transistor corners and
0.3 dB from the MIM corners. The fix moved the temperature slope out of the reference: R is all
rppd (10% spread) and the load tanks carry rsil shunts (600 ohm in stage 1, 200 ohm in stage 2,
+3100 ppm/K), which rise when hot and on wcs parts, where the coils' metal and the reference
take gain away. With 44 base units in iref and a supply compensation that makes iref fall with
vdd, the trim table (``make trim-table``, 2026-12-23) gives 11.4 dB (ss) to 16.6 dB (ff) at code
6, within 0.7 dB from -40 to 125 C at a held code, steps of at most 0.60 dB, and every part a code.

Mismatch of the bias chain
--------------------------
Twelve mismatch samples at tt gave a stage-1 CS current spread of 11.4% (sigma) at trim 6: 7.6%
in iref and 5.9% in the replica ratio. Four times the area in the reference's core devices cut
it to 9.8%. A replica of four fingers did not help. The tester's S21 at code 6 then spreads
over about 10 dB, and one sample in twelve was refused by the trim procedure.

Envelope under the AC gain in the wake testbench
------------------------------------------------
The trapezoidal rule tunes a tank low by about (w h)^2 / 12, 0.75% at 2 ps steps, and the narrow
boosted response then read 1.0 to 1.9 dB under the AC gain at the ss corners, so the wake
testbench refused its own runs there. With the rsil-loaded tanks the error at ss, 125 C was
0.46 dB at 1.5 ps steps and 0.31 dB at 1.25 ps, which the testbench uses, at about 60% more
run time than at 2 ps. Since the rule at a fixed step is the bilinear transform, the tone is now
set below 24 GHz by exactly that warping (23.93 GHz at 1.25 ps), and the envelope agrees with AC
within 0.03 dB at every corner.

Slow transistors with fast passives
-----------------------------------
``make crossings`` (2026-12-23, commit c16c55b) found two misses at ss transistors with bcs
passives and 1.08 V, a pairing that no sign-off corner holds. At -40 C the held gain was
10.85 dB, because the rsil load shunts are low on bcs parts and fall further when cold, while
the procedure predicts the drift of an ss or tt part. At 125 C the CS headroom fell to 34 mV,
because R is low on bcs parts and the stage current rises when hot. Neither is fixed yet.

Model stage read with its outputs shorted
-----------------------------------------
The first cut of the model read each stage's transconductance as its short-circuit current
over its gate voltage while the pins drove the macro. Shorting stage 2's outputs changes its
input admittance, because the boosted cascode couples the output back towards the gates, so
the gate voltage of that run was not the one in operation. The model gave 14.71 dB against
15.01 dB from the transistors at tt. The gates are now forced by an AC source through a large
capacitor when the current is read, and held at AC ground when the tank is read, which is the
exact cascade of the stages as two-ports (0.007 dB at tt).

Gain steps from the dump shares alone
-------------------------------------
With the tank read at code 000 only, the model's steps were 3.9, 5.7 and 8.0 dB against 6.9,
7.5 and 8.8 dB from the transistors at tt. The boosted signal cascode's output conductance is
negative and scales with its current, so stage 2's tank impedance falls as the dumps take that
current. The tank is now read at every gain code, and the steps agree within 0.4 dB. What is
left is stage 2's input admittance, which also follows the code while stage 1's tank is read
with stage 2 at 000.

Compression of a transfer that expands first
--------------------------------------------
The pseudo-differential CS pair's DC transfer expands before it compresses, and at ff, -40 C
it had not lost 1 dB at 1.2 V of differential gate drive, so the model bench stopped. The
sweep now takes each gate down to about vss, and a transfer that still holds there is taken as
not limiting the stage. The cascodes' margin above VDSAT then sets the compression point.

A planted model fault that the trim refused
-------------------------------------------
The first planted fault for the model shortened the reference resistor, which the supply and
headroom rows caught. The stage currents rose by a quarter or more, and because the gain moves
about 3 dB per dB of current the trim procedure refused the tt die, so the model testbench
printed no figure there. The planted fault is now a trim DAC whose MSB has half its units,
which leaves codes 0 to 7 alone and lowers the gain of parts that trim to a high code.

Noise figure of the landed core
-------------------------------
The landed core gave 10.49 dB at tt and 13.58 dB at ss_hot. The input coupling capacitors
(0.6 pF) and the source's 50 ohm per side divided the gate voltage to 0.77 of the pin
voltage, and the 1 kohm gate bias resistors added their own noise. A 0.3 nH coil from each
stage-1 gate to vbias1, which resonates the input capacitance and carries the bias, with
1.4 pF of coupling, raised the gate over pin voltage to 0.98 (within 0.4 dB from 22 to 26 GHz)
and gave 6.41 dB at tt, trim 6, in a scratch run of the extracted macro (2026-12-23). That
design gave 20.2 dB at trim 6, far above what the DAC can trim to 14 dB, and the gain had to
come down. Lowering the stage-1 load shunt to an rppd of 270 ohm, which also keeps the ss part
within 0.5 dB from -40 to 125 C at a held code, leaves 7.88 dB at tt and 10.86 dB at ss_hot
at the trimmed codes (run G of the README, commit 7c11872). The input pair alone gives 3.12 dB at tt and
4.43 dB at ss_hot (``make noise``), inside its budget. What is left is stage 2 (39% of the
added noise at tt, 49% at ss_hot) and the stage-1 cascodes (22% and 20%). A coupling capacitor of
7 to 9 um with a 0.2 nH coil gives up to 9 dB of passive voltage gain at the gate and 5.6 to
6.1 dB at tt, but the match then peaks sharply below 22 GHz, so it was not taken.

Noise figure with the gain moved into stage 1
---------------------------------------------
Stage 2 carries about half of the added noise at ss_hot, so the gain was moved into stage 1,
which divides stage 2's noise by its own gain. Scratch AC and .noise runs of the extracted macro
(2026-12-24, code 000, trim codes 0, 6 and 15) changed the two load shunts only:

1. Stage-1 shunt 600 ohm (rppd), stage-2 shunt 130 ohm (rsil). The noise figure at ss_hot, trim
   15, fell from 10.86 to 9.57 dB and at tt, trim 6, from 8.2 to 7.02 dB, but the range at
   ss_hot fell to 14.8 dB, under the specification's 15 dB, and the band to -10.2 dB.
2. Stage-1 shunt 400 ohm, stage-2 shunt 160 ohm. 10.03 dB at ss_hot, with 15.5 dB of range.
3. Stage-1 shunt removed, stage-2 shunt 100 ohm. 8.46 dB at ss_hot, still over the limit, with
   13.7 dB of range, a band of -13.3 dB and 20 dB at tt, trim 6, beyond what the DAC can trim.

A lower stage-2 load lowers the signal that the dumps steer, while the coupling past them sets
the floor at code 111, so the range falls with every step of gain moved forward. The gain moved
2.4 to 2.9 dB per dB of current in each variant. None was taken, and the row stays open.

Narrow band of the landed core
------------------------------
The landed core passed 23.2 to 24.7 GHz within 3 dB, with 22 and 26 GHz 11 to 13 dB down,
because both stages take their gain from regeneration in narrow tanks. Four attempts were
made in scratch AC runs of the extracted macro (2026-12-23, trim 6, code 000), each a change
of the passives around the core, with the input coils and the halved dumps in place.

1. Stagger-tuned tanks, stage 1 at 0.253 nH (near 22.5 GHz) and stage 2 at 0.26 nH (near
   25.5 GHz), loaded by rsil shunts of 280 and 140 ohm. The band at tt was -4.5 dB, but the
   gain fell to 9.3 dB. With the shunts set for Q 6 the stages had too little Gm, and 168 and
   98 ohm shunts left 4.8 dB.
2. All eight passives of the stages (gate coils and their damping, load coils and shunts)
   searched at tt for the band, the gain and the noise. The best point gave 14.8 dB, a band
   of -1.9 dB, 7.1 dB of noise figure, 16.2 dB of range and mu 1.06 at tt, but each stage was
   still regenerative (stage 1 gave 16.1, 10.4 and 4.3 dB at 22, 24 and 26 GHz) and the gain at
   trim 6 spread from 7.7 dB (ss_cold) to 19.6 dB (ff_cold), with a band of -4.6 dB at ff_cold.
   Another point of that search met the band with mu 0.77 at 30 GHz.
3. The input match set for passive gain (1.3 to 1.5 at the gate) and the passives searched at
   tt and ss_hot together. The best point gave a band of -2.8 dB at tt and -3.9 dB at ss_hot,
   and 14.7 dB of range at tt and 13.9 dB at ss_hot, under the specification's 15 dB, because
   the halved dumps lean on stage 2's regeneration for their range.
4. The passives searched at all four corners together, which met the band at trim 6 at every
   corner (-1.3 dB at tt, -2.5 at ss_hot, -0.5 at ss_cold, -2.6 at ff_cold), with the trim DAC's
   units doubled and 38 base units so that its span reached 11.6 dB. The gain at trim 15 then
   reached only 12.1 dB at ss_hot and 12.5 dB at ss_cold, the range fell to 15.1 dB at ss_hot,
   and the band at ff_cold, where the part trims to code 0, was -3.0 to -3.1 dB. Every binding
   row would have lost its margin, so the design was not taken.

The gain moves 2.3 to 2.9 dB per dB of stage current in every attempt, and each stage's Gm at
these currents cannot give 14 dB through two tanks of Q near 6 without regeneration. The
landed tanks were kept, so the band stays open in signoff/pending at about -9 dB. Closing it
needs more Gm per stage (current or width), with the supply budget and the dumps' range set
again, which is a change of the drawn core.

Trim testbench run time
-----------------------
The trim testbench swept all 16 trim codes in one ngspice session at every judged point and
took 2.0 to 2.5 minutes a point, and the 96 points of the mismatch row dominated CI. It now
runs the tester's measurement first, chooses the code, and then simulates only that code and
the reference code in a second run, which must print the same die signature (the reference
current and the stage-1 drain offset, which carry the mismatch draw). A point takes about
30 seconds, with the same figures to the last digit at tt.

Dump row too short for the stage-2 array
----------------------------------------
Halving the dumps in their 10 um units of two fingers (2, 5 and 14, then 2, 6 and 14 units
per side) made the dump row shorter than the stage-2 array, so the right edge of the core, its
vss rail and the output ports fell inside the array, and LVS found outp, cas2p and vss
shorted. Units of 5 um in two 2.5 um fingers (4, 12 and 28 per side) span the array again, but
their lower diffusion brought the gate tracks down beside the control channels, and KLayout's
DRC found nine Metal2 and six Metal3 spacing errors at the dg spines. The row now sits higher
by the fingers' shortfall from 5 um, with its source columns reaching down to the x bus, and
DRC and LVS pass. The tanks moved by under 0.1 dB on the new extraction.

Hot mismatch sample refused by the trim
---------------------------------------
With the rppd stage-1 load shunt the trimmed gain of eleven of the twelve mismatch samples at
tt held 12.78 to 15.69 dB at -40 C and 14.07 to 14.91 dB at 125 C (2026-12-23, commit 691cf91),
but sample 10, whose tester S21 at code 6 is 4.7 dB above tt, was refused by the procedure,
because even code 0 gave 16.6 dB at 27 C. The reference now has 40 base units instead of 44,
so that code 0 reaches 2.3 dB lower, while each part's trimmed current stays about where it
was (tt trims to code 8 instead of 4). Sample 10 now trims to code 0 but rises to 17.72 dB at
-40 C, 3.4 dB above its 27 C gain, and the row stays open. The largest trim step is now
0.61 dB, at code 0 of the ff part.

Sample 10's reference point was run again with the mismatch of one kind of device at a time
(2026-12-24, the present design). With the transistors' mismatch alone its tester S21 is 7.57 dB
against 2.66 dB without it, and the resistors' mismatch moves it by 0.003 dB. The voltage across
the reference resistor is 150 mV against 126 mV, so the reference core carries 19% more current,
from the threshold offset of its short-channel pair. Four times the pair's width at the same
resistor halved the current and still left 14% between the sample and the nominal die. At a
held current the offset over the pair's drop across R does not change with the width, because
both scale as one over the root of the area, so only more current in more area (the attempt of
four times both, 16.04 dB at an earlier design) or a longer pair, which no longer tracks the CS
devices' gm over temperature, would cut it.

Wake-up set by the charge on the bias lines
-------------------------------------------
The output took 120.4 ns at ss, -40 C to settle within 1 dB (run G). A transient of the
extracted macro without the tone (ss_cold, trim 15, 2026-12-24) showed the reference's vbp within
4 mV after 44 ns, but the replica node and both CS gate-bias lines only after 110 ns. The reference
current (about 150 uA) had to bring roughly 7 pF onto those lines: 1.35 pF of decoupling on each,
the 1.4 pF input coupling capacitors through the stage-1 gate coils, and the interstage capacitors
through 10 kohm at the stage-2 gates. With the decoupling cut to 0.35 pF, the feeds to 1 kohm and
the stage-2 gate resistors to 4 kohm, the supply current came within 4.2% of its final value (1 dB
of gain at 2.9 dB per dB) after 69 ns instead of 115 ns. The least mu stayed 1.049 differential
and 1.069 common mode, and the held gain moved by at most 0.2 dB, for which the trim table was
rebuilt. The wake-up is now 57.7 ns at tt and 71.6 ns at ss_cold.

Coarser steps in the wake transient
-----------------------------------
To shorten CI, the wake transient was run at 2.5 ps steps with the tone prewarped for the
trapezoidal rule (ss_cold, 2026-12-24). The rule's truncation-error control then took 1.85 ps
steps (median) instead of 2.5 ps, so the prewarping no longer matched the step, and the 240 ns
record took 33 minutes, no shorter than at 1.25 ps. The testbench keeps 1.25 ps, where every step
after the release is 1.25 ps, with the tone prewarped, and its record ends 120 ns after the release
instead of 230 ns.

CI over its ceiling after the wake change
-----------------------------------------
With the shorter wake record, the stability rows that skip each corner's own temperature and the
kick rows split by trim code only, the clean-clone CI of commit 5179f25 took 42 minutes. signoff
dispatches runs in the order of the rows, locked rows first, so the kick runs started 13 minutes
in, behind the trim, stab, wake, idle, startup and model runs, and their 18 runs of 5 to 6 minutes
shared four cores with the wake transients until those ended 30 minutes in. The table check and
the unit tests, which CI now runs beside the sign-off, slowed the first trim runs as well. Each
kick point is now also split by gain code, 72 runs of about 1.5 minutes that fill the cores as
they free, and the core's own sign-off runs on two cores. The CI of commit b6896df took
38 minutes, with the same figures.

Reference matched by a longer pair
----------------------------------
The first attempt at the 6% budget for the reference current kept K at 8 and lengthened the
pair to 0.5 and then 1 um (scratch runs of the vga_bias block testbench with 12 mismatch
samples, 2026-12-24). The spread narrowed, but the long pair no longer tracks the CS devices:
iref went 0.76 and 1.25 times its 27 C value at -40 and 125 C and the CS gm fell to 0.88 of its
27 C value when cold, against 0.999 and 1.008 with the short pair. The pair's lower gate-source
voltage also put n1 near 0.4 V, which left the start-up injector half on (st a few hundred mV)
so that it, not the pair, set the spread. The short-channel pair stays.

Reference matched by width in one instance
------------------------------------------
Ten times the short pair's width and current at K of 8, drawn as one instance of many fingers,
still left 13.5% between the outer sample and the nominal die. The kit draws its 2 nm length
mismatch once per instance, whatever the width or finger count, so the length term of a single
wide instance does not average down. The pair is now unit instances (36 and 36 PMOS mirror units,
16 and 16 NMOS pair units at K of 32), each with its own draw, and the 12 samples fall within
-3.9 to +4.0% at 27 C and -4.4 to +4.6% at -40 C (σ 2.2%, block testbench, scratch,
2026-12-24), against -29.6 to +20.1% before.

Supply compensation amplifying the pair offset
----------------------------------------------
With the units in place the first unit-instance core still spread more than its pair alone
would (block testbench, scratch, 2026-12-24): the rhigh resistor that injects a
supply-dependent current into R took its share from the pair's own node, so that an offset in
the pair moved the injected current the same way. The injection now
comes through the diode-connected xdc at a lower level, so xrc carries about 19% of R's current
and the pair offset no longer steers it. iref moves by -7 and +5% over rhigh's 1020 and
1700 ohm per square corners with everything else typical (comment in cells/vga_bias.sp).

Slow wake from the first start-up sizing
----------------------------------------
With the larger core the first start-up sizing (a 10 um start-up device and a 1 um injector)
made the wake transient 91.6 ns at ss_cold, against 71.6 ns before, since the injector brought
the larger core's nodes up slowly. The start-up device is back at 2 um and the injector is
4 um, and a supply-current transient of the macro without the tone (ss_cold, trim 14, the
measure that the wake-up note above used) settles within 4.2% after 67 ns against 70 ns with
the previous reference.

CI over its ceiling with the matched reference
----------------------------------------------
The clean-clone CI run of commit d0a3c9a took 41 minutes (2410 s) against the 40 minute ceiling.
The matched reference has 171 devices where the previous one had 59, about 17% more
transistors in every run of the macro, and the spec runs of the macro alone filled the 8 cores
for 36 minutes (run L: 287 core-minutes, of which the kicks 113, the wake transients 92, the
trim runs 34 and stab 24). The three planted faults then ran side by side for 5.4 minutes, each
on two cores: the stability fault on the four points of the stability row, the trim fault on the
twelve points of gain_trimmed, and the kick fault's five kicks, each slowed to over a minute by
the growing ring. Unit instances of the reference's 0.5 um PMOS mirrors were merged four to one
in a scratch variant (the kit's 2 nm length mismatch is 0.4% a unit there), but the redrawn
mismatch samples spread to 5.2% at -40 C in the block testbench, too near the 6% budget to
take, and ngspice's KLU solver ran a stab point 2.5 times slower. Each fault is now aimed at one
point of its row where it is caught, through a project row of that point alone (stability at tt,
the trimmed gain at ss_hot, and the stage-2 cascode-gate kick at tt, gain code 000 and trim 15,
where a new parameter of the kick testbench runs one kick); all three are caught and the faults
take 2.6 minutes. The supply rows no longer repeat ss_hot's points under the name ss_cold.

The clean-clone CI run of commit d3c2382, with the faults aimed at one point each, took
46 minutes on this machine (its sign-off of the macro 43 minutes beside the table check, the
unit tests and the core's sign-off, against 37 minutes for the CI of commit d0a3c9a on the
machine that lands commits). The stab testbench reloaded the whole deck with a reset for each of
its 64 codes, about 1.7 s each; it now sets the code pins by altering their sources' levels,
which each sp's own operating point takes up, and a point takes 43 s instead of 128 s with the
same S-parameters to 1e-8 (tt) and the same least mu at ss_cold. The same change in the kick
testbench, altering the kick sources' waveforms instead of a reset, was tried and not taken:
after the first kick each transient started unsettled (the signal moved by 15 mV before the
kick), so the kick testbench keeps its reset. The clean-clone CI run of commit
ea478ae then took 40 minutes on this machine (the macro's spec check 2320 s instead of 2585 s,
its faults 66 s, the core's spec check 260 s instead of 620 s).
