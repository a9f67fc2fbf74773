Design notes
============

Each entry is a failure met while building the first cut, with its cause and
the fix. Figures are from schematic simulations at the corner named.

Whole filter
------------

Operating point does not converge
   Newton, gmin stepping and source stepping all fail on the whole filter at
   every corner, and so do nodesets taken from a settled power-up transient.
   The vdga loop alone, with ideal bias and an ideal vcm, converges only by
   chance: adding the unconnected q_decoder stops it again. ngspice then
   falls back to a 10 us transient operating point, which leaves the vcm
   filter uncharged (vcm near 6 mV) and silently gives a dead circuit.
   The 1 ms transient operating point (``optran 0 0 0 20u 1m 0``) works at
   Q=1 at the typical corner only. A power-up transient from zero with a 1 us
   supply ramp works everywhere it was tried, so the time-domain benches
   (trim, tran, q5ring, q5mc, supply, offset, psrr) start at power-up and
   measure after 290 us. The benches that need an ac operating point (ac,
   noise) keep the 1 ms transient operating point and fail where it fails.
   The cause inside the circuit is not found yet.

Gear integration damps the Q=5 ring
   With a 1 us step limit the Q=5 ring-down read Q of 3.2 at 357 kHz, against
   6.2 at 483 kHz with a 50 ns limit. Every bench that measures a 500 kHz
   waveform therefore limits the step to 50 ns (20 ns for the coil drive).

Excess phase at Q=5
   With the first 0.4 pF bridge capacitor the Q=5 ring-down gave Q of 6.24 at
   typical. The slices' mirror and shifter poles give about 39 mrad of lag
   each in gmA and gmB, against the 10 mrad that the plan assumed. Cb was
   raised to 0.8 pF (23 um square), which gave Q of 4.94 at typical.

LP servo winds up at power-up
   At power-up the servo's integrator starts at 0 V, so the LP node rails at
   3.2 V and the integrator, whose tail is 90 pA on 10 pF, slews at about
   9 V/s. x is still at the rail 800 us after power-up, so every LP figure of
   a power-up run (response, lp_offset_sigma) is wrong until the servo gets an
   anti-windup path or a preset of its integrator.

gm_slice
--------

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
   noise input source needs an ac value.
