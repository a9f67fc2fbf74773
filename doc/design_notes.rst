Design notes
============

Each entry is a failure met while building the filter, with its cause and
the fix. Figures are from schematic simulations at the corner named unless an
entry says extracted.

Whole filter
------------

Operating point does not converge
   In the first cut Newton, gmin stepping and source stepping all failed on
   the whole filter at every corner, and ngspice fell back to a transient
   operating point that left the vcm filter uncharged, a dead circuit. Three
   causes were found, in this order. In every gm_slice whose second output
   is switched off, the nodes between the output mirrors and the switch (p2,
   n2) had no DC path, so the matrix was singular from the first iteration.
   Clamps to the rails now hold them while out2 is off. The constant-gm bias
   core, placed in the filter, settled in its zero-current state. It now has
   a start-up pull-up that is always on, so that state is no DC solution.
   With the tuning loop in place Newton failed again as long as R_ref's
   midpoint sat on vcm, and converged at once when it sat on any other
   mid-supply source (typical, scratch runs with an ideal source, a 4 Mohm
   divider and a 100 kohm resistor from vcm: only the last failed). The
   ladder's midpoint now has a divider of its own. The benches state their
   nodesets in one file and stop with an error unless the operating point is
   the working one (vcm between 47 and 53% of the supply, hp, bp and lp within
   50 mV of vcm, supply current 50 to 300 uA), a value that is not a number
   included.

Operating point at the cold corners
   At slow_cold and fast_cold the whole filter's operating point was not
   found in useful time: Newton failed from the benches' nodesets, on about
   forty nodes of the loops, and dynamic gmin stepping stalled near
   8e-9 S for more than 15 minutes. The same decks converged in 20 to 40 s
   at typical, slow_hot and fast_hot; six of the 30 mismatch samples at
   typical fell through to ngspice's transient operating point, which left
   vcm near 6 mV, so their "dead state" was the same failure.

   Cause. Scratch runs at slow_cold, Q=1, found that Newton converged in
   20 s from nodesets on all 631 nodes, taken from a settled 1 ms power-up
   transient, and failed when any one of several groups of them was taken
   back to the bench's values or left unset: the bias core's rb moved by
   12 mV, or the vcm buffer's or the slices' inner nodes unset. Which subsets
   failed was not monotonic, so no small set of nodesets was enough. A
   script listed the nodes of the converged state whose every channel
   terminal belongs to an off device and that touch no resistor: the quad
   source nodes sa and sb of every idle slice (between Mq1 and Mq3, both
   off), the current clamp's mirror diode clb in gm_tune (Mli off, Mld at
   leakage current), and, at Q=0.5 and Q=5, one stack node of the
   decoder's NAND gates. At -40 C their only conductance is leakage,
   orders below gmin, so a small residual at any of them moved Newton far
   off; at 27 C and above the leakage is three orders larger. With either
   the idle slices' sa and sb or clb given a path of its own (1 Gohm, or
   an ideal 2 nA), the failing deck converged in 30 s.

   Fix. Each of those nodes now has a path in the state that left it open:
   Mssa and Mssb hold sa and sb at vss while the slice is off (the drawn
   slice is now 92 by 77 um, DRC 0, LVS match, kit rules pass), Mla feeds
   clb 0.0125 I_r so that Mld stays a biased diode, and a pMOS holds each
   NAND stack node at vdd while its lower input is low. The benches'
   nodesets now cover every node: scripts/nodesets.py (``make nodesets``)
   writes benches/operating_point.inc from the typical operating point at
   Q=0.5, 1 and 5, each value against the supply and, where the enabled
   slices differ, against the Q setting. Neither part alone was enough in
   the scratch runs at slow_cold: the mended circuit from the old forty
   nodesets was still in gmin stepping after 400 s, and the unmended
   circuit from the full nodesets failed at Q=1 and Q=5, and so did it with
   the clb feed alone. With both, the
   opstate bench (``signoff sim signoff/dowsefilter.toml opstate --at
   q=0.5,1,5``) found the working state at slow_cold and fast_cold at every
   Q setting (slow_cold after a short dynamic gmin stepping, fast_cold
   directly), and the offset bench found it in all 30 mismatch samples at
   typical (lp_offset_mv sigma 1.75 mV, schematic blocks with the
   extracted slice). In the signoff run of the final filter every bench
   that starts from op found the working state at all five corners and in
   all 30 samples of q5mc and offset.

Crossings of the corners
   ``make crossings`` ran each block's shortest bench once at four crossings
   (ss at -40 C and 3.0 V with typical passives, ff at 105 C and 3.0 V with
   bcs passives, ss at 105 C and 3.0 V with bcs passives, ff at -40 C and
   3.6 V with wcs passives), on the extracted slice, with the final tuning
   loop (1.5 I_r in the ladder). Every bench met its row at every crossing:
   slicegm 2.92 to 4.45 uS, tuneloop 76.8 to 84.3 degrees (321 to
   420 kHz), vcmbuf 82.4 to 97.8 degrees, servo 66.3 to 84.9 degrees worst
   over its modes, and the whole filter's ac response 0.54 to 0.69 dB, with
   untrimmed f0 of 409 to 614 kHz and Q of 0.987 to 1.026.
   The first run of it, before the cold operating point was mended, found
   no operating point for the whole filter at the two cold crossings.

Benches measured the bench, not the filter
   The first cut's transient operating point ran with the PWL supply at its
   value at t = 0, 0 V, so the dead circuit it found was the bench's own. The
   supply source now holds its working value unless a bench is about
   power-up (startup, lpsettle, supply), which sets powerup=1. The noise
   bench printed a figure when its working-state check failed, and took the
   square root of onoise_total, which ngspice already gives as an rms value.

Gear integration damps the Q=5 ring
   With a 1 us step limit the Q=5 ring-down read Q of 3.2 at 357 kHz, against
   6.2 at 483 kHz with a 50 ns limit. Every bench that measures a 500 kHz
   waveform therefore limits the step to 50 ns (20 ns for the coil drive).

Excess phase at Q=5
   With the first 0.4 pF bridge capacitor the Q=5 ring-down gave Q of 6.24 at
   typical. The slices' mirror and shifter poles give about 39 mrad of lag
   each in gmA and gmB, against the 10 mrad that the architecture assumed. Cb was
   raised to 0.8 pF (23 um square), which gave Q of 4.94 at typical, but Q at
   Q=1 then read 1.09 to 1.13, because Cb's lead shrinks with Q while the
   mirror lag does not.

Rz and Cb sized on the extracted slice
   Rz in series with C2 lowers Q at every setting by the same share, and Cb
   lowers Q at Q=5 far more than at Q=1, so Rz was set on Q at Q=1 and then Cb
   on Q at Q=5. On the schematic slice 1.5 kohm and a 15 um Cb gave Q of 1.01
   and 5.00 (ideal bias, typical). The drawn slice lags more (52 to 58 mrad
   at 500 kHz against 34), so the sizes were set again on its extracted
   netlist with the tuning loop in place, in scratch sweeps of both at
   typical: 3.3 kohm and 20 um give Q of 1.00 at Q=1 and 5.04 at Q=5 in the
   trim bench at typical.

Q at the Q=5 setting over the corners
   Attempt 1 is the filter as it stands: Rz of 3.3 kohm and a 20 um Cb,
   sized at typical as above. The whole signoff run (extracted slice) reads
   q_at_q5 5.07 at typical, 3.84 and 3.87 at slow_cold and slow_hot, 6.90
   and 7.18 at fast_cold and fast_hot, against 4 to 6 (5.08, 3.84, 3.86,
   6.87 and 7.13 once the ladder carried 1.5 I_r, static error over
   mismatch). Q follows the process
   and hardly the temperature, and so does the code that the calculator
   picks (30 or 31 at the slow corners, 2 to 6 at the fast ones). Rz and Cb
   are not trimmed, so once the code brings f0 back to 500 kHz their leads
   w0*Rz*C2 and w0*R1*Cb follow the corner's absolute R and C, larger at
   the slow corners (wcs passives and a high code) and smaller at the fast
   ones. A scratch ac run at Q=5 with Rz scaled by R_ref's code ratio
   (0.765 at code 30, 1.30 at code 2) moved Q from 3.87 to 4.37 at
   slow_hot and from 7.18 to 6.14 at fast_hot, so about half of the spread
   is Rz's.

   Attempt 2 trimmed Rz with the code: a copy of R_ref's ladder at 20 times
   the width, with the ladder's switches, so Rz = R_ref(code)/20. The
   switches' gate and junction capacitance on the Rz string moved the
   untrimmed f0 at slow_hot from 407 to 367 kHz and Q at Q=1 to 0.87, and
   with quarter-size switches f0_trimmed at slow_hot fell to 482.7 kHz at
   code 31, the end of the ladder (trim bench, slow_hot and fast_hot).

   Attempt 3 used switches of an eighth of the ladder's (106 ohm, each
   segment lengthened to keep the code law) and Rz of R_ref(code)/23 and
   R_ref(code)/25. The trim bench read q_q5 3.79, 4.66 and 5.65 (slow_hot,
   typical, fast_hot) with /23 and 3.90, 4.82 and 5.89 with /25, Q at Q=1
   0.96 to 0.98, but f0_q05 at fast_hot rose to 528.4 and 525.3 kHz, over
   its 525 kHz. At slow_hot the five on switches add about 5 times their
   hot, 3.0 V resistance to Rz at code 31, which undoes most of the trim
   there, and larger switches load the string. Neither trimmed form was
   kept; the filter keeps the fixed Rz of attempt 1, and q_at_q5 stays in
   the pending list. A trimmed Rz would need its switches out of the
   signal current's path.

Q=5 spread over mismatch
   q5_sigma is read at code 18, untrimmed, over the 30 samples at typical.
   Attempt 1, the tuning loop as first built, read 9.6% over the 24 samples
   that then had an operating point, and 7.74% over all 30 once the cold
   operating point was mended. Scratch runs of 16 of those samples with
   mismatch switched off block by block (mm_ok=0 on the devices of a copy
   of the slice) gave sigma/mean of Q 1.8% with no slice mismatch at all,
   3.5% with mismatch only in the ten gmC slices, 1.8% only in gmA and gmB,
   and 8.2% with every block. The rest, about 7%, came from the four
   replicas: their static error moves every slice's gm together, and Q at
   Q=5 follows gm against the untrimmed R1, Rz and Cb (between the slow and
   fast corners' codes in the Q=5 attempts above, Q went about as gm^1.2).
   Attempt 2 raised the ladder current to 1.5 I_r, so that the replicas'
   offset weighs less (static error over mismatch, tuning loop section):
   q5_sigma 6.33%, Q 4.49 to 6.10 (signoff run). Attempt 3 raised it to
   2 I_r (MPT, MPS, MOL, MCA and MCB twice their first widths): q5_sigma
   5.90%, Q 4.51 to 6.12 (``signoff sim ... q5mc --samples 30``), but the
   compression at code 18 reached 0.46% at slow_cold and 1.8% at code 0
   (tunegm at codes 0, 18 and 31), over the 0.3% that the trim law allows,
   and at slow_cold 8 of 30 tunegm samples still did not lock, so it was
   not kept. With the replica cell of the final circuit the row reads
   4.61%, Q 4.49 to 5.67 (sign-off run on the clean clone), still over 4%;
   the rest of the spread, about 4% from the slices other than the
   replicas, is itself at the limit, so the row needs both a smaller static
   error and leads that follow gm, and stays in the pending list.

LP servo winds up at power-up
   At power-up the servo's integrator starts at 0 V, so the LP node rails at
   3.2 V and the integrator, whose tail is 90 pA on 10 pF, slews at about
   9 V/s. x is still at the rail 800 us after power-up, so every LP figure of
   a power-up run (response, lp_offset_sigma) is wrong until the servo gets an
   anti-windup path or a preset of its integrator.

LP settling run stopped at slow_cold
   The power-up run of lp_settle (every node at zero, the supply ramped in
   1 us) stopped at 200 ns at slow_cold with a time step too small at the
   decoder's nodes in the clean-clone CI run of the two-run slice deck
   (and, by its 50 s run time, in the run before it); the other corners
   ran. ngspice's first step is a tenth of the smaller of the print step
   and a hundredth of the run, 0.1 us with the 1 us print step. With a 1 ns
   print step it starts at 0.1 ns and passes the ramp, and the final value
   is now the mean of the time points of the last 100 us instead of a
   linearized copy at the print step. slow_cold then read 612.8 us (signoff
   sim, lpsettle at slow_cold). Starting instead from the operating point
   at zero supply without uic was tried first and had not reached the end
   of the 3 ms run after 21 minutes.

Whole-filter decks solved the operating point twice
   The trim, ac, psrr and q5mc decks ran an op to check the working state and
   then an ac, which solves the operating point again. At slow_cold each
   solve took about 3,000 Newton iterations with dynamic gmin stepping
   from the typical nodesets, a minute each, and the trim bench took 13
   minutes in the CI run on the tap-string revision. The ac now keeps its
   operating point as a plot (ngspice's keepopinfo), where the deck checks
   the working state after the sweep. The trim bench also writes the
   untrimmed run's operating point out whole and starts its later runs at
   the corner on it; the nodes whose typical nodesets differ with the Q
   setting keep those, so one file starts every Q setting. From it Newton
   took 26 iterations at code 27 for both Q=1 and Q=5, with the same
   state as from the typical nodesets (supply 93.753 uA at Q=5 both
   ways). The trim bench at slow_cold then took 3.6 minutes alone, with
   every figure as before to four digits (development runs of
   benches/trim.py with the corner's header, extracted slice).

Response at the corners' codes
   The ac bench judged code 18 at every corner. At each corner's own code
   (27 at the slow corners, 5 at the fast ones) it read 1.64 dB at slow_hot
   and 1.50 dB at slow_cold, both LP at 1.94 MHz, against 1 dB, 0.84 and
   0.77 dB at fast_cold and fast_hot and 0.55 dB at typical (``signoff sim``
   of the ac bench, extracted slice). At slow_hot, code 27, three parts make
   the LP error:

   - LP's gain, (1 + gmC R1) C1/C3, follows the code, because gmC does and
     R1's rppd part does not: +0.64 dB at f0/10 at code 27 and -0.63 dB at
     code 5. This part comes with the rppd share s of R1eff, and only a
     smaller share or an R1 that follows the code would shrink it.
   - vcm's ripple: the outputs' 50 fF loads to vcm inject the outputs'
     current into vcm, whose buffer had about 6 kohm at 2 MHz. vcm read
     -45.5 dB of the input at 2 MHz. With those loads to ground instead the
     same deck read 1.29 dB.
   - The zero of Rz with C2, which z and so BP and LP carry: BP read
     +0.87 dB at 1.94 MHz. It is lowest at the slow corners, where Rz C2 is
     largest after the trim.

   Attempt 1 doubled the buffer's output stage (M6 and M7, 9 to 18 uA):
   vcm -52 dB at 2 MHz, response 1.41 dB at slow_hot and 1.30 dB at
   slow_cold, 0.84 and 0.78 dB at the fast corners and 0.39 dB at typical;
   vcm_buffer_pm 95.0 to 109.7 degrees, bp_psrr 48.0 to 49.6 dB, bp_noise
   171.3 uV and supply_current 134.6 uA at Q=0.5 (``signoff sim``, extracted
   slice, the buffer schematic). It was kept. Attempt 2 added a 3.3% larger
   C3, so that LP's gain sits between the corners' codes: 1.15 and 1.04 dB
   at slow_hot and slow_cold, but 1.11 and 1.05 dB at fast_cold and
   fast_hot, where the row holds, so it was not kept. Attempt 3 scaled Rz
   by R_ref's code ratio (0.794 at code 27, 1.282 at code 5) in scratch
   decks, standing in for a lead that follows the slices' gm: 1.15 dB at
   slow_hot and 0.83 dB at fast_cold with attempt 1. Such a lead is the
   open Q=5 work (q_at_q5), and a design of it is not built.

   Attempt 4 mends the first part where it arises. C3 sits outside the
   loop and sets LP's gain alone, so it follows the code as (1 + gmC R1)
   does: a fixed 5.07 pF and five binary-weighted capacitors switched to
   vss by the trim bits (c3_bank). R1 was not made to follow the code,
   because it is three segments with Q bypasses in the loop, and switches
   in series with them would add their resistance to Q. With attempt 1 the
   ac bench read 0.90 dB at slow_hot and 0.87 dB at slow_cold, both BP at
   1.94 MHz, 0.56 and 0.52 dB at fast_cold and fast_hot and 0.39 dB at
   typical. LP's gain at f0/10 read -0.17 dB at typical and -0.07 to
   +0.04 dB at the other corners (``signoff sim`` of the ac bench,
   extracted slice). What is left at the slow corners is the third part,
   the zero of Rz with C2. The servo's margin is least at the bank's
   largest value, 70.0 degrees at code 31 against 74.2 at code 0 at
   fast_hot (servo bench), so the servo bench runs code 31.
   Before the nodesets were made again, the ac bench at slow_cold fell
   from gmin and source stepping into ngspice's transient operating point
   and reached a dead state (vcm at 5 mV), since the bank's nodes had no
   nodeset. Attempt 4 is kept, and the row is met.

   At the crossings (``signoff sim`` of the crossings configuration, the
   servo and ac benches only) the servo read 64.0 to 85.1 degrees at code
   31, and the ac bench 0.56 to 0.87 dB at three crossings. At ss, 105 C
   and bcs passives the ac bench found no working state, at code 27 (the
   supply's pick, where the loop runs out of headroom, supply 313 uA) nor
   at code 18, where gmin stepping and ngspice's transient operating point
   both ended with vcm at 9 mV. The revision before the bank reached the
   working state there at code 18 only after true gmin stepping. The
   filter does power up at that crossing from a 1 us supply ramp, with
   lpsettle at 391.6 us at code 18, and no slower ramp was run there. The
   case is listed in signoff/pending (crossing_ac_operating_point).

   lp_settle at slow_cold read 799.0 us in the CI run of d43c722, against
   612.3 us on the revision before. The waveforms are the same to 0.02 mV.
   As vcm settles, lp overshoots its final value by +0.999 mV at 800 us,
   against +0.985 mV before, so the peak now just reaches the 1 mV band
   and the last exit from it moves from 612 us to 799 us (lpsettle deck
   at slow_cold on both revisions, with lp and vcm written out).

   A pMOS on each bit that tied an off bit's plate to lp, so that no plate
   floats, made the nodesets' own typical run fall into the same dead state
   at Q=1 and run past 8 minutes at Q=0.5 and 5 (make nodesets). It was
   taken out, and an off plate is held by its switch's leakage.

gm_slice
--------

Slice too weak for slow_hot
   With the tuning loop, slow_hot at code 31 asks each slice for about
   4.3 uS, and the first slice peaked at 3.55 uS at 3.0 V and 105 C, because
   the level shifters' current sources ran out of headroom as the loop raised
   the bias. Widening only the shifters or only their sources lowered gm per
   ampere without raising the peak. The quad was widened by 1.5 and the
   shifters and their sources by 2, which gives a peak of 5.04 uS at 1.2 to
   1.5 uA of bias at slow_hot and 3.70 uS at 0.52 uA at typical, for 39 mrad
   of lag at typical against 34 (schematic sweeps of one slice).

Wiring capacitance of the first layout
   The first drawn slice was one 261 by 45 um row with a track for every net
   along the whole channel. Extraction gave 1.68 pF of wiring, 100 to 185 fF
   on each internal node, and the slice lagged 789 mrad at 500 kHz with a
   real gm of 2.15 uS, against 34 mrad and 3.65 uS on the schematic. With
   every extracted capacitor removed it lagged 31 mrad. The slice was drawn
   again in four short rows, 87 by 76 um (92 by 77 um once the off-state
   clamps of sa and sb were added), with tracks that run only between
   a net's terminals and the static nets outside the signal channels: 207 fF
   of wiring in all, under 8 fF on every internal node but the bias lines,
   and 52 mrad of lag.

Magic's MOS generator against the kit rules
   The generator put gate-contact Metal1 0.177 um from source and drain
   Metal1 (M1.b asks 0.18) and left 0.063 um^2 pads at W = 0.3 um (M1.d asks
   0.09). The script draws its own gate contacts 0.25 um clear and pads
   source and drain Metal1 to 0.30 by 0.34 um. A one-channel Metal2 riser of
   0.08 um^2 broke M2.d (0.144), so risers are at least one track pitch long.
   Rows with W of 0.6 um or less were shorter than a tie and its margins
   (NW.e1), and P+ in long vdd wells was over 20 um from a well tie (LU.a).

Top-sensed quad failed at slow_cold
   The ss pMOS threshold near 1.1 V put the quad nMOS gate at 2.8 to 2.9 V,
   so its drain could not sit a pMOS diode drop below vdd. The quad nMOS
   drains were tied to vdd and both branches sensed in bottom nMOS diodes,
   with branch A mirrored again to pMOS.

Moderate-inversion level shifters
   The quad ran at 0.2 to 0.3 uA with gm/I near 12 and 1.5% nonlinearity.
   The shifters moved to strong inversion (0.3/3 pMOS, 0.3/6 nMOS) and the
   quad was ratioed again.

Device order changes the mismatch sample
   The same sizes gave 2.81% gm spread from a hand netlist and 3.42% from
   the xschem netlist, because mismatch values are drawn in netlist order.
   Committed figures come from the xschem netlist only.

Excess phase and gm law not met
   The shifter nodes (0.24 uA followers on the quad gates) sit near 30 MHz
   and the mirrors near 35 to 40 MHz, so the slice lags 38.6 mrad at 500 kHz
   against its 10 mrad target. Larger mirrors that bought the 2.8% gm spread
   cost 7 mrad of it. gm follows the bias as I^0.62 instead of sqrt(I),
   because the quad current is set by the balance of shifter and quad gates.

Tuning loop
-----------

The loop holds gm*N*R_ref at 1 to within 1.1% at codes 0, 18 and 31 at every
corner, with the replicas' compression at code 18 at most 0.25%, so the
fixed-DeltaV form was not needed. The ladder carries 1.5 I_r, which gives
Delta V of 70 to 176 mV over the codes and corners (static error over
mismatch, below). The figures come from the benches tunegm and tuneloop run
through ``signoff sim`` with the code swept (``--at code=0,18,31``), on the
extracted slice, once outside CI.

.. list-table:: gm*N*R_ref - 1 in percent, and tune_loop_pm in degrees with the crossover
   :header-rows: 1

   * - Corner
     - code 0
     - code 18
     - code 31
     - compression at 18
     - margin at 0 / 18 / 31
     - crossover at 0 / 18 / 31
   * - typical
     - -0.77
     - +0.04
     - +0.37
     - -0.17
     - 69.6 / 81.3 / 92.1
     - 411 / 366 / 296 kHz
   * - slow_cold
     - -1.07
     - -0.05
     - +0.35
     - -0.25
     - 75.3 / 87.1 / 98.1
     - 442 / 386 / 302 kHz
   * - slow_hot
     - -0.70
     - +0.02
     - +0.54
     - -0.07
     - 76.6 / 88.5 / 97.1
     - 317 / 265 / 185 kHz
   * - fast_cold
     - -0.84
     - +0.09
     - +0.47
     - -0.24
     - 62.4 / 73.4 / 85.1
     - 509 / 476 / 411 kHz
   * - fast_hot
     - -0.57
     - +0.07
     - +0.38
     - -0.10
     - 63.0 / 75.1 / 86.3
     - 402 / 364 / 299 kHz

gm*R_ref at code 18 and tt reads 0.25036 at -40 C, 0.25035 at 27 C and
0.25018 at 105 C (before the ladder current was raised). The crossover at
slow_hot and code 31 is 185 kHz, under the 200 kHz that the architecture asks, but
the bias chain still settles in 13.1 us at most (startup bench), so no
preset was added. Before the ladder current was raised, bias_core drew 2.0
to 3.3 uA and gm_tune 4.1 to 7.8 uA over the corners and codes; the raise
adds I_r (0.7 to 1.2 uA) to gm_tune.

.. list-table:: Slice current and headroom at code 31 (V_DS minus saturation voltage)
   :header-rows: 1

   * - 
     - slow_hot tuned
     - slow_hot at the clamp
     - slow_cold tuned
     - slow_cold at the clamp
   * - bank bias
     - 0.925 uA
     - 1.176 uA (1.27 times)
     - 0.648 uA
     - 0.931 uA (1.44 times)
   * - slice current
     - 6.24 uA
     - 8.04 uA
     - 3.92 uA
     - 5.88 uA
   * - replica output over I_r
     - 1.003
     - 1.14
     - 1.004
     - 1.29
   * - Mcsa, Mcsb margin
     - 0.152 V
     - 0.064 V
     - 0.265 V
     - 0.178 V
   * - Mq3a, Mq3b margin
     - 0.177 V
     - 0.104 V
     - 0.343 V
     - 0.269 V
   * - Mcna, Mcnb margin
     - 0.208 V
     - 0.151 V
     - 0.273 V
     - 0.211 V

Static error over mismatch
   The tunegm bench ran over 30 mismatch samples at the calculator's code of
   each corner but typical (for example ``signoff sim signoff/dowsefilter.toml
   tunegm --corner slow_hot --samples 30 --at code=30``), on the extracted
   slice, outside CI. Its figure, gm*N*R_ref - 1 of one measured
   slice, holds that slice's own gm mismatch (slice_gm_sigma, 2.4%) and its
   bank unit's as well as the replicas' static error.

   .. list-table::
      :header-rows: 1

      * - Ladder current, corner, code
        - locked
        - mean
        - sigma
        - range
      * - I_r, slow_hot, 30
        - 28 of 30
        - -2.10%
        - 7.29%
        - -23.64 to +10.25%
      * - I_r, fast_hot, 2
        - 30 of 30
        - -1.72%
        - 5.96%
        - -18.51 to +10.45%
      * - 1.5 I_r, slow_hot, 30
        - 29 of 30
        - -0.99%
        - 5.82%
        - -18.51 to +9.65%
      * - 1.5 I_r, fast_hot, 2
        - 30 of 30
        - -1.82%
        - 4.95%
        - -15.74 to +8.42%
      * - 1.5 I_r, fast_hot, 3
        - 30 of 30
        - -1.76%
        - 4.95%
        - -15.72 to +8.42%
      * - 1.5 I_r, fast_cold, 3
        - 30 of 30
        - -3.27%
        - 7.61%
        - -22.23 to +13.86%
      * - 1.5 I_r, slow_cold, 30
        - 23 of 30
        - -2.32%
        - 11.35%
        - -24.23 to +36.13%

   With I_r in the ladder (Delta V of 110 to 119 mV at fast_hot), scratch
   runs of the first 16 fast_hot samples with mismatch switched off in one
   part at a time (mm_ok=0 on a copy of the part's devices) gave 4.20%
   sigma with every part, 2.33% with the replicas free of mismatch, 4.49%
   with the measured slice free of it and 4.59% with gm_tune and bias_core
   free of it, so the replicas' own mismatch, their input offset against
   Delta V, was the largest part. The ladder and the current that the
   replicas must match were raised to 1.5 I_r (MPT, MPS and MOL 1.5 times
   wider, MCA and MCB with them), which gave the last two rows. The
   integrator's capacitor went from 3.6 to 4.5 pF and its zero resistor
   from 250 to 180 kohm to hold the margin at code 0, where Delta V and
   the loop gain are largest. At slow_hot sample 28 still does not lock: the
   headroom clamp pulls the gate line down (ch 0.093 V against 0.06 to
   0.08 V in the locked samples) and sa sits 0.40 V off vcm. The cold
   corners were run last, at the codes that the calculator picks with the
   final loop (30 at the slow corners, 3 at the fast ones). At slow_cold 7
   of 30 samples do not lock, with neither clamp acting (cl 2.3 to 2.9 V,
   ch under 0.07 V), sa 0.07 to 0.48 V under vcm and the slice drawing 5.0
   to 5.8 uA against 3.4 uA in a locked sample: their replicas need more gm
   than the slice gives at -40 C with the ss thresholds, and the loop has
   passed the top of the slice's gm against its bias. The replicas' share
   of the static error is still 5% sigma or more against the 3% of the
   plan, so the item stays in the pending list (replica_static_error). A static error common to all slices is trimmed
   out with f0 at test, but it takes from the ladder's spare (3.0% and 2.4%
   at the corners' codes) and moves Q at Q=5 (Q=5 spread over mismatch).

Clamp stopped the loop at slow_hot
   The first clamp was a pMOS follower that acted only once its device was
   in triode, so it tripped 1.6 times late. It now compares at mid-supply
   and pulls the gate line down through a mirror. A later headroom clamp, a
   quarter-scale copy of the slice's bias diode and shifter source, backs up
   a current clamp at 1.1 I_r.

Loop margin at the fast corners
   The margin was 28 degrees at first, because the bank's 570 um^2 of gates
   put a pole under 1 MHz, and 37 degrees at fast corners and code 0 with the
   resized slice, whose larger bias diodes add poles near 600 kHz, because
   the integrator's 130 kohm zero resistor was close to 1/gm of its input
   pair. The bank units were halved and the zero set by 250 kohm with
   3.6 pF.

Start-up slow at slow_hot and aborted at slow_cold
   The clamps and the integrator formed a limit cycle for about 30 us after
   power-up at slow_hot, and with a tail of one I_r the integrator could not
   slew its input, which started at 0 V. The tail is back at 2 I_r and CI is
   3.6 pF. At slow_cold the uic start state stopped the transient at 0.1 ns
   (timestep too small), so the start-up bench starts from the operating
   point at zero supply instead.

gm_tune over its budget
   It drew 10.5 uA at fast_hot. The headroom clamp was scaled to a quarter,
   the current clamp made smaller, the reference copy run at half I_r, and
   the sb loop's tail set to a quarter I_r with its sinks four times its
   diode, so that sb stays at vcm.

Replicas, tap string and the loop's own reference
-------------------------------------------------

The tuning level was revised so that every die can lock, start and be
trimmed. The four replicas became a cell of their own (gm_replica), R_ref
became a string of 32 tap pairs (ref_taps), the reference divider moved into
the tuning level, and the loop that holds sb got its own margin row. Figures
are from ``signoff sim`` runs of the benches named, extracted slice, every
other block schematic, outside CI unless a figure names the sign-off run.

Replica stacks move the gm law
   Each replica device is a k-parallel by k-series array of the slice's own
   device, so that the threshold's geometry terms stay those of the slice.
   A stack of k devices has about half the drain-induced shift of one
   device, so the stack alone moved the tuned gm against 1/(4 R_ref): with
   k = 2 on every device, +1.30% at typical, code 18 (tunegm), of which
   +1.29% came from the quad nMOS. k is therefore set per device (3 on the
   shifters, Mq3, Mna, Mnb, Mpf and Mpo1, 2 on Mq1, Mnax and Mno1, 1 on the
   bias devices, which already have 38 to 128 um^2 of gate) to balance those
   moves. The law then read +0.41 to +0.84% at codes 0 to 31 at typical and
   +1.36 to +1.76% at fast_cold (tunegm ``--at code=0,18,31``), with k = 2 on
   Mq1. That offset moved with temperature: 1.1% between fast_cold and
   fast_hot at code 18, so a fast die trimmed at 27 C read 506.2 kHz at
   fast_cold and f0 at Q=0.5 read 528.0 kHz, over its 525 kHz (trim bench
   in a sign-off run of this revision). Mq1, whose stack moved the law most,
   is therefore a unit device in the replica cell too. The drift between
   fast_cold and fast_hot is then 0.06% (tunegm, code 18), but the fast
   dies still land 0.5 to 0.8% above the calculator's prediction at 27 C
   (503.8 and 502.4 kHz at code 6, trim bench), and f0 at Q=0.5 read
   525.5 kHz at fast_cold. The calculator's target was moved to 498 kHz,
   which picks code 5 there and leaves the slow and typical codes as they
   were. ``make nodesets`` was run again on this circuit. Before that, the
   model's tuned-slice deck fell back to the settling transient at the
   corners' codes and ran for minutes, so the model bench's limit is now
   30 minutes.

Tuned gm against the tap string at every corner
   N gm R_ref - 1 of the measured signal slice, in percent, on the final
   circuit (``signoff sim signoff/dowsefilter.toml tunegm --corner
   typical,slow_cold,slow_hot,fast_cold,fast_hot --at code=0,18,31``,
   extracted slice, every other block schematic, no mismatch):

   ==========  =======  =======  =======
   corner      code 0   code 18  code 31
   ==========  =======  =======  =======
   typical     -1.76    -0.88    -0.61
   slow_cold   -2.64    -1.29    -0.75
   slow_hot    -1.71    -1.14    -1.29
   fast_cold   -1.71    -0.56    -0.10
   fast_hot    -1.11    -0.62    -0.57
   ==========  =======  =======  =======

   The error is negative everywhere and largest at code 0, where Delta V
   across the replicas is largest. Its part at typical is in the model's
   residue and so in the calculator's law. Against typical the corners
   move it by -0.41 to +0.32% at code 18, -0.88 to +0.65% at code 0 and
   -0.68 to +0.51% at code 31; the budget's line for replica tracking over
   temperature and supply is +/-0.5%, which code 18 keeps and the end codes
   exceed at slow_cold, fast_hot and slow_hot. The corners' own codes (27
   and 5) were not run in this bench; where they land is judged by
   f0_trimmed and make trimyield.

Static error of the replica cell
   The bench tunestatic reads each mismatch sample's common gm error from a
   mismatch-free sense slice (every device with the kit's mm_ok=0) hung on
   the bank's gate line through a mismatch-free bank unit, so the measured
   slice's own mismatch is left out. Over 30 samples
   (``signoff sim signoff/dowsefilter.toml tunestatic --corner C --samples
   30 --at code=K``) the four unit slices read 7.30% sigma at typical, code
   18. The replica cell reads 2.87% at typical (code 18) and 4.13% at
   slow_cold (code 30, Delta V of 68 to 76 mV), all 30 samples locked. With
   the replicas free of mismatch the rest reads 1.40% at typical. The
   slow_cold figure is over the 3% target because Delta V is smallest at
   the slow corners' codes. These runs were made with the linear ladder and
   the first integrator, before the tap string.

   On the final circuit (tap string, Mq1 a unit device, second
   integrator) the replica cell reads 3.14% sigma at typical, code 18
   (Delta V 100 to 113 mV), and 4.47% at slow_cold, code 27 (Delta V 67 to
   78 mV), every one of the 30 samples locked at both. Making Mq1 a unit
   device, which held the law over temperature, gave back part of what its
   stack had won. Both figures miss the 2 to 3% target, and
   replica_static_error stays in signoff/pending.

   Newton missed the working state of 7 of 30 typical samples from the
   bench's few nodesets once the stacks' midpoints existed, and ngspice's
   transient fallback left them far off lock. tunestatic therefore starts
   each sample from the corner's own mismatch-free operating point.

Trim law of the tap string
   R_ref is a fixed string carrying I_r/4, a sixth of the comparison
   current, with 32 tap pairs symmetric about its midpoint. A tree of
   minimum transmission gates, driven by t0 to t4 and their complements,
   puts the replicas' inputs on the pair that the code picks. The inputs
   draw no current, so no switch resistance enters the law. The law is
   geometric on each side of the nominal code: r = 1.41^((18 - code)/18) up
   to code 18 and 0.717^((code - 18)/13) above it, so that the corners'
   codes (27 at the slow corners, 5 at the fast ones) keep 12.8% and 10.0% of
   spare to the string's ends, three sigma of a 3 to 4% static error. Each
   piece is rppd with a short, wide rhigh part sized for the old ladder's
   code-18 coefficient, and the string is six times the old ladder's
   resistance so that those parts can be drawn. Over 32 codes the drawn
   string follows the law to 0.001% at typical and 0.21% at the resistor
   corners, with a coefficient spread of 6 ppm/K over the codes (scratch
   deck on ref_taps). The half step of f0 is 0.84% at code 0 and 1.04% at
   code 31, which puts the budget's worst sum at 2.90% at the slow corners
   and 2.69% at the fast ones. MPT is two MPR units in series and MOL one
   finger of MOT, so each copy has its reference's own geometry: copies
   with other lengths drifted up to 2% in gm*N*R_ref from -40 to 105 C,
   these 0.08%.

R_ref's test current moved the loop
   The model's slice deck read R_ref in the same ac run as the slice's
   output conductance. Its 1 uA test current moves the tap pair by about
   0.4 V and the loop with it, so the output conductance read 46.7 nS
   instead of 15.7 nS and the model's Q came out 2.2% low (the old ladder
   read 20.9 nS for the same reason). R_ref now has an ac run of its own.

Loop does not lock at slow_cold
   The 7 of 30 tunegm samples at slow_cold, code 30, that did not lock were
   Newton misses. ngspice fell back to its 10 us transient operating point,
   which left the loop slewing, and one sample had passed from such a state
   at +36%. The nodeset on the clamp diode clb was 0.15 V, from before Mla
   biased it, against 0.53 to 0.63 V in the circuit, and correcting it alone
   let 6 of the 7 converge. All 7 locked in a transient, with the loop's
   pMOS tails (MPC, MPA, MH1) at 0.45 to 0.74 V against 0.19 to 0.24 V of
   saturation voltage, so the tails were not the cause. The tuning benches
   now fall back to a 300 us transient, in which every loop settles, and
   refuse a state that leaves more than 100 uV across RZ. With that 29 of
   30 samples locked (tunegm, slow_cold, code 30, linear ladder). In the
   remaining sample the integrator and the 1.1 I_r current clamp form a
   limit cycle, because its replicas asked more bias than the clamp allows.
   It was listed in signoff/pending (clamp_limit_cycle). On the final
   circuit (replica cell, tap string, second integrator) no die met it
   again: tunestatic at slow_cold, code 27, locked 30 of 30, make trimyield
   locked all 120 dies of the four corners, and a tunegm mismatch run at
   slow_cold, code 27, stopped for time after its first 9 samples, locked
   those 9. The row was taken off the list. The clamp still sits at 1.1
   I_r, so a die whose replicas ask more than that would cycle again; none
   of those 159 did.

Whole filter with no operating point at slow_cold
   The whole-filter samples at slow_cold whose operating point read vcm
   near 5 mV (seeds 4, 7, 11 and 12 of q5mc's draw) power up into the
   working state with a 1 us supply ramp: vcm of 1.499 to 1.503 V and lp
   within 2 mV of vcm after 1.5 ms, sa within 4 mV of the reference
   (scratch power-up deck). Newton missed their operating point and the
   10 us transient fallback left the vcm filter uncharged. The bias chain
   starts.

sb loop margin
   The loop that holds sb read 29 degrees at 3.2 MHz (sbloop, typical),
   against a cg pole near 3 MHz and a lag of about 15 degrees near 1 MHz
   from the main loop. A smaller CSB raised the crossover into both and
   lowered the margin (38.5 degrees with 8 um, 52.2 with 11 um). The pair
   now runs at I_r, with Mcd at two thirds of Mcb, and CSB is sized with
   the replicas' arrays on sb.

Loop margin with the replicas' arrays
   The replica cell's k = 3 mirrors carry about nine times the slice's node
   capacitance, so its mirror poles sit near 2 to 4 MHz, inside the reach of
   the loop's 300 to 500 kHz crossover. With the integrator of the linear
   ladder (180 kohm, 5.5 pF) and r = 1.41 at code 0, tune_loop_pm read
   54 degrees at typical, code 0. RZ of 120 kohm with 7.8 pF gave 70.6
   degrees at fast_cold, code 0, and 77.3 at typical (tuneloop), but a
   larger CI slowed the start-up: bias_startup read 20.8 us at slow_hot with
   the 100 us ramp (startup), over its 20 us, and 22.4 us with 160 kohm.
   Margin at code 0 peaks near 120 kohm for a given CI (fast_cold: 62.2,
   70.6 and 60.5 degrees with 160, 120 and 90 kohm at 7.8 pF), while the
   start-up grows with CI and with RZ*CI. RZ of 130 kohm with 7.2 pF reads
   66.4 and 67.2 degrees at fast_cold and fast_hot, code 0, 81.4 at
   slow_hot, and bias_startup 19.5 us at slow_hot with the 100 us ramp and
   15.7 us with the 1 us ramp; CSB of 0.31 pF gives the sb loop 61.3
   degrees at fast_cold (tuneloop, sbloop and startup at the corners named).
   Both rows were close to their limits, and both were then found missed
   where the product works (start-up and loop margin at the corners'
   codes, below).

Loop benches and Newton
   With the tap string's 64 taps and tree nodes and the replicas' stack
   midpoints, Newton missed the tuning level's operating point from the
   benches' hand-written nodesets, and the whole filter's from the
   hand-written seed stalled in gmin stepping for more than 8 minutes.
   ``make nodesets`` now first solves the tuning level in tunegm at codes 0,
   18 and 31 and writes benches/tuning_op.inc (code 18, instance xtune) and
   benches/tuning_parts_op.inc (codes 0, 18 and 31, for the benches that
   instantiate the parts), then starts the whole filter from those values
   and the last generated file. The loop bench sets each code from that
   code's nodesets and has no transient fallback, since through the break's
   inductor the loop cannot settle within one. Stepping from code 18
   straight to code 0 missed at fast_hot.

Start-up transient stopped at fast_cold
   With the tap string the start-up bench's transient stopped at 165 ns of
   the 1 us ramp at fast_cold (timestep too small, at the trim pins and
   vcm), with every other setting the same. An initial step of 1 ns and a
   5 ns step limit carry it through. The circuit starts there (11.9 us).

Trim yield over mismatch
   ``make trimyield`` (scripts/trimyield.py) trims each of 30 fixed-seed
   mismatch samples at every slow and fast corner by the calculator on its
   own f0 at 3.3 V and 27 C, judges it at the corner's own supply and
   temperature, and runs the start-up bench (1 us ramp) over the same
   seeds; doc/records/trimyield.txt holds the run on the final circuit.
   Every sample of the four corners locked and started: start-up in 13.7
   to 19.2 us at slow_cold, 14.6 to 18.5 at slow_hot, 9.0 to 12.1 at
   fast_cold and 9.4 to 11.8 at fast_hot. 119 of 120 landed within 485 to
   515 kHz: 484.6 to 507.3 kHz at slow_cold (29 of 30), 485.9 to 501.9 at
   slow_hot, 488.0 to 507.2 at fast_cold and 486.7 to 504.7 at fast_hot.
   The miss is slow_cold sample 26 at code 30, 484.56 kHz.

   The miss comes from the part of the replicas' static error that moves
   with temperature and supply. At slow_cold the dies land -0.2% from the
   calculator's prediction on average with 1.0% sigma, and the error
   follows the code: the dies at codes 28 to 30, whose low f0 at 27 C is
   mostly the replicas' static error, land 0.6 to 1.8% under it, those at
   codes 24 to 26 up to 1.7% over it, where the die without mismatch lands
   0.36% under it. The trim takes the static error out at 27 C, but its
   change to -40 C and 3.0 V outruns the budget's +/-0.5% line for replica
   tracking. tunestatic reads the final replica cell's static error at
   3.14% sigma at typical, code 18, and 4.47% at slow_cold, code 27 (30
   samples each, all locked). The target stays 30 of 30, so
   replica_static_error stays in signoff/pending; a smaller static error,
   or one that holds its value over temperature, is the mend.

   Two bench failures were met on the way, neither a die that does not
   work. The start-up bench's fallback settled at zero supply (bias_core,
   below). And from the typical nodesets, and even from the same code's
   mismatch-free state at the corner, Newton and gmin stepping missed 6 of
   30 slow_cold dies, whose default settling transient then ran past the
   bench's 10 minutes. The yield run now finds each die at 3.3 V and 27 C
   at its own code, where Newton does, and carries that state to the
   corner by dc sweeps of the temperature (5 C steps at 3.3 V) and then
   the supply (50 mV steps), each point started on the last. Every die of
   every corner then found its working state, in about a minute.

   The runs were made corner by corner with the commands that make
   trimyield runs in turn (``signoff sim signoff/dowsefilter.toml trimyield
   --corner C --samples 30`` and ``signoff sim signoff/dowsefilter.toml
   startup --corner C --samples 30 --at ramp_us=1``), and ``python3
   scripts/trimyield.py --reuse`` wrote the record. The trim part took
   about 7 minutes a corner on 5 cores and the start-up part about 12 on 6.
   The start-up run at slow_hot was made before the start-up bench's
   change, and Newton found every state there, so the change does not touch
   it; the other corners' start-up runs used the changed deck, slow_cold's
   made again for it.

   The first run, before the replica cell's last change and with the
   target at 500 kHz, was stopped for CPU time; every sample that had
   finished then landed (13 at slow_cold, 8 at slow_hot, 4 at fast_cold
   and 8 at fast_hot).

Start-up and loop margin at the corners' codes
----------------------------------------------

Figures are from ``signoff sim`` runs of the benches named, extracted slice,
every other block schematic, outside CI.

Benches away from the product's own state
   The start-up bench drove the trim pins at code 18 at every corner, while
   the calculator picks 27 at the slow corners and 5 at the fast ones. The
   loop bench broke the loop between sa and the integrator's input, which
   left a second path closed inside the measurement: the bank's swing
   reaches the replicas' level shifters and the tap string, and through
   them ref, which is the integrator's reference (MA2) and the sb loop's
   (MC2). The start-up bench now takes the corner's code, and the loop bench
   injects voltage and current in the line from the integrator's output
   (vg) to the bank's gates (bank), which gm_tune brings out on ports of
   their own, at codes 0, 18, 31 and the corner's own. On the unchanged
   circuit they read bias_startup 37.6 us at slow_hot with the 100 us ramp
   and 29.5 us with the 1 us ramp, 25.0 and 24.2 us at slow_cold, and
   tune_loop_pm 55.2 degrees at fast_cold and 59.3 at fast_hot, code 0.
   With MA2's gate held at ref's dc level the same bench read 65.3 degrees
   at fast_cold, so the path through ref cost about 10 degrees there.

Integrator wound up on the clamps
   At power-up sa and CI's plate on its side start at 0 V and must reach
   ref. The OTA drives vg up, the current clamp and the headroom clamp
   hold vg, and from then on only the replicas' excess current over the
   clamped bias, about 0.3 uA at slow_hot, charges sa through CI: sa rose
   at about 45 mV/us. At code 27 the bank locks at 0.85 uA against the
   clamp's 1.34 uA, nearer than at code 18, so the excess is smaller. With
   the 100 us ramp the headroom clamp held the bank during the ramp and sa
   lagged ref by 1.1 V at 80 us. Each clamp now also feeds the
   integrator's input ia: MLX copies the current clamp's diode MLD and MLJ
   a quarter of the headroom clamp's MLK into kp, MKT takes the first
   0.05 I_r there, and MKS gives ia twice the rest. CI then keeps the
   charge that lock needs while a clamp holds vg, and the loop leaves the
   clamp from near lock. A first form, a copy of MLI straight into ia,
   started as fast (11.4 and 15.3 us at slow_hot), but at fast_hot and
   code 31, where the bank runs at 0.99 of the current clamp's trip, its
   subthreshold current followed vg and made the integrator lossy: the
   loop's phase at 1 kHz read -82 instead of -90 degrees and its gain at
   100 Hz fell by 4.5 dB. The threshold holds kp at the rail at rest.

Margin with every path of the loop
   Broken in the gate line, the loop's transconductance from the bank to sa
   lags 72 degrees at 400 kHz at fast_cold, code 0 (the replicas' array
   mirrors), and the integrator 20 degrees more than RZ and CI alone, so
   the crossover of 380 kHz had to come down. At fast_cold, code 0: a
   5.4 pF capacitor on ref read 62.1 degrees; ref filtered for MA2 and MC2
   through 1 Mohm of rhigh and 2 pF read 62.9, but the filter lagged ref at
   power-up and the start-up read 27 to 35 us at the slow corners; 2.4 pF
   on ref with CI of 8.5 pF slowed the start-up to 20.1 us at slow_cold.
   The start-up's settling tail goes as CI (1/g + RZ), with g the loop's
   transconductance, smallest at the slow corners' code. In scratch decks
   with the anti-windup, at fast_cold, code 0, and slow_hot, code 27, with
   the 100 us ramp: 9 pF with 130 kohm read 65.6 degrees and 17.3 us, 9 pF
   with 115 kohm 65.0 degrees and 16.8 us, 8.5 pF with 150 kohm 61.5
   degrees and 17.4 us, and 10 pF with 110 kohm 69.5 degrees and 17.7 us,
   which was kept. With MA2's gate held, the final loop reads 73.0 degrees
   at fast_cold, code 0, so the path through ref still costs 3.7 degrees
   there.

   .. list-table:: tune_loop_pm in degrees, with the crossover in kHz
      :header-rows: 1

      * - Corner
        - code 0
        - code 18
        - code 31
        - own code
      * - typical
        - 76.9 (192)
        - 88.1 (143)
        - 92.8 (104)
        - 18
      * - slow_cold
        - 85.4 (184)
        - 94.7 (132)
        - 97.4 (94)
        - 97.0 at 27 (105)
      * - slow_hot
        - 81.4 (136)
        - 89.3 (101)
        - 92.3 (68)
        - 91.8 at 27 (80)
      * - fast_cold
        - 69.3 (271)
        - 85.5 (205)
        - 93.2 (146)
        - 74.3 at 5 (255)
      * - fast_hot
        - 69.8 (203)
        - 82.7 (156)
        - 89.2 (113)
        - 74.0 at 5 (191)

   bias_startup reads 9.7 and 14.5 us at typical (1 and 100 us ramps, code
   18), 13.5 and 17.2 us at slow_cold, 13.7 and 17.7 us at slow_hot (code
   27), 15.9 and 12.7 us at fast_cold and 5.8 and 12.3 us at fast_hot
   (code 5). At code 31, the top of the string, the slow corners read 13.8
   and 17.7 us (slow_cold) and 14.3 and 18.9 us (slow_hot). sb_loop_pm
   reads 60.9 to 69.1 degrees (fast_cold worst, code 18).

   Over 30 fixed-seed mismatch samples at code 27 (``signoff sim ... startup
   --samples 30``) every die started: 13.3 to 14.6 us at slow_hot and 13.0
   to 14.4 us at slow_cold with the 1 us ramp (sigma 0.28 and 0.29 us), and
   17.0 to 19.0 us at slow_hot with the 100 us ramp (sigma 0.49 us), which
   leaves 1.0 us to the row's 20 us. make trimyield was not run again on
   this revision.

   The five devices that the anti-windup adds to gm_tune come ahead of the
   slices in the netlist, and mismatch values are drawn in netlist order,
   so the same 30 seeds are now other dies: q5_sigma read 4.92% (Q 4.71 to
   5.76) against 4.61%, and lp_offset_sigma 1.46 mV against 1.54 mV (sign-off
   run on the clean clone). With each sample's draw held, the first six
   q5mc samples, rerun with CI, RZ and the vcm buffer as they were and
   MKS's drain taken off ia, read Q 0.10 to 0.12% higher, every one of
   them, so the move of the spread is the new draw's and not the
   circuit's.

   At the crossings of make crossings the loop bench reads 71.2 to 82.1
   degrees, worst at ff, 105 C and 3.0 V, code 0. At ss and 105 C with bcs
   passives Newton missed every code and the settling transient found
   codes 0 and 18 locked (76.2 and 86.2 degrees), but at code 31 the loop
   sat 28 mV under ref with the bank at 1.6 uA and the current clamp
   acting; with the current clamp at twice its trip the headroom clamp
   held the bank at 2.35 uA instead (scratch op), so the replicas there
   need more gm than the slices' headroom gives. That code is far from the
   one the calculator picks with bcs passives, and the case is listed in
   signoff/pending (crossing_loop_headroom).

bias_core
---------

Ladder segment wired twice
   The fixed part and segment 4 both ran from rtop to r4 in the first
   netlist. Node r5 was added between them.

Start-up too slow
   With 1 uA core branches the 1 us ramp settled in 10.8 to 12.9 us. Doubling
   the core current to 2 uA gave 5 to 8 us, for 2 uA more supply.

Start-up bench began warm
   The supply source has a dc value for operating points and a ramp for
   transients, so a transient without uic began from the working operating
   point and only saw the supply step down and ramp again. The start-up
   bench now runs its ramp with uic, from every node at zero (8.7 us at
   slow_cold with the 1 us ramp).

Start-up bench's fallback settled at zero supply
   In the first make trimyield run on the final circuit, 10 of 30 start-up
   samples at slow_cold stopped with "not the working state" and every node
   near 0 V. Newton had missed their final operating point, and ngspice's
   settling transient, the fallback, follows each source's transient form:
   the supply's ramp started it from 0 V, where it stayed. These were bench
   failures, not dies that do not start. The supply, vcm and trim-driver
   sources now hold their level in their transient form too, and the bench
   gives them the ramp (alter of the pwl values) only for the power-up.
   Sample 4 of that run then settled by the fallback into the working
   state and started in 15.2 us from the 1 us ramp (its deck rerun alone
   with the change).

Ladder steps short
   With 75 ohm assumed per shorting switch each step came out 60 ohm short.
   The switch resistance is now taken from simulated steps, and 20 um
   switches keep it under 0.1% of Rb.

gm*Rb falls with temperature
   gm*Rb of the core device moves at about -305 ppm/K with the core device at
   gm/Id near 5, against the +200 ppm/K that the trimmed-f0 budget needs.
   It was reported, not tuned, in this cut.

r1_string and q_decoder
-----------------------

Q=0.5 bypass too weak
   At 14/7 um the bypass reached 371 ohm at slow_cold (3.1% of R1). It was
   widened to 18/9 um.

Label collision in the decoder
   A NAND pMOS source label landed on another row's vss label and xschem
   joined the nets, so q1 was wrong at qsel=01. The rows were spaced, and the
   schematic writer now refuses touching labels of different nets.

vcm_buffer and lp_servo
-----------------------

Output noise too high
   The bias diode's noise reached vcm through the second stage, and the
   input pair's gm was low (37 to 49 nV/sqrt(Hz)). An RC filter on the bias
   line and 3 uA per side in the pair brought it to 26 nV/sqrt(Hz) at
   typical.

Phase margin at half bias
   With the second stage's gm close to the pair's, no zero resistor worked
   and the margin fell to 48 degrees at fast_hot. A wide second-stage nMOS,
   10 kohm and 3 pF fixed it.

Supply rejection at fast_hot
   rhigh's -2300 ppm/K and the bcs corner pushed the divider's two poles 1.8
   times higher, for -41.7 dB at 100 kHz. A third RC stage was added.

Servo offset
   A first-stage gain of 3.1 and small integrator devices gave 1.55 mV sigma.
   A 60 um^2 pair, 40 um diode loads and 64 um^2 integrator devices give
   1.02 mV in the block's own bench.

Servo leakage at fast_hot
   About 12 pA of junction leakage at the integrator node fought 45 pA branch
   currents. Narrow, long integrator devices brought the offset from -2.4 mV
   to -0.57 mV.

Servo phase margin without a load resistor
   The integral gain was too high (34 degrees). A 90 pA integrator tail and a
   0.17 pF feed-forward capacitor fixed it.

Servo at half bias
   A 1 uA standing source left only 0.5 uA of sourcing at 0.25 uA bias. It
   was raised to 1.5 uA.

vcm settling
   The divider filter that holds 100 kHz ripple 46 dB down settles to 1% in
   150 to 500 us after a supply ramp. A window-comparator assist reached 10 to
   90 us but was not adopted, because its own divider's mismatch left too
   little margin to its dead zone.

LP servo at power-up
   The first servo's integrator tail of 90 pA slewed at 9 V/s, so LP was
   still off 700 us after power-up. The servo now has no branch below 1 nA
   and a power-up mode: a timer capacitor charged at 40 nA adds 0.5 uA to the
   integrator's tail through a diode copy of its own charging current, so the
   fast tail fades as 1/t instead of stopping at once. A linear timer ramp
   had switched the tail off within a few microseconds, and the lagging
   mirror bumped LP by 10 to 17 mV with about 300 us of recovery. Part-way
   through the fade the margin fell to 55.6 degrees, which RZ of 820 kohm
   with CI of 40 pF fixed, and the servo bench now sweeps the timer node.
   With an ideal bias in place of the tuning loop (schematic, scratch top),
   LP settled within 1 mV in 363 to 948 us after the supply passed 90%, the
   margin was 73.5 degrees at worst over both modes and the fade, and the
   normal crossover was 1.9 to 4.6 kHz.

Servo standing current
   A 300 nA standing current railed LP in 1 of 30 mismatch samples, because
   BP's offset of about 10 mV sigma reaches x through gmB as about 180 nA per
   sigma. The standing current is 0.75 uA, with a degenerated sink.

Servo timer held by leakage
   With only leakage on the timer node at DC, Newton fell into a dead state
   (vcm at 0 V) in 21 of 30 offset samples. A 1 nA source holds the timer at
   vdd, and the benches set nodesets on the servo's nodes.

Model
-----

The figures of this section and the next come from development runs of the
model, logic, flow and cosim benches (signoff sim at typical, extracted
slice), made while the benches were written and not kept.

Tuning loop solved again for every ac run
   Each ac analysis of the model's tuned-slice deck found the tuning loop's
   operating point again through gmin stepping, about 3 s a run. Sources
   that do not disturb each other now share one ac run, which brought the
   deck to about 20 s at typical.

Three decoders defeat Newton in the passives deck
   With three copies of q_decoder (one per Q setting) the deck's first
   operating point fell back to a transient one. The decoder is static
   logic, so that state is its true DC state. The deck checks that every
   switch gate sits at a rail against its complement and that the ladder
   sits at mid-supply, and stops otherwise.

Every ac run of the tuned-slice deck settled the loop again
   With the tap string, the replica cell and the loop's own reference in
   the tuning level, Newton no longer found the tuned slice's operating
   point from the tuning level's nodesets, whose deck has no slices' inner
   nodes. Each of the deck's eight operating points (one before each ac
   run) then failed gmin and source stepping and settled by the 300 us
   transient, about 3 minutes each. The CI run on the tap-string revision
   failed model_f0, and with it the gmA fault that model_f0 catches; a
   rerun of that deck alone at typical had settled six of its eight
   operating points after 22 minutes, so with the whole filter's runs
   before it the bench could not end within its 30 minutes in a loaded CI
   run. The deck is now two runs. The first finds the working state once,
   by the transient where it must, and writes it out whole; the bench turns
   every node voltage of it into a nodeset, and the measuring run starts
   Newton there. At typical, code 18, the first run took 3.5 minutes and
   the measuring run 15 s, with every operating point found by Newton; at
   slow_cold, code 27, Newton found the first run's state too, and the
   whole bench took 3.3 minutes with f0_error_pct 0.12% (development runs
   of benches/model.py with the corners' headers, extracted slice).

The planted gmA fault's filter had no operating point at fast_cold
   In the CI run of the two-run slice deck, the model bench under the
   planted gmA fault (one gmA slice's inputs swapped) gave no figure at
   fast_cold: Newton and gmin stepping missed the trimmed filter at code 13
   from the typical nodesets, and the settling fallback did not reach the
   working state, so model_f0 had no value there and the fault did not
   count as caught. The model bench now starts its trimmed run on the
   filter's state carried from 3.3 V and 27 C, where Newton finds it, by
   the trim-yield run's dc sweeps of the temperature and the supply. Under
   the fault the model then read 13.14% at fast_cold (development run of
   the patched tree at that corner).

The model's law against the unit-count law
   At typical the model's f0 ratio lies 0.65% below the unit-count law at
   code 0 and 0.16% above it at code 31, beyond the budget's 0.3% law line
   at the lowest codes. The calculator now takes this residue from the
   model (dowsefilter/f0_residue.txt, written by make model_residue). The
   corners' codes did not change, because the fast corners' nominal
   618.88 kHz lies 70 Hz below the boundary where the two laws part. On
   the tap string's law the residue, taken again on the final circuit,
   reads -0.83% at code 0 and +0.21% at code 31; it moved by at most 0.14%
   from the one taken before the replica cell's last change, and no
   corner's code changed (make model_residue, modelblocks at typical).

Control register and co-simulation
----------------------------------

Stock power grid on a small block
   The flow stopped in the power grid (PDN-0185) with a 50 um core. The die
   is 130 um with a 90 um core, the smallest the stock grid accepted.

Slack per corner
   OpenROAD 26Q2's report_worst_slack has no -corner option. The flow script
   asks sta::worst_slack_scene for each corner, and the 5% derate was seen to
   move the slacks (hold at slow from 0.854 to 0.804 ns).

Chip-level density rules
   The kit's DRC deck flags 15 density and fill-coverage rules on the routed
   register (global and 800 um-window rules on the fill layers, Metal1 to
   Metal5 and the two top metals). These are met by the chip's own fill, not
   by a 130 um block. The flow script prints them on a line of their own and
   does not count them in flow.route_violations. This is a waiver. ORFS's
   own metal fill cleared only the top-metal items, so it is left off.

Co-simulated outputs never moved
   With no timescale in the wrapper the Icarus side advanced in units of
   1 s. A timescale in the wrapper and a 100 ns Verilog tick, longer than any
   step ngspice takes back, fixed both this and the time-reversal errors that
   made the sign-off tool void the run.

Ring read at the wrong frequency
   vcm settles with a time constant of about 60 us after the supply ramp, so
   at the first planned step (55 us) the ring read 282 kHz. The steps now
   come at 350 and 450 us. Without a bridge into an analog load the step
   limit of the ring windows did not hold and the ring read 443.6 kHz rather
   than 481.9 kHz, so a 10 MHz pacer drives an analog load through a bridge
   in those windows only.

Tools
-----

Netlists of leaf cells define nothing when included
   xschem writes the top cell as a commented ``**.subckt``, which the
   sign-off tool reads and a plain ngspice run does not. Dev runs include an
   uncommented copy.

ngspice control-block traps
   Vectors vanish when the next analysis runs, ``.param`` values are not
   visible in ``.control`` (``.csparam`` is), a one-point ``ac lin`` sweep
   cannot be indexed, ``meas`` prints its own ``name = value`` line, and a
   noise input source needs an ac value. ``ac lin 2`` gives one point (the
   model's decks use three and read the first and last), an expression can
   be indexed only once ``let`` has assigned it, and after a second noise
   analysis ``setplot noise1`` finds nothing (``setplot previous`` does).

Benches over their time-outs in CI runs
   The clean-clone CI run of 4c0f068 stopped the trim bench at fast_cold
   after its 15 minutes, so every row that it measures went without a value
   there. Each run after the untrimmed one started at code 5 from code 18's
   operating point, where Newton failed and dynamic gmin stepping took about
   3 minutes a run. Alone on one core, with the CI run's netlist, the bench
   took 21.7 minutes. The trimmed run now writes its operating point out,
   and it starts the runs at Q=0.5, at Q=5 and the distortion transient,
   which then converge directly: 11.2 minutes alone, with the same figures
   to five digits (f0 494.999 kHz, Q 1.01088, THD -54.56 dB, f0 516.12 and
   479.93 kHz at Q=0.5 and Q=5). In the CI run its runs took 1.1 to 1.6
   times their time alone, so the bench's limit is now 25 minutes. The CI
   run of dbb1a02 then stopped q5ring at slow_cold after 8 minutes, where
   its operating point falls into gmin stepping from the typical nodesets,
   and the co-simulated power-up after 15; alone they took 5.8 and 12.9
   minutes. Each bench's limit now leaves room for a loaded run over its
   longest time alone or in a CI run (q5ring 20 minutes, cosim 40, the
   model bench 45 after 20 at fast_hot, ac and psrr 15 after 4 and 3.4),
   and the co-simulated power-up is the first of the project's own rows,
   so that it starts beside the other benches rather than alone at the end.
