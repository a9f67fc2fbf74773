Design review
=============

Before design, the plan was read for faults that could be shown with a
concrete failing case worked by hand. Each finding below gives that case, its
severity and its fix, which the architecture as built carries, and the row or
run that keeps it covered. No limit of the specification was eased by any
fix.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - BP taken at w leaks HP through 1/gmC. At typical, Q=1, C1 = 1 pF and
       Cn = 150 fF, BP at f0 was 2.0 dB low and HP 1.2 dB low.
     - serious
     - BP is taken at z, C1 is 4 pF so that Cn/C1 is near 4%, and
       R1eff = R1 + 1/gmC is counted in every Q setting.
     - rows response and bp_transient
   * - R2
     - R1's own capacitance (about 280 fF on 1.53 Mohm) removed the damping at
       Q=5, with poles in the right half-plane near 460 kHz, while an ac run
       still showed a normal peak.
     - serious
     - C1 is 4 pF and R1's rppd part at Q=5 is 119 kohm, so its capacitance is
       near 25 fF. Inputs at Q=5 are limited to 4 mV peak.
     - project rows q5_ringdown (every corner) and q_at_q5, row q5_sigma
   * - R3
     - The trimmed-f0 budget summed to 3.1 to 3.3% at fast_hot and at wcs
       passives with 105 C, once rppd's tc2 and the law error of gm*Rb
       against the code were counted.
     - serious
     - The budget is kept per corner, slow_hot and fast_cold were added, and
       the calculator's target is centred on the known drift.
     - row f0_trimmed at five corners, row model_f0 (model against the extracted slice, 0.19% at worst), the model's f0 record over every code
   * - R4
     - Noise paths were misattributed, and the thermal total at w was about
       163 uV against a 150 uV target.
     - minor
     - BP at z filters gmB and gmC, and the vcm buffer's density is held at
       35 nV/sqrt(Hz) or less.
     - row bp_noise
   * - R5
     - 100 mV at Q=5 would put 2.5 V on w.
     - minor
     - Input limits of 200, 100 and 4 mV peak at Q of 0.5, 1 and 5.
     - project row q5_ringdown at 4 mV, the README's port table
   * - R6
     - A response row at a fixed code judged trim error (HP at f0/4 was
       3.5 dB off at the extreme corners), not function.
     - minor
     - The ac bench compares each output with the ideal biquad at the f0 and
       Q that it measures.
     - row response
   * - R7
     - The servo pair at 20 um^2 per device gave 1.42 mV alone.
     - minor
     - 30 um^2 or more per device.
     - row lp_offset_sigma

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - Fourteen trimmed ladders inside R1 put several pF of switch junction
       along R1 at Q=5, against the 144 fF that keeps the damping factor
       above 0.85.
     - serious
     - The code trims only Rb, and 1/gmC is 70% of R1eff, so Q follows the
       trim to within +4% and -3%. R1 keeps two bypass switches.
     - rows q_at_q1 and f0_trimmed, project rows q5_ringdown and q_at_q5
   * - R9
     - A 40 fF bridge across R1 gave 0.0045 rad of lead against a net lag of
       0.029 rad, so Q came out 5.85 at Q=5 (6.9 with 150 fF at w).
     - serious
     - Cb = ((1-s)/s)*Cw + phi_m*C1/(Q*s^2), about 0.3 to 0.55 pF, set on the
       simulated ring-down. Idle gmC slices are off, with their capacitance at
       w counted.
     - project rows q5_ringdown and q_at_q5, row q5_sigma
   * - R10
     - f0 goes as (gm*Rb)^0.85, so a flat gm*Rb left a centred residue of
       +/-1.1% and a budget sum of 3.06%.
     - serious
     - gm*Rb is aimed at +200 ppm/K, and the budget uses r of 0.80 and 1.28.
     - row f0_trimmed at five corners, row model_f0 (model against the extracted slice, 0.19% at worst), the model's f0 record over every code
   * - R11
     - One slice's gm spread of 3.5 to 5% at the pole floor made sigma Q/Q
       at Q=5 3.1 to 4.5%.
     - serious
     - A slice must hold sigma(gm)/gm at 3% in its own bench first.
     - project row slice_gm_sigma, row q5_sigma
   * - R12
     - A linear 0.75 to 1.30 ladder left 1.9% spare at the fast end.
     - minor
     - r(code) = 1.325 - 0.0181*code, code 18 nominal and reset.
     - row f0_trimmed at fast_cold and fast_hot, trim calculator tests at both
       ends of the range
   * - R13
     - (1-s)*Cw from w adds 42 to 105 fF to node n.
     - minor
     - Cn's budget is 260 fF with this term.
     - rows response and f0_trimmed
   * - R14
     - Output conductance at w and z lowers Q at Q=5 by 7 to 13%.
     - minor
     - Counted in the Q=5 sizing, with long output channels.
     - project rows q5_ringdown and q_at_q5

Cases read after the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A bias core that stays in its zero-current state reads a flat leakage
       current after the ramp, so a settling time measured against its own
       final value passes, while the other benches start from an operating
       point in the working state.
     - serious
     - The start-up bench takes its target from the working operating point
       of the same corner and code, and reports the whole window as the
       settling time when the ramped current never reaches it.
     - row bias_startup at both ramps and five corners
   * - C2
     - A wrongly decoded R1 bypass at Q=0.5 gives f0 of 438 kHz and Q of 0.57,
       and no row looked at f0 or Q outside the Q=1 setting.
     - serious
     - The trim bench also measures the Q=0.5 and Q=5 settings through the
       qsel pins, with the code trimmed at Q=1.
     - project rows f0_q05, q_at_q05, f0_q5 and q_at_q5 at five corners

Review of the first cut
-----------------------

The first cut was read as a netlist, run at the five corners, and its
sign-off run was read row by row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At slow_hot the untrimmed f0 was 372.6 kHz and the calculator ran out
       of ladder at code 31, so the trimmed f0 read 427.5 kHz. The quad's gm
       follows its bias as I^0.62, so gm*Rb of the constant-gm core spread
       over the corners and fell at -305 ppm/K.
     - serious
     - A tuning loop holds four replica slices at gm = 1/(N*R_ref) and
       biases every slice from the same bank. R_ref is the trimmed ladder,
       with 8% rhigh against rppd's coefficient.
     - rows f0_trimmed, f0_q05, f0_q5 and f0_untrimmed (stretch) at five
       corners, tune_loop_pm, bias_startup, the crossings
   * - F2
     - No DC operating point at any corner. The slices' switched-off second
       outputs left p2 and n2 without a DC path, the bias core sat in its
       zero-current state in context, the transient operating point ran with
       the PWL supply at 0 V, and the noise bench printed a figure when its
       working-state check failed.
     - serious
     - Clamps hold p2 and n2 at their rails while out2 is off, the bias core
       is found from the bench's nodesets, the supply's DC value is the
       working supply unless a bench is about power-up, and the working-state
       check stops the run on any failure, a value that is not a number
       included. At -40 C the nodes held only by leakage (the idle slices'
       quad sources, the current clamp's mirror diode, the decoder's NAND
       stack nodes) each got a path to a rail, and the benches state a
       nodeset on every node, generated from the typical operating point.
     - rows bp_noise and response, every bench that starts from op
   * - F3
     - At power-up the servo's integrator slewed at 9 V/s from a 90 pA tail,
       so LP was still off after 700 us and the offset row read 5.70 mV.
     - serious
     - No servo branch below 1 nA, and a power-up mode whose extra tail
       fades as 1/t from a timer (see T5). The offset is read from the
       settled state.
     - project row lp_settle, rows lp_offset_sigma and lp_servo_pm
   * - F4
     - The slices' 38.6 mrad of lag at 500 kHz put Q 7 to 13% high at Q=0.5
       and Q=1 (1.132 at slow_hot) and spread Q at Q=5 from 4.36 to 6.41.
     - serious
     - Rz in series with C2 cancels the mirror lag at every setting, Cb the
       lag of w (see T6). Q at Q=1 and Q=0.5 and the Q=5 ring-down are met
       at every corner. Q at Q=5 still reads 3.84 to 7.13 over the corners,
       because Rz and Cb do not follow the corner's trim code, and 6.33%
       sigma over mismatch; both stay in the pending list after three
       recorded attempts each.
     - rows q_at_q1, q_at_q05, q_at_q5, q5_sigma, project row q5_ringdown
   * - F5
     - Q from interpolated -3 dB crossings was 5% off on an exact biquad at
       Q=5 with 20 points a decade.
     - minor
     - f0 and Q come from a least-squares fit of 1/abs(H)^2 over the -3 dB
       band, which is exact on a biquad, and a sweep with fewer than five
       points in the band, or a response that is not a band-pass, is refused.
     - the measurement's own tests
   * - F6
     - The leaf schematics are grids of devices joined by labels, which a
       reader cannot follow as circuits.
     - minor
     - Every device table gives each device its place: a branch a column,
       drawn left to right along the signal, pmos hanging from vdd at the top
       and nmos on vss at the bottom. The sheet writer keeps the labels and
       draws a wire between stacked devices of one branch wherever their
       facing pins share a net.
     - the schematics' tests (the committed sheet is what its table types
       out, and no two devices overlap); the netlists were unchanged

Third reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A bias clamp at 1.5 times slow_cold's current leaves slow_hot 5 to 20%
       short of gm.
     - serious
     - The clamp sits at about 1.3 times the slow_hot need at code 31, where
       the replicas still deliver more than I_r, and headroom is checked at
       both slow corners.
     - row f0_trimmed at slow_hot, the crossings, the design notes' headroom
       table
   * - T2
     - The replicas' compression grows as r^2 to r^4 over the code, so 2% at
       code 18 puts f0 1.2 to 3.1% high at the fast corners.
     - serious
     - Compression at code 18 is held at 0.3% or less, and the tuned gm is
       measured at codes 0, 18 and 31. The calculator takes the model's
       residue against the unit-count law.
     - row f0_trimmed, row model_f0, the tunegm run in the design notes
   * - T3
     - The replicas' static error, about 3% sigma with few replicas, against
       3.0 and 2.4% of spare at the ladder's ends.
     - serious
     - Four replicas, each its own instance, and the static error's spread
       over 30 mismatch samples at slow_hot and fast_hot: 7.29% and 5.96%
       sigma of one slice's gm against 1/(N R_ref), and 5.82% and 4.95%
       once the ladder carried 1.5 I_r, still above the plan's 3%. At
       slow_cold 7 of 30 samples do not lock. Listed in the pending list.
     - the 30-sample run in the design notes
   * - T4
     - Slice poles at 80 MHz at a fixed gm sigma would need 178 to 238 uA.
     - serious
     - The slices keep about 3.5 to 4 uA, and Rz cancels their lag instead.
     - rows supply_current, slice_gm_sigma, q_at_q1, project row q5_ringdown
   * - T5
     - The servo's injected current can change by about 0.2 nA/us at most,
       so cancelling 50 to 110 nA takes 0.7 to 1.5 ms.
     - serious
     - A power-up mode with 17 to 27 times the normal crossover, fading out
       within about a millisecond.
     - project row lp_settle, row lp_servo_pm in each mode
   * - T6
     - Cb sized at Q=5 leaves 0.8 of the mirror lag at Q=1.
     - minor
     - Rz of R_ref's resistor mix in series with C2, sized on Q at Q=1, and
       Cb sized on Q at Q=5.
     - rows q_at_q1, q_at_q05 and q_at_q5
   * - T7
     - A 100 kHz loop crossover would miss the 20 us of bias_startup.
     - minor
     - Crossover of 200 kHz or more at the slowest corner, 185 kHz at
       slow_hot and code 31, where the bias chain still settles in 13.1 us.
     - rows bias_startup and tune_loop_pm
   * - T8
     - The smallest ladder segments are too short for an rhigh piece, and the
       switches' on-resistance rises 30% at 105 C.
     - minor
     - rhigh in the fixed part and the largest segments, switches held at
       0.05% of R_ref.
     - row f0_trimmed at five corners

Review of the tuned, drawn filter
---------------------------------

The filter with the tuning loop, the drawn slice, the model and the register
was read whole and its Q=5 setting and tuning loop taken apart in scratch
runs. A finding that this revision does not change stays open here with its
reason.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - After trim ω0 is fixed, so a fixed Rz's lead follows the corner's
       absolute R·C. Q at Q=5 read 3.84 at slow_cold and 7.13 at fast_hot.
     - serious
     - Open. A lead that follows the slices' gm, and the idle gmC slices
       taken off w with a smaller Cb, are the next revision's work.
     - project row q_at_q5, listed in signoff/pending
   * - G2
     - q5_sigma read 6.33% over 30 samples, mostly the common gm error
       through the fixed Rz and gmC's single slice.
     - serious
     - Partly. The replica cell lowers the common error (G3), the lead that
       follows gm and the larger gmC slice are still open.
     - row q5_sigma, listed in signoff/pending
   * - G3
     - The replicas' static error (5 to 11% sigma) outran the ladder's 3% of
       spare, so 5 of 13 slow_cold dies could not reach 485 kHz.
     - serious
     - Partly. Replicas in a cell of their own (gm_replica), each device an
       array of the slice's own device, and a tap string whose law leaves 10
       to 13% of spare beyond the corners' codes (H3). Every die now reaches
       its code: make trimyield landed 119 of 120 dies within 485 to 515 kHz.
       The static error reads 3.14% sigma at typical and 4.47% at slow_cold,
       over the 2 to 3% target, and its change with temperature put one
       slow_cold die at 484.56 kHz; open, listed in signoff/pending
       (replica_static_error).
     - make trimyield, tunestatic (design notes, trim yield)
   * - G4
     - At slow_cold 7 of 30 tunegm samples did not lock and 3 of 16 whole
       filter samples had no operating point.
     - serious
     - Newton misses, not dead dies: the clamp diode's nodeset was wrong and
       the whole filter's samples power up into the working state. The loop
       benches fall back to a settling transient and refuse an unsettled
       state; the start-up bench holds its sources until the power-up, so
       that its fallback settles at the working supply; the trim-yield run
       carries each die's own state from 3.3 V and 27 C to the corner by dc
       sweeps. All 120 dies of make trimyield locked and started.
     - tunestatic and make trimyield over 30 samples a corner
   * - G5
     - The loop benches drove the reference from an ideal vdd/2 through
       200 ohm, while the filter has its own rhigh divider.
     - serious
     - The divider is part of the tuning level, and every bench of the loop
       drives the product's node.
     - row tune_loop_pm at codes 0, 18 and 31, project row sb_loop_pm
   * - G6
     - The drawn slice's quads, shifters and current sources are not common
       centroid.
     - serious
     - Open, listed in signoff/pending (gm_slice_common_centroid).
     - gm_slice's own configuration, once drawn again
   * - G7
     - The model's tracking, servo and offset terms stay at defaults.
     - serious
     - Open, listed in signoff/pending (model_block_terms).
     - the model bench, once its block decks set them
   * - G8
     - q5ring runs at code 18, untrimmed, at every corner.
     - minor
     - Open. It belongs with the Q=5 revision (G1).
     - project row q5_ringdown
   * - G9
     - slicemc averaged both outputs (2.41%), while gmA and gmC use the main
       output alone.
     - minor
     - slicemc reads the main output with the second output off, 2.68%.
     - project row slice_gm_sigma
   * - G10
     - The trim test "in either order" computed one symmetric case twice,
       and benches/post.py's figures and the THD window had no tests.
     - minor
     - Partly. The trim tests pick a near tie in both orders with unequal
       values. post.py and the THD window are still untested, listed in
       signoff/pending (measurement_tests).
     - tests/test_trim.py
   * - G11
     - The model's f0 record picks its code at each corner's own supply and
       temperature.
     - minor
     - Open, listed in signoff/pending (model_f0_record).
     - make model_records
   * - G12
     - The register testbench's expected f0 comes from the same law table
       as the filter model it checks.
     - minor
     - Open, listed in signoff/pending (logic_bench_expectation).
     - row logic_bench
   * - G13
     - Stale comments and claims in the planted slice fault, the README and
       this table.
     - minor
     - Open, except where this revision rewrote the text it touched.
     - reading

Fourth reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - A triode Rz at z is modulated by z's swing and fails THD.
     - serious
     - Open. It belongs with the lead that follows gm (G1).
     - rows bp_thd and q_at_q5
   * - H2
     - W and L scaled together move the replica's gm law by 7 to 11%.
     - serious
     - Fixed for the replicas: every device of gm_replica is a k-parallel by
       k-series array of the slice's own device. A series stack has about
       half the drain-induced shift of one device, so k is set per device
       (1 to 3) to balance the law. N gm R_ref - 1 reads -0.10 to -2.64%
       at codes 0, 18 and 31 over the five corners (design notes). The gmC
       slice of larger area is open (G2).
     - tunegm at codes 0, 18 and 31 at every corner, tunestatic
   * - H3
     - A linear ladder with three sigma of spare breaks the half-step line.
     - serious
     - A string of 32 tap pairs, geometric on each side of code 18, whose
       pair the replicas' inputs take through a tree of transmission gates,
       so no switch resistance enters the law.
     - row f0_trimmed, make trimyield, row tune_loop_pm at codes 0, 18 and 31
   * - H4
     - The loop that holds sb had about 23 degrees of margin by hand
       (29 degrees in its bench).
     - serious
     - The sb pair runs at I_r with Mcd at two thirds of Mcb, which raises
       the cg pole, and CSB is sized with the replicas' arrays on sb.
     - project row sb_loop_pm at every corner
   * - H5
     - With the lead held at about 107 mrad f0_q05 would sit above 525 kHz.
     - minor
     - Open. It belongs with the Q=5 revision (G1).
     - project row f0_q05

Later findings
--------------

Findings from the project's own runs after the fourth reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - At code 27, start-up read 37.6 us (slow_hot); broken in the bank's
       gate line, tune_loop_pm read 55.2 deg (fast_cold, code 0).
     - serious
     - Clamps also feed the integrator's input; CI 10 pF, RZ 110 kohm.
     - rows bias_startup, tune_loop_pm at corners' codes
   * - J2
     - The ac bench ran code 18 everywhere; at code 27 the response read
       1.64 dB (slow_hot).
     - serious
     - C3 follows the code as LP's gain (1 + gmC R1) does; vcm's buffer
       stiffened. 0.90 dB in the CI run of d43c722.
     - row response at corners' codes; row lp_servo_pm at code 31
