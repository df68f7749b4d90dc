.. ---------------------------------------------------------------------------
.. failures.rst    design failures met on the way, with cause and fix
.. ---------------------------------------------------------------------------

=========================
amatone design failures
=========================

Each failure below cost at least one simulation. It gives the symptom, the
cause, the fix and the run that showed it. Runs named "development deck" were
made outside the benches and are not kept.

1. Loop and acquisition
=======================

1.1 Quiet loop alone settles too slowly
---------------------------------------
Symptom: the PFD, pump and filter on transistors, closed around a behavioural
beat source at Kvco 250 MHz/V, came out of the aided slew within 1 MHz but
were still 100 kHz off over the record at 2.7 to 3.7 us (development deck).
Cause: with the zero at a fifth of the crossover, the slow closed-loop pole
lies near 1.4 times the zero, about 1.4 rad/us, so a residual of a few MHz
left by the last slip needs more than 3 us to fall below 20 kHz.
Fix: an acquisition gear. The pump runs 30 uA and the filter resistor drops
to about 1.2 kohm while any slip has come within the last 1.5 us, then both
return to 5 uA and 4 kohm.

1.2 Gear too short and its resistor too high
--------------------------------------------
Symptom: with a 0.6 us hold and a 4 um transmission gate across part of R, the
gear ran overdamped with a 0.45 us tail and handed over a 100 kHz error, and
the switch-over added a further kick (development deck).
Cause: the gate's on-resistance near mid-rail left R at about 2 kohm in the
gear, so its slow pole sat near 1/(R C1). The hold ended before the gear had
settled.
Fix: R split into 1.0 and 3.0 kohm with a 12 um gate across the 3.0 kohm, a
1.5 us hold (3.3 pF bled by 1 uA), and equal nmos and pmos widths in the gate.
The same deck then held 20 kHz from 1.5 us after the release.

1.3 Slip one-shot loses slips at high beat
------------------------------------------
Symptom: the phase-domain calculation that sized the aid assumed every slip
delivers its charge. With a 17 ns one-shot a slip that comes during the pulse
is lost, which the first calculation did not model and which moved its lock
time by more than 1 us.
Cause: the one-shot cannot retrigger while its flag is high.
Fix: the calculation now drops such slips, and the aid charge was sized on
it (8.4 pC for each flag, 480 uA for 17 ns).

2. Whole-circuit run time
=========================

Symptom: a 300 ns run of the whole circuit took 192 s of CPU for 30,400 time
points, 6.3 ms a point, which projects to about 39 minutes for the 3.7 us run
at a 10 ps maximum step (development deck).
Cause: 211 MOS devices and 50 rppd devices, each an OSDI model evaluated at
every point. Replacing the rppd devices with ideal resistors in a copy saved
a quarter of the time, which the kit's resistors do not allow in the product.
Fix: the PFD's delay cells were cut from eight to four devices each and its
buffers thinned, 91 to about 70 devices.
