# dowsefilter

dowsefilter is a continuous-time biquad for the receive channel of an inductive proximity sensor on IHP SG13G2. It selects the 500 kHz carrier of the sense coil and gives high-pass, band-pass and low-pass outputs at once. It is a voltage-mode filter built around one voltage differencing gain amplifier (VDGA), with sg13_hv devices only, on one 3.0 to 3.6 V supply from -40 to 105 C. The topology is that of "Dual-mode multifunction filter realized with a single voltage differencing gain amplifier (VDGA)", section 3.1, with the input current removed.

f0 is trimmed through the common bias. A tuning loop holds the gm of four replicas at 1/(4 R_ref) and biases all 24 signal slices from the same bank. Each replica device is an array of the slice's own device, so its mismatch is small while its gm law stays the slice's. A 5-bit code picks one of 32 tap pairs of a fixed rppd and rhigh string for the replicas' inputs, so R_ref follows a near-geometric law with no switch resistance in it, every transconductance follows R_ref, and only R_ref*C and R1*C set f0. R1eff = R1 + 1/gmC is 70% 1/gmC, which follows the trim too, so Q holds near its ratio value over the trim range with no trim switch in the filter's loop. LP's gain, (1 + gmC R1) C1/C3, does follow the trim, so C3 is a bank that the same code switches, outside the loop. Q of 0.5, 1 and 5 is set by the count of gmC slices and R1's segments, in proportion. A resistor Rz of R_ref's mix in series with C2 cancels the slices' mirror lag at every Q setting, and Cb across R1 cancels the lag of node w.

```
 coil model -- in --||C1--+-- hp (n) --[gmA -]      gmA + -- vcm
                          |               +-- bp (z) --Rz--||C2-- vss
                          +--R1--+             |
                                 |          [gmB]---- lp (x) --||C3-- vss
                                 |             |        +-- lp_servo (PI, to vcm)
                                 +-- w --------+--[gmC as 1/gmC]      Cb across R1
 tuning: bias_core, gm_tune (integrator, bank), ref_taps (R_ref), 4 replicas    vcm_buffer -- vcm
 q_decoder: qsel[1:0], trim[4:0] -> R1 bypass, gmC slice enables, tap selection, C3 bank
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

Every figure below comes from one `signoff run signoff/dowsefilter.toml`, in the clean-clone CI run of commit d43c722 (the commit after it changes documents and a schematic's annotation alone), in which gm_slice (the 24 signal slices) is simulated from its extracted layout and every other block, the replica cell and the tap string among them, from its schematic; signoff's table calls these figures schematic because the other blocks are. The register's rows come from Icarus and from the OpenROAD flow in the same run, and the model's row sets the model against the extracted slice. "pending" marks a row that is not met, and signoff/pending gives the reason. The corners are those of the specification (typical: tt, 3.3 V, 27 C; slow_cold and slow_hot: ss, 3.0 V, wcs passives, -40 and 105 C; fast_cold and fast_hot: ff, 3.6 V, bcs passives, -40 and 105 C).

| Row | Limit | Result | Worst | Status |
|---|---|---|---|---|
| f0 at Q=1, trimmed (f0_trimmed) | 485 to 515 kHz | 489.3 to 495.2 kHz (codes 27, 18 and 5) | slow_hot | met |
| Q at Q=1, trimmed (q_at_q1) | 0.88 to 1.12 | 0.985 to 1.020 | fast_hot | met |
| sigma Q/Q at Q=5 (q5_sigma) | at most 4% | 4.92% over 30 samples (Q 4.71 to 5.76) | typical | pending: missed |
| LP offset sigma (lp_offset_sigma) | at most 3 mV | 1.46 mV over 30 samples | typical | met |
| BP noise at Q=1, 1 kHz to 5 MHz (bp_noise) | at most 250 uV | 171.3 uV | typical | met |
| BP THD at Q=1, 100 mV at f0 (bp_thd) | at most -30 dB | -54.6 to -57.4 dB | fast_cold | met |
| supply current (supply_current) | at most 180 uA | 134.6 uA at Q=0.5, 104.7 to 134.6 over the Q settings | typical | met |
| BP PSRR at 100 kHz (bp_psrr, stretch) | at least 40 dB | supply to bp against vcm (output-referred), 48.0 to 49.6 dB; divided by the BP gain at 100 kHz (input-referred) it falls below 40 dB, 35.3 dB at typical | fast_cold | met output-referred, missed input-referred |
| untrimmed f0 (f0_untrimmed, stretch) | 375 to 625 kHz | 404.1 to 618.0 kHz | fast_cold | met |
| BP gain from the coil drive (bp_transient) | at most 0.5 dB | 0.18 dB | typical | met |
| HP, BP, LP against the ideal at the corners' codes (response) | at most 1 dB | 0.39 to 0.90 dB (BP at 1.94 MHz at the slow corners) | slow_hot | met |
| bias start-up at the corners' codes (bias_startup) | at most 20 us | 5.8 to 17.7 us | slow_hot, 100 us ramp | met |
| vcm buffer phase margin (vcm_buffer_pm) | at least 60 deg | 95.0 to 109.7 deg | fast_hot | met |
| LP servo phase margin (lp_servo_pm) | at least 60 deg | 70.0 to 85.3 deg, worst over both modes and the fade, C3 at code 31 | fast_hot | met |
| tuning loop phase margin, broken in the bank's gate line (tune_loop_pm) | at least 60 deg | 69.3 to 85.4 deg, worst of codes 0, 18, 31 and the corner's own (code 0 everywhere) | fast_cold | met |
| model f0 against the transistors, Q=1 (model_f0) | at most 2% | 0.09 to 0.17% (model against extracted slice) | fast_hot | met |
| register testbench failures (logic_bench) | 0 | 0 of 114 checks (Icarus) | one corner | met |
| unknown outputs after reset (logic_reset) | 0 | 0 of 202 checks (Icarus) | one corner | met |
| register setup slack, slow and fast, 5% derate (flow_setup_slack) | at least 0 ns | 38.95 ns (OpenROAD, routed) | slow | met |
| register hold slack, slow and fast, 5% derate (flow_hold_slack) | at least 0 ns | 0.22 ns (OpenROAD, routed) | fast | met |
| register route and DRC violations (flow_violations) | 0 | 0; the kit's chip-level density rules are waived, see below | | met |
| Q=5 ring-down at code 18 (q5_ringdown, own) | 4 to 6 | 4.37 to 5.61 | slow_cold | met |
| LP settling after power-up (lp_settle, own) | at most 1000 us | 354 to 799 us | slow_cold | met |
| sb loop phase margin at code 18 (sb_loop_pm, own) | at least 60 deg | 60.9 to 69.1 deg | fast_cold | met |
| one slice's gm sigma/mean, main output (slice_gm_sigma, own) | at most 3% | 2.68% | typical, 30 samples | met |
| f0 at Q=0.5, trimmed (f0_q05, own) | 475 to 525 kHz | 510.1 to 516.1 kHz | fast_cold | met |
| Q at Q=0.5, trimmed (q_at_q05, own) | 0.44 to 0.56 | 0.478 to 0.492 | fast_cold | met |
| f0 at Q=5, trimmed (f0_q5, own) | 475 to 525 kHz | 478.8 to 482.8 kHz | fast_hot | met |
| Q at Q=5, trimmed (q_at_q5, own) | 4 to 6 | 3.90 to 7.17 | slow_cold and fast_hot | pending: missed |
| f0 step through the co-simulated register, code 18 to 31 at Q=5 (trim_step_cosim, own) | at most 3% | 0.04% (478.8 to 632.5 kHz) | typical | met |

The model's Q at Q=1 lies within 0.03 to 0.32% of the transistors' (a figure of the project's own, with no limit). The flow's violation count leaves out the kit deck's 15 global and 800 um-window density and fill-coverage items, which the chip's own fill meets and a 130 um block cannot. This is a waiver, and the flow script prints those items on a line of their own.

The slice's own configuration, `signoff run signoff/gm_slice.toml`, passes: DRC zero, LVS match, extracted gm at 0.5 uA of bias 2.92 to 4.45 uS over the five corners, and the planted layout fault caught by LVS. The project's kit-rule script (scripts/kit_rules.py) measures LU.b and the wide-metal spacing rules on the slice's GDS and finds no violation.

The whole CI run (`.ci/run` on a clean clone of d43c722 with an empty HOME: pytest, the kit-rule script, both sign-off runs) took 69.2 minutes on 8 cores, over the 30 minutes that CI aims at: the dowsefilter configuration's benches took 34.6 minutes and its planted faults 34.1, nearly all of that the model bench under the gmA fault, whose tuned-slice deck settles the tuning loop by ngspice's transient at four of the five corners. It ended SIGNOFF OPEN for dowsefilter, with q5_sigma and q_at_q5 open, and SIGNOFF PASS for gm_slice. Its three planted faults in the dowsefilter configuration were caught: the register's reset code typed in hex by the testbench (6 failures), the vcm buffer's Miller capacitor ten times too small by vcm_buffer_pm (38.5 deg at fast_cold), and a gmA slice with swapped inputs by model_f0 (13.15 to 13.36% at every corner). `make filter` was not run again on this revision; on the revision before the tap string it took 1.5 minutes on a clean clone, layout and extraction included.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| gm_slice | xschem/gm_slice.sch, layout/gm_slice.tcl | unit cross-coupled n/p quad with level shifters, mirrored output, second output, enable; drawn in Magic by the script, 92 by 77 um |
| vdga | spice/vdga.spice | gmA (9 slices), gmB (5, second output to lp), gmC (10, 5 or 1 enabled) |
| bias_core | xschem/bias_core.sch | constant-gm reference on a fixed rppd Rb, with start-up: I_r and the currents of vcm_buffer and lp_servo |
| gm_tune | xschem/gm_tune.sch | the tuning loop less its replicas and R_ref: I_r copies, the loop that holds sb, integrator with clamps that also feed its input, bias bank of 28 outputs |
| gm_replica | xschem/gm_replica.sch | replica slice, each device a k-parallel by k-series array (k of 1 to 3) of the slice's own device, always on, schematic with estimated wire loads |
| ref_taps | xschem/ref_taps.sch | R_ref: an rppd and rhigh string with 32 tap pairs about vcm, picked by a tree of transmission gates on the trim bits |
| tuning | spice/tuning.spice | bias_core, gm_tune, ref_taps, four gm_replica cells and the reference divider at the tap string's midpoint |
| r1_string | xschem/r1_string.sch | R1's rppd segments with the Q=0.5 and Q=1 bypass switches |
| c3_bank | xschem/c3_bank.sch | C3: a fixed cap_cmim and five binary-weighted ones switched to vss by the trim bits, so that LP's gain does not follow the code |
| q_decoder | xschem/q_decoder.sch | static decode of qsel and buffered trim bits |
| vcm_buffer | xschem/vcm_buffer.sch | filtered rhigh divider and two-stage Miller follower |
| lp_servo | xschem/lp_servo.sch | PI DC servo that holds lp at vcm |
| dowsefilter | spice/dowsefilter.spice | the top, with C1, C2 with Rz and Cb as cap_cmim, and c3_bank |
| control_register | rtl/control_register.sv | core-side register for trim and qsel, outside the IP, driving its pins through the chip's level shifters |

The leaf schematics are typed out by the Python file of the same name in xschem/ (its device table holds the sizes and their reasons), and a test checks that each committed .sch is what its table types out.

## Running it

The sign-off tool `signoff` is a tool this project needs: `signoff run` judges every configuration in signoff/ and prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. ngspice 45, xschem, Magic, KLayout with its Python module ($PYTHON_EXE), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, the ihp-sg13g2 kit under $PDK_ROOT and Python 3 with the packages in requirements.txt are needed too.

On a fresh machine:

```
make filter     # the whole filter at the typical corner: f0, Q, code, THD and output gains
make test       # pytest, the kit-rule script, signoff run on each configuration, signoff/pending
make crossings  # each block's shortest bench at the corners' crossings, outside CI
make nodesets   # the benches' nodesets from the typical operating points, after a circuit change
make trimyield  # 30 mismatch samples a slow and fast corner, each trimmed on its own f0 and started, outside CI (about an hour)
make layout     # gm_slice's layout into build/layout (make layout-png for its picture)
make logic      # the register's testbench, reset test and OpenROAD flow
make plots      # the datasheet's curves into doc/plots, from the benches they plot
make model_records model_residue records_tran   # the records in doc/records and the trim law's residue
```

Both targets first install the Python packages of requirements.txt and build the netlists and the slice's layout, and `make filter` says what it runs as it goes. `.ci/run` checks that the tools are there and runs `make test` from a clean build. The Python packages that the plots import (matplotlib) are in requirements.txt, so every target installs them.

## Documents

- doc/datasheet.rst: pins, operation, the control register, the trim procedure, the error budget, every figure with its run, and the main curves.
- doc/records: the records that take longer than CI, each with the command that wrote it.
- doc/design_review.rst: the review's findings on the architecture, each with the row or run that covers it.
- doc/design_notes.rst: each failure met while designing, with its cause and fix.
