dowsefilter datasheet
=====================

dowsefilter is a voltage-mode biquad that selects the 500 kHz carrier of an
inductive proximity sensor's coil. The input drives the floating capacitor C1
into node n (HP). gmA integrates n against vcm into C2 at z (BP). gmB converts
z into two mirrored currents: one into w, where gmC is connected as the
resistor 1/gmC, so that w = beta z with beta = gmB/gmC, and one into C3 at x
(LP). R1 closes the loop from w to n. A PI servo holds x at vcm.

With R1eff = R1 + 1/gmC and C1' = C1 plus the capacitance of node n,

.. math::

   D(s) = s^2 + \frac{s}{R_{1eff} C_1'} + \frac{g_{mA}\,\beta}{R_{1eff} C_1' C_2},
   \qquad
   \omega_0 = \sqrt{\frac{g_{mA}\,\beta}{R_{1eff} C_1' C_2}},
   \qquad
   Q = \omega_0 R_{1eff} C_1'.

HP has the gain C1/C1', BP at z has the gain -Q^2/beta = -Q at f0, and LP has
the gain -gmC R1eff C1/C3, which is 1 by design in every Q setting. gmC R1eff
follows the trim code, so C3 is a bank that the code switches with it (Trim).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
     - one supply
   * - in
     - input
     - see the Q select table
     - coil signal, AC-coupled by C1
   * - hp, bp, lp
     - output
     - vcm plus the signal
     - each drives the next stage's gate (50 fF)
   * - vcm
     - output
     - vdd/2
     - signal ground for the next stage (100 fF)
   * - trim0 to trim4
     - input
     - 0 or vdd, static
     - f0 code, f0 rises with the code, 18 is nominal
   * - qsel0, qsel1
     - input
     - 0 or vdd, static
     - Q select

Operation
---------

All outputs are taken against vcm, which the filter drives for the next
stage. Every transconductor is a whole number of one 3.6 uS slice: gmA is 9
slices, gmB is 5 with a second output to x, and gmC is 10, 5 or 1 slices for
Q of 0.5, 1 and 5. R1's rppd part is 11.9, 23.9 and 119 kohm in the same
settings, so R1's share of R1eff stays at s = 0.3.

.. list-table:: Q select
   :header-rows: 1

   * - qsel1 qsel0
     - Q
     - gmC slices
     - R1
     - input limit, peak
   * - 00
     - 1
     - 5
     - 23.9 kohm
     - 100 mV
   * - 01
     - 0.5
     - 10
     - 11.9 kohm
     - 200 mV
   * - 10
     - 5
     - 1
     - 119 kohm
     - 4 mV
   * - 11
     - 1 (reserved code)
     - 5
     - 23.9 kohm
     - 100 mV

The input limits keep w, which carries Q^2 times the input at f0, within
100 mV. The control pins are static during operation.

Control register
----------------

The trim and Q pins are driven through the chip's level shifters from a
register on the core side (rtl/control_register.sv), clocked by the core's
20 MHz configuration clock. The level shifters belong to the chip and are
not part of the IP.

.. list-table::
   :header-rows: 1

   * - Field
     - Bits
     - Reset
     - Write
   * - trim
     - 4:0
     - 18
     - loaded with qsel on a one-cycle write strobe
   * - qsel
     - 1:0
     - 00 (Q=1)
     - 11 is refused, and the whole write is dropped

Reset is asynchronous and active low. A refused write leaves both fields at
their last legal values, so the pins never carry the reserved code from the
register.

Trim
----

The tuning loop holds every slice's gm at 1/(4 R_ref). R_ref is set by a
fixed rppd string with 32 pairs of taps symmetric about its midpoint, each
piece carrying a short rhigh part, and the 5-bit code picks the pair that
the replicas' inputs take through a tree of transmission gates. The inputs
draw no current, so no switch resistance enters the law. R_ref at a code is
r times R_ref at code 18, the nominal and reset code, with

.. math::

   r = 1.41^{(18-\mathrm{code})/18} \quad (\mathrm{code} \le 18), \qquad
   r = 0.717^{(\mathrm{code}-18)/13} \quad (\mathrm{code} > 18)

Every gm goes as 1/r. 1/gmC is 70% of R1eff and follows the code, while R1's
rppd part does not, so to first order

.. math::

   \frac{f_0(\mathrm{code})}{f_0(18)} = \frac{1}{\sqrt{r\,(s + (1-s)\,r)}}

and Q moves by at most +4% and -3% over the codes that the corners need.
LP's gain goes as (1 + gmC R1) C1/C3 and so as (1 + 0.44/r), from -0.81 dB
at code 0 to +0.99 dB at code 31 against code 18 with a fixed C3. C3 is
therefore a fixed 5.07 pF and five binary-weighted capacitors of 39.3 fF to
629 fF, each with an nMOS switch to vss at its bottom plate, driven by the
trim bits. That line in the code meets (1 + 0.44/r) within 1.6% at every
code, so the code moves LP's gain by at most 0.3 dB, where a fixed C3
would let it move by 1.8 dB. These figures are the law's and the bank's
design values (xschem/c3_bank.py); the measured LP gains are under
Performance and in the design notes. The half step of f0 is 0.84% at code 0 and 1.04% at code 31, and the corners'
codes (27 at the slow corners, 5 at the fast ones) leave 12.8% and 10.0% of
r to the string's ends for the replicas' static error, which a die carries
into its own measurement.

Trim procedure:

1. With the reset code (18) and Q=1, measure f0 once at 3.3 V and 27 C.
2. Give that figure to the trim calculator (dowsefilter.trim.pick_code). It
   predicts f0 at every code with the law above plus the residue that the
   model gives at typical (dowsefilter/f0_residue.txt), and picks the code
   nearest 498 kHz. The target sits 2 kHz low because on an earlier cut of
   the replica cell the fast corners landed 0.5 to 0.8% above their
   prediction at 27 C, and f0 at Q=0.5 sits about 4.4% above f0 at Q=1. In
   the CI run of d43c722 they land +0.02% (fast_cold) and -0.23%
   (fast_hot) from it, and f0 at Q=0.5 reads at most 516.1 kHz, so the
   2 kHz no longer buys margin that a row needs.
3. Write that code through the control register. It is then held over
   supply and temperature.

Error budget
------------

The budget for f0 after trim at Q=1, at the corners' codes:

.. list-table::
   :header-rows: 1

   * - Contribution
     - slow corners
     - fast corners
   * - half a trim step (codes 27 to 28 slow, 4 to 5 fast)
     - +/-1.05%
     - +/-0.84%
   * - temperature drift against 27 C, rhigh in every piece of the string
     - +/-0.25%
     - +/-0.25%
   * - replica tracking over temperature and supply
     - +/-0.5%
     - +/-0.5%
   * - the string against the law at the resistor corners
     - +/-0.3%
     - +/-0.3%
   * - supply, 3.3 V against 3.0 or 3.6 V
     - +/-0.3%
     - +/-0.3%
   * - MOS capacitance at n, z, x and w against MIM
     - +/-0.5%
     - +/-0.5%
   * - worst sum
     - 2.9%
     - 2.7%

The same error split as measured at each corner. The calculator's own
prediction at 3.3 V and 27 C gives the quantisation. The model at the
corner's supply and temperature, against that prediction, gives the drift
and the law's error together. The extracted filter against the model gives
what the model leaves out. The quantisation and the final error are
against 500 kHz, the two between against the figure before them; the
calculator aims at 498 kHz. The nominal f0 and the
extracted f0 come from the trim bench and the model's figures from the
model bench, both in the sign-off run of the clean-clone CI run of commit
d43c722 (extracted slice, other blocks schematic).

.. list-table:: f0 after trim, Q=1
   :header-rows: 1

   * - Corner
     - code
     - nominal f0
     - quantisation (calculator)
     - drift and law (model)
     - model against extracted
     - f0 extracted, error
   * - typical
     - 18
     - 495.20 kHz
     - -0.96%
     - -0.12%
     - +0.12%
     - 495.20 kHz, -0.96%
   * - slow_cold
     - 27
     - 406.55 kHz
     - -1.22%
     - -0.46%
     - +0.09%
     - 492.07 kHz, -1.59%
   * - slow_hot
     - 27
     - 406.55 kHz
     - -1.22%
     - -1.03%
     - +0.09%
     - 489.27 kHz, -2.15%
   * - fast_cold
     - 5
     - 616.21 kHz
     - -1.02%
     - -0.14%
     - +0.16%
     - 495.00 kHz, -1.00%
   * - fast_hot
     - 5
     - 616.21 kHz
     - -1.02%
     - -0.40%
     - +0.17%
     - 493.77 kHz, -1.25%

These are nominal dies. Over mismatch the replicas add a static error of
3.14% sigma at typical, code 18, and 4.47% at slow_cold, code 27
(tunestatic over 30 samples, schematic replica cell), fixed for a given
die, so it is trimmed out with f0 and takes from the string's spare. Its
change with temperature and supply is not trimmed out: over 30 mismatch
samples a corner, each trimmed at 3.3 V and 27 C (make trimyield,
doc/records/trimyield.txt, run before the tuning loop's clamps fed its
input and before the start-up bench took the corners' codes), every die
locked and started, and 119 of 120
landed within 485 to 515 kHz; at slow_cold the trimmed f0 spread by 1.0%
sigma about the calculator's prediction, and one die landed at 484.56 kHz.
The replicas' static error is still over its 2 to 3% target and is listed
in signoff/pending.

Performance
-----------

Every figure below is from the sign-off run (`signoff run
signoff/dowsefilter.toml`) of the clean-clone CI run of commit d43c722
unless the source says otherwise. "Extracted slice" means the 24 signal
slices are simulated from gm_slice's extracted layout, with every other
block, the replica cell and the tap string among them, from its schematic;
"schematic" marks a bench with no signal slice in it. The corners are
typical (tt, 3.3 V, 27 C), slow_cold and slow_hot (ss,
3.0 V, wcs passives, -40 and 105 C) and fast_cold and fast_hot (ff, 3.6 V,
bcs passives, -40 and 105 C).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - worst, corner
     - source
   * - f0 at Q=1, trimmed
     - 485 to 515 kHz
     - 495.2 kHz
     - 489.3 kHz at slow_hot, 495.2 kHz at typical
     - extracted slice
   * - Q at Q=1, trimmed
     - 0.88 to 1.12
     - 1.001
     - 1.020 at fast_hot, 0.985 at slow_cold
     - extracted slice
   * - sigma Q/Q at Q=5
     - 4%
     - 4.92% over 30 samples (missed)
     - typical only
     - schematic mismatch, extracted slice
   * - LP offset sigma
     - 3 mV
     - 1.46 mV over 30 samples
     - typical only
     - schematic mismatch, extracted slice
   * - BP noise at Q=1, 1 kHz to 5 MHz
     - 250 uV
     - 171.3 uV
     - typical only
     - .noise, extracted slice
   * - BP THD at Q=1, 100 mV at f0
     - -30 dB
     - -56.5 dB
     - -54.6 dB at fast_cold
     - extracted slice
   * - supply current, Q=0.5 / 1 / 5
     - 180 uA
     - 134.6 / 118.0 / 104.7 uA
     - typical only
     - extracted slice
   * - BP PSRR at 100 kHz (stretch), supply to bp against vcm
       (output-referred)
     - 40 dB
     - 49.3 dB
     - 48.0 dB at fast_cold; divided by the BP gain at 100 kHz
       (input-referred) it falls below 40 dB, 35.3 dB at typical, where
       the ac bench passes -13.95 dB at 100 kHz
     - extracted slice
   * - untrimmed f0, code 18 (stretch)
     - 375 to 625 kHz
     - 495.2 kHz
     - 404.1 kHz at slow_hot, 618.0 kHz at fast_cold
     - extracted slice
   * - HP, BP, LP against the ideal, f0/4 to 4 f0, at the corners' codes
     - 1 dB
     - 0.39 dB
     - 0.90 dB at slow_hot and 0.87 dB at slow_cold (BP at 1.94 MHz),
       0.56 dB at fast_cold
     - extracted slice
   * - BP gain error, coil drive
     - 0.5 dB
     - 0.18 dB
     - typical only
     - extracted slice
   * - bias start-up, at the corners' codes
     - 20 us
     - 9.7 us (1 us ramp), 14.5 us (100 us ramp)
     - 17.7 us at slow_hot, 100 us ramp
     - extracted slice
   * - vcm buffer phase margin
     - 60 deg
     - 101.8 deg
     - 95.0 deg at fast_hot
     - schematic
   * - LP servo phase margin, both modes
     - 60 deg
     - 79.5 deg
     - 70.0 deg at fast_hot
     - extracted slice (gmB's slices), C3 at code 31
   * - tuning loop phase margin, broken in the bank's gate line, codes 0,
       18, 31 and the corner's own
     - 60 deg
     - 76.9 deg (code 0)
     - 69.3 deg at fast_cold, code 0
     - extracted slice
   * - sb loop phase margin, code 18 (own)
     - 60 deg
     - 65.9 deg
     - 60.9 deg at fast_cold
     - schematic (tuning level)
   * - model f0 against the transistors, Q=1
     - 2%
     - 0.12%
     - 0.17% at fast_hot
     - model against extracted slice
   * - model Q against the transistors, Q=1 (own)
     - none
     - 0.14%
     - 0.32% at fast_hot
     - model against extracted slice
   * - Q=5 ring-down, code 18 (own)
     - 4 to 6
     - 4.86
     - 4.37 at slow_cold, 5.61 at fast_hot
     - extracted slice
   * - f0 and Q at Q=0.5, trimmed (own)
     - 475 to 525 kHz, 0.44 to 0.56
     - 515.5 kHz, 0.484
     - 516.1 kHz and 0.478 at fast_cold
     - extracted slice
   * - f0 and Q at Q=5, trimmed (own)
     - 475 to 525 kHz, 4 to 6
     - 482.8 kHz, 5.09
     - 478.8 kHz at fast_hot, Q 3.90 at slow_cold and 7.17 at fast_hot
       (Q missed)
     - extracted slice
   * - LP settling after power-up (own)
     - 1000 us
     - 420 us
     - 799 us at slow_cold
     - extracted slice
   * - one slice's gm sigma/mean, main output (own)
     - 3%
     - 2.68% over 30 samples
     - typical only
     - schematic mismatch, extracted slice
   * - f0 step through the co-simulated register, code 18 to 31 at Q=5 (own)
     - 3%
     - 0.04% (478.8 to 632.5 kHz)
     - typical only
     - extracted slice, register in Icarus
   * - register testbench failures, unknown outputs after reset
     - 0, 0
     - 0 of 114 checks, 0 of 202 checks
     - one corner
     - Icarus
   * - register setup and hold slack, 5% derate
     - 0 ns
     - setup 38.95 ns (slow), hold 0.22 ns (fast)
     - worst of slow and fast
     - OpenROAD flow, routed
   * - register route and DRC violations
     - 0
     - 0
     - one corner
     - OpenROAD flow, routed; the kit's chip-level density rules are waived
       (design notes)

The register occupies 807 um2 in 51 cells on a 130 um die of its own (flow bench, sign-off run).

Model
-----

dowsefilter.model solves the small-signal network of the biquad: the three
transconductors as counts of one slice with their tracking errors, each
slice's output conductance, excess phase and terminal capacitances, R1 as a
distributed RC line, Cb, Rz in series with C2, C3's bank at the code and
the servo at x, and the tuned gm from the ladder. The model bench measures
the slice at the tuning loop's own current, the ladder and C3's bank at
every code, R1 through the decoder and the kit's capacitors, all at the
corner's own supply and temperature, and then compares the model's f0 and
Q at Q=1 with the whole filter's ac at the code the calculator picks. The model also gives the BP noise from the slices',
the resistors' and the vcm buffer's noise densities: 171.4 uV at typical
(model bench, sign-off run) against the noise bench's 171.3 uV.

Records that take longer than CI are make targets, and their tables are
kept in doc/records. They were made before the tuning loop's anti-windup
and the vcm buffer's wider output stage, and were not run again on this
revision:

.. list-table::
   :header-rows: 1

   * - Record
     - Target
     - Result
   * - f0 at Q=1 over all 32 codes, five corners (model)
     - make model_records
     - the nearest code lands within 485 to 515 kHz at every corner
   * - BP noise over the Q settings, typical (model)
     - make model_records
     - 178.2, 172.4 and 266.4 uV at Q of 0.5, 1 and 5 (limit only at Q=1)
   * - BP THD over input level (25 to 200 mV) at codes 5, 18 and 27, and
       at Q=0.5 and Q=5, typical (extracted slice)
     - make records_tran
     - -49.1 dB or lower everywhere, every entry passes -30 dB

Curves
------

Made by `make plots`, which runs the benches it plots (typical, extracted
slice, unless the title says otherwise). They were made on commit
3f3b11f, before the tap string, the replica cell, the tuning loop's
anti-windup and C3's bank, and make plots was not run again since.

.. image:: plots/responses.png

.. image:: plots/f0_code.png

.. image:: plots/ringdown.png

.. image:: plots/bp_noise.png

.. image:: plots/distortion.png

.. image:: plots/gm_slice_layout.png

Limitations
-----------

- Q at the Q=5 setting moves from 3.90 to 7.17 over the corners, with the
  process corner's trim code, and its mismatch sigma is 4.92% over 30
  samples, both from the sign-off run above. Both are missed after three
  recorded attempts each (design notes).
- The zero of Rz with C2 raises BP toward 4 f0 most at the slow corners,
  where Rz C2 is largest after the trim, because Rz does not follow the
  trim code as the slices' gm does. The response against the ideal
  reads 0.90 dB at slow_hot and 0.87 dB at slow_cold, BP at 1.94 MHz,
  against the 1 dB limit (sign-off run above).
- Over 30 mismatch samples at each slow and fast corner every die locked
  and started (make trimyield, a record made before this revision's tuning
  loop changes and not run again), and one of 120 landed under 485 kHz
  (484.56 kHz at slow_cold), from the replicas' static error, which is
  over its 2 to 3% target.
- vcm settles with a time constant of about 60 us after a supply ramp (cosim
  bench, development runs at typical).
- Current-mode outputs are not part of this IP.
