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

The 5-bit code shorts binary-weighted segments of the rppd ladder Rb in the
constant-gm core, so that Rb at a code is r = 1.325 - 0.0181 code times Rb at
code 18, the nominal and reset code. Every gm goes as 1/r. 1/gmC is 70% of
R1eff and follows the code, while R1's rppd part does not, so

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
   * - half a trim step (r = 0.80 slow, 1.28 fast)
     - +/-0.93%
     - +/-0.62%
   * - temperature drift left after a centred target, gm*Rb coefficient known to +/-100 ppm/K
     - +/-0.7%
     - +/-0.7%
   * - trim law against the real gm*Rb of the code (unit-count law)
     - +/-0.7%
     - +/-0.7%
   * - gm*Rb over supply, 3.3 V against 3.0 or 3.6 V
     - +/-0.4%
     - +/-0.4%
   * - MOS capacitance at n, z, x and w against MIM
     - +/-0.5%
     - +/-0.5%
   * - worst sum, unit-count law
     - 3.2%
     - 2.9%
   * - worst sum, with the model's law (+/-0.2%)
     - 2.7%
     - 2.4%

The temperature line assumes that gm*Rb rises by about +200 ppm/K, which
cancels rppd's drift (170 ppm/K, 0.4 ppm/K^2) through f0's (gm*Rb)^0.85
dependence. The first-cut bias core has gm*Rb falling at about -305 ppm/K
(its own bench, typical), so the drift line is larger than planned until the
core's inversion level is set for it.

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

All figures are from the schematic with the kit's junction areas and
estimated wire loads, from the sign-off run whose table is in the README. No
block is drawn yet.

.. list-table:: Measured on the schematic, sign-off run of this cut
   :header-rows: 1

   * - Figure
     - typical
     - worst corner
     - limit
   * - f0 at Q=1, trimmed
     - 497.4 kHz (code 20)
     - 427.5 kHz at slow_hot (code 31)
     - 485 to 515 kHz
   * - Q at Q=1, trimmed
     - 1.105
     - 1.132 at slow_hot
     - 0.88 to 1.12
   * - untrimmed f0 (code 18)
     - 481.6 kHz
     - 372.6 (slow_hot) and 646.7 kHz (fast_cold)
     - 375 to 625 kHz (stretch)
   * - f0 and Q at Q=0.5, trimmed
     - 495.9 kHz, 0.546
     - 429.8 kHz, 0.559 at slow_hot
     - 475 to 525 kHz, 0.44 to 0.56
   * - f0 and Q at Q=5, trimmed
     - 501.3 kHz, 5.16
     - 435.4 kHz at slow_hot, 6.41 at fast_hot
     - 475 to 525 kHz, 4 to 6
   * - Q=5 ring-down, code 18
     - 4.94 (signoff sim) 
     - 4.58 at slow_cold
     - 4 to 6
   * - sigma Q/Q at Q=5
     - 3.25%
     - (typical only)
     - 4%
   * - BP THD, 100 mV at f0
     - -57.9 dB
     - -42.3 dB at slow_hot
     - -30 dB
   * - BP gain error, coil drive
     - 0.33 dB
     - (typical only)
     - 0.5 dB
   * - supply current, Q=0.5 / 1 / 5
     - 116.1 / 97.1 / 81.9 uA
     - (typical only)
     - 180 uA
   * - BP PSRR at 100 kHz
     - 46.5 dB
     - 44.4 dB at slow_cold
     - 40 dB (stretch)
   * - LP offset sigma
     - 5.70 mV
     - (typical only)
     - 3 mV

The Q=5 ring-down at typical (4.94) is from `signoff sim` of the q5ring bench;
the rest is from the whole sign-off run.

Plots
-----

The plots in doc/plots are written by scripts/plots.py from the typical-corner
schematic runs.

.. image:: plots/distortion.png

.. image:: plots/ringdown.png

Limitations of this cut
-----------------------

- The whole filter has no operating point that ngspice's Newton iteration
  finds, so the benches start at power-up and measure after 290 us. The ac
  and noise benches, which need an operating point, use a 1 ms transient
  operating point and fail where it fails.
- The LP servo winds up at power-up and needs far longer than a bench's
  window to bring x back to vcm, so the LP figures of this cut are not valid.
- vcm settles to 1% in 150 to 500 us after a supply ramp.
- Current-mode outputs are not part of this IP yet.
