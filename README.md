# dowsefilter

dowsefilter is a continuous-time biquad for the receive channel of an inductive proximity sensor on IHP SG13G2. It selects the 500 kHz carrier of the sense coil and gives high-pass, band-pass and low-pass outputs at once. It is a voltage-mode filter built around one voltage differencing gain amplifier (VDGA), with sg13_hv devices only, on one 3.0 to 3.6 V supply from -40 to 105 C. The topology is that of "Dual-mode multifunction filter realized with a single voltage differencing gain amplifier (VDGA)", section 3.1, with the input current removed.

f0 is trimmed through the common bias. A 5-bit code sets the rppd ladder of a constant-gm core, so every transconductance follows it. R1eff = R1 + 1/gmC is 70% 1/gmC, which follows the trim too, so Q holds near its ratio value over the trim range with no trim switch in the signal path. Q of 0.5, 1 and 5 is set by the count of gmC slices and R1's segments, in proportion.

```
 coil model -- in --||C1--+-- hp (n) --[gmA -]      gmA + -- vcm
                          |               +-- bp (z) --||C2-- vss
                          +--R1--+             |
                                 |          [gmB]---- lp (x) --||C3-- vss
                                 |             |        +-- lp_servo (PI, to vcm)
                                 +-- w --------+--[gmC as 1/gmC]      Cb across R1
 bias_core: constant-gm on the trimmed Rb ladder, one current per slice    vcm_buffer -- vcm
 q_decoder: qsel[1:0], trim[4:0] -> R1 bypass, gmC slice enables, ladder switches
```

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | one supply |
| in | input | at most 200 mV peak at Q=0.5, 100 mV at Q=1, 4 mV at Q=5 | coil signal, AC-coupled by C1 |
| hp, bp, lp | output | vcm plus the signal | each drives the next stage's gate, 50 fF |
| vcm | output | vdd/2 | signal ground for the next stage, 100 fF |
| trim0 to trim4 | input | 0 / vdd CMOS, static | f0 code, f0 rises with the code, 18 is nominal |
| qsel0, qsel1 | input | 0 / vdd CMOS, static | 00 Q=1, 01 Q=0.5, 10 Q=5, 11 decoded as Q=1 |

The input limits keep w, the largest internal swing, within 100 mV.

## Results

Every figure below comes from the schematic (no block is drawn yet), with the kit's junction areas and estimated wire loads, from the sign-off run named in the last column. "pending" marks a row that is not met yet, and signoff/pending gives the reason.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| f0 at Q=1, trimmed (f0_trimmed) | 485 to 515 kHz | 427.5 to 524.0 kHz, 497.4 at typical | worst slow_hot | pending: missed at slow_hot, slow_cold, fast_cold |
| Q at Q=1, trimmed (q_at_q1) | 0.88 to 1.12 | 1.090 to 1.132, 1.105 at typical | worst slow_hot | pending: missed at slow_hot |
| sigma Q/Q at Q=5 (q5_sigma) | at most 4% | 3.25% | typical, 30 samples | met |
| LP offset sigma (lp_offset_sigma) | at most 3 mV | 5.70 mV | typical, 30 samples | pending: servo wind-up |
| BP noise at Q=1, 1 kHz to 5 MHz (bp_noise) | at most 250 uV | not measured | typical | pending: no operating point |
| BP THD at Q=1, 100 mV at f0 (bp_thd) | at most -30 dB | -59.5 to -42.3 dB | worst slow_hot | met |
| supply current (supply_current) | at most 180 uA | 116.1 uA at Q=0.5, 97.1 at Q=1, 81.9 at Q=5 | typical | met |
| BP PSRR at 100 kHz (bp_psrr, stretch) | at least 40 dB | 44.4 to 46.5 dB | worst slow_cold | met |
| untrimmed f0 (f0_untrimmed, stretch) | 375 to 625 kHz | 372.6 to 646.7 kHz | worst fast_cold | missed |
| BP gain from the coil drive (bp_transient) | at most 0.5 dB | 0.33 dB | typical | met |
| HP, BP, LP against the ideal (response) | at most 1 dB | not measured | every corner | pending: no operating point |
| bias start-up from zero (bias_startup) | at most 20 us | 0 to 9.9 us | worst slow_hot, 1 us ramp | met |
| vcm buffer phase margin (vcm_buffer_pm) | at least 60 deg | 83.2 to 96.3 deg | worst fast_hot | met |
| LP servo phase margin (lp_servo_pm) | at least 60 deg | 92.4 to 107.4 deg | worst slow_hot | met |
| model f0 against the transistors (model_f0) | at most 2% | not built | | pending |
| logic bench, reset test and flow rows | | not built | | pending |
| Q=5 ring-down at code 18 (q5_ringdown, own) | 4 to 6 | 4.58 to 5.19 | every corner | met |
| one slice's gm sigma/mean (slice_gm_sigma, own) | at most 3% | 2.82% | typical, 30 samples | met |
| f0 at Q=0.5, trimmed (f0_q05, own) | 475 to 525 kHz | 429.8 to 521.7 kHz | worst slow_hot | pending |
| Q at Q=0.5, trimmed (q_at_q05, own) | 0.44 to 0.56 | 0.534 to 0.559 | worst slow_hot | met |
| f0 at Q=5, trimmed (f0_q5, own) | 475 to 525 kHz | 435.4 to 526.3 kHz | worst slow_hot | pending |
| Q at Q=5, trimmed (q_at_q5, own) | 4 to 6 | 4.36 to 6.41 | worst fast_hot | pending |

The run was `signoff run signoff/dowsefilter.toml` on this commit's schematics, at the five corners of the specification (typical: tt, 3.3 V, 27 C; slow_cold and slow_hot: ss, 3.0 V, wcs passives, -40 and 105 C; fast_cold and fast_hot: ff, 3.6 V, bcs passives, -40 and 105 C). Its verdict is SIGNOFF OPEN: every failing row is in signoff/pending. The same run in a clean clone under .ci/run took 24 minutes on 8 cores. Trim codes picked by the calculator: 20 at typical, 31 at both slow corners, 3 at both fast corners.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| gm_slice | xschem/gm_slice.sch | unit cross-coupled n/p quad with level shifters, mirrored output, second output, enable |
| vdga | spice/vdga.spice | gmA (9 slices), gmB (5, second output to lp), gmC (10, 5 or 1 enabled) |
| bias_core | xschem/bias_core.sch | constant-gm core with start-up, 5-bit rppd Rb ladder, 26 current outputs |
| r1_string | xschem/r1_string.sch | R1's rppd segments with the Q=0.5 and Q=1 bypass switches |
| q_decoder | xschem/q_decoder.sch | static decode of qsel and buffered trim bits |
| vcm_buffer | xschem/vcm_buffer.sch | filtered rhigh divider and two-stage Miller follower |
| lp_servo | xschem/lp_servo.sch | PI DC servo that holds lp at vcm |
| dowsefilter | spice/dowsefilter.spice | the top, with C1, C2, C3 and Cb as cap_cmim |

The leaf schematics are typed out by the Python file of the same name in xschem/ (its device table holds the sizes and their reasons), and a test checks that each committed .sch is what its table types out.

## Running it

The sign-off tool `signoff` is a tool this project needs: `signoff run` judges every configuration in signoff/ and prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. ngspice 45, xschem, the ihp-sg13g2 kit under $PDK_ROOT and Python 3 with the packages in requirements.txt are needed too.

On a fresh machine:

```
make filter     # the whole filter at the typical corner: f0, Q, code, THD and output gains
make test       # pytest, then signoff run on each configuration, then signoff/pending
```

Both targets first install the Python packages of requirements.txt. `.ci/run` checks that the tools are there and runs `make test` from a clean build. `make plots` writes the datasheet's plots into doc/plots (it needs matplotlib).

## Documents

- doc/datasheet.rst: operation, trim, figures and error budget.
- doc/design_review.rst: the review's findings on the plan, each with the row or run that covers it.
- doc/design_notes.rst: each failure met while designing, with its cause and fix.
