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
the gain -gmC R1eff C1/C3, which is 1 by design in every Q setting.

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

Trim
----

The tuning loop holds every slice's gm at 1/(4 R_ref). The 5-bit code shorts
binary-weighted segments of the R_ref ladder (rppd with an 8% rhigh share in
its fixed part and two largest segments), so that R_ref at a code is
r = 1.325 - 0.0181 code times R_ref at code 18, the nominal and reset code.
Every gm goes as 1/r. 1/gmC is 70% of R1eff and follows the code, while R1's
rppd part does not, so

.. math::

   \frac{f_0(\mathrm{code})}{f_0(18)} = \frac{1}{\sqrt{r\,(s + (1-s)\,r)}}

and Q moves by at most +4% and -3% over the codes that the corners need. The
trim calculator (dowsefilter.trim) takes one f0 measured at code 18, 3.3 V and
27 C, and picks the code whose predicted f0 lies nearest 500 kHz. The code is
then held over supply and temperature.

Error budget
------------

f0 error after trim at Q=1, per corner, as planned:

.. list-table::
   :header-rows: 1

   * - Contribution
     - slow corners
     - fast corners
   * - half a trim step (r = 0.788 slow, 1.294 fast)
     - +/-0.95%
     - +/-0.61%
   * - temperature drift against 27 C, R_ref's rhigh share cancelling rppd
     - +/-0.23%
     - +/-0.23%
   * - replica tracking over temperature and supply
     - +/-0.5%
     - +/-0.5%
   * - trim law against the unit-count law, switch resistance
     - +/-0.3%
     - +/-0.3%
   * - supply, 3.3 V against 3.0 or 3.6 V
     - +/-0.3%
     - +/-0.3%
   * - MOS capacitance at n, z, x and w against MIM
     - +/-0.5%
     - +/-0.5%
   * - worst sum
     - 2.8%
     - 2.4%

The tuning loop holds gm*N*R_ref within -1.07 to +0.54% of 1 at codes 0, 18
and 31 at every corner, most of it the replicas' compression at code 0
(tunegm runs on the extracted slice, design notes), so only R_ref*C and R1*C
set f0. Over mismatch the replicas add a static error of 5 to 11% sigma
(tunegm over 30 samples at each corner but typical), fixed for a given die,
so it is trimmed out with f0 but takes from the ladder's spare, and at
slow_cold 7 of 30 samples do not lock (design notes).

.. list-table:: Design targets against the specification
   :header-rows: 1

   * - Figure
     - Design target
     - Limit
   * - Q at Q=1
     - +/-7%
     - +/-12%
   * - sigma Q/Q at Q=5
     - 2.7%
     - 4%
   * - LP offset sigma
     - 1.5 mV
     - 3 mV
   * - BP noise, 1 kHz to 5 MHz
     - 160 uV
     - 250 uV
   * - BP THD at 100 mV
     - -40 dB
     - -30 dB
   * - supply current
     - 150 uA
     - 180 uA

Measured figures
----------------

All figures are from the sign-off run whose table is in the README, with
gm_slice (the signal slices and the replicas) simulated from its extracted
layout and every other block from its schematic.

.. list-table:: Measured, extracted slice, sign-off run of this cut
   :header-rows: 1

   * - Figure
     - typical
     - worst of the four other corners
     - limit
   * - f0 at Q=1, trimmed
     - 497.9 kHz (code 18)
     - 501.2 kHz at slow_cold
     - 485 to 515 kHz
   * - Q at Q=1, trimmed
     - 1.001
     - 1.021 at fast_hot, 0.984 at slow_cold
     - 0.88 to 1.12
   * - untrimmed f0 (code 18)
     - 497.9 kHz
     - 407.3 (slow_hot) and 619.6 kHz (fast_cold)
     - 375 to 625 kHz (stretch)
   * - f0 and Q at Q=0.5, trimmed
     - 518.4 kHz, 0.485
     - 522.0 kHz at slow_hot, 0.478 at fast_cold
     - 475 to 525 kHz, 0.44 to 0.56
   * - f0 and Q at Q=5, trimmed
     - 485.5 kHz, 5.08
     - 483.9 kHz at fast_hot, Q 3.84 (slow_cold) and 7.13 (fast_hot)
     - 475 to 525 kHz, 4 to 6
   * - Q=5 ring-down, code 18
     - 4.85
     - 4.36 at slow_cold, 5.59 at fast_hot
     - 4 to 6
   * - sigma Q/Q at Q=5
     - 6.33% over 30 samples
     - (typical only)
     - 4%
   * - BP THD, 100 mV at f0
     - -56.4 dB
     - -54.5 dB at fast_cold
     - -30 dB
   * - BP gain error, coil drive
     - 0.16 dB
     - (typical only)
     - 0.5 dB
   * - BP noise, 1 kHz to 5 MHz
     - 172.5 uV
     - (typical only)
     - 250 uV
   * - supply current, Q=0.5 / 1 / 5
     - 126.5 / 109.7 / 96.3 uA
     - (typical only)
     - 180 uA
   * - BP PSRR at 100 kHz
     - 47.7 dB
     - 47.1 dB at fast_cold
     - 40 dB (stretch)
   * - LP offset sigma
     - 1.26 mV over 30 samples
     - (typical only)
     - 3 mV
   * - LP settling after power-up
     - 420 us
     - 662 us at slow_hot
     - 1000 us (own row)

Plots
-----

The plots in doc/plots are written by scripts/plots.py from typical-corner
runs. distortion.png and ringdown.png are still those of the first cut's
schematic and have not been drawn again for this cut. gm_slice_layout.png is
the slice's layout as the script draws it.

.. image:: plots/distortion.png

.. image:: plots/ringdown.png

.. image:: plots/gm_slice_layout.png

Limitations of this cut
-----------------------

- Q at the Q=5 setting moves from 3.84 to 7.13 over the corners, with the
  process corner's trim code, and its mismatch sigma is 6.33%.
- At slow_cold the tuning loop does not lock in 7 of 30 mismatch samples,
  whose replicas need more gm than the slice gives there.
- vcm settles to 1% in 150 to 500 us after a supply ramp.
- Current-mode outputs are not part of this IP yet.
