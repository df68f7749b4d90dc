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

1.4 Gear near instability at slow_cold
--------------------------------------
Symptom: the loop bench gave 0.3 degrees of margin in the acquisition gear at
slow_cold, with the crossover at 3.0 MHz against 1.3 MHz at typ (bench loop,
slow_cold).
Cause: at 1.08 V and -40 C with vctrl near 0.46 V the pmos of the 12 um gate
is off and the nmos barely on, 1.05 kohm, so R stayed near 2.8 kohm while the
pump ran 25 uA.
Fix: 40 um devices, 200 ohm at that point. The gear then holds 32.6 to 40.9
degrees over the four corners (bench loop).

1.5 Reference spur from an integration error
--------------------------------------------
Symptom: spur_2f2_f1 at -51.6 dBc and spur_2f1_f2 at -62.2 dBc at typ, with
vctrl stepping up at each compared edge and falling at about 3.7 uV/ns in
between, as if VCO2's pin sank about 80 nA (bench pll, typ, reltol 1e-4).
Cause: the varactor channels swing several picocoulombs at 1 GHz, and at
reltol 1e-4 with a 10 ps step ngspice's truncation error in that charge
rectifies into a DC current on the varactor node. With vctrl held at the lock
point in the tank fixture, the mean pin current over 650 cycles read 82.6 nA
at reltol 1e-4, 29.2 nA at 4e-5, 16.9 nA at 3e-5, 4.3 nA at 1e-5 and -2.5 nA
at 3e-6 (development deck, typ). VCO2 alone converged the same way, to a few
nA out of the pin, which is the gate tunnelling that the kit's model gives
for the bank gates above the channel. Backward Euler at reltol 1e-4 also gave
-9.5 nA, but it damps a 1 GHz tank at 100 points a cycle, and higher gear
orders changed nothing.
Fix: every run with oscillating tanks (benches pll, loop and pulling) sets
reltol 3e-5. Bench pll at typ then gave -71.8 and -64.0 dBc, and the bump
at gear-off halved. The cost is 1.9 times the CPU time (39.4 against 20.8
minutes at typ), from 500,000 accepted and 168,000 rejected time points
against 382,000 and 26,000. Bench loop prints the pin current at both
tolerances (vctrl_pin_na, vctrl_pin_coarse_na).

1.6 Pump geared before the filter
---------------------------------
Symptom: with acq taken straight into the pump, a slip flag at slow_cold put
30 uA into the loop about 37 ns before the filter's switch gate reached
vdd - 80 mV (short run of pump and filter at slow_cold made at the review
of the first whole circuit, F7 in doc/design_review.rst).
Cause: the filter's gate was driven through a 0.3/4 um pmos to keep the
switch's channel charge out of vctrl on the way out, which slowed the way in
as well.
Fix: the filter's gate now rises through a fast device and falls through a
weak one, and the pump takes its gear from that gate. A high-threshold
inverter on the gate alone let the pump keep 30 uA for 6.3 ns after the gate
had started to fall, and gating it with the timer's inverted hold node still
left 2.8 ns (bench gear, slow_cold), because that node moves slowly. The
pump's enable is now acq and the gate both high, with acq taken after its
own inverter. The pump follows the gate within 0.1 ns on the way in and
leaves the gear 0.9 to 1.7 ns before the gate starts to fall (bench gear,
typ, slow_cold and fast_cold).

1.7 Gear current short at slow_cold
-----------------------------------
Symptom: with seven 5 uA fingers meant for 35 uA more in the gear, bench
loop read 32.0 uA up and 29.4 uA down in the gear at slow_cold.
Cause: the extra current ran through the 5 uA cascodes, whose gates are set
for the quiet pump, so the cascode sources fell to 0.11 V and 0.15 V from
the rails and both mirrors left saturation.
Fix: the gear current joins below the cascodes, where output resistance does
not matter, and eight fingers make up the rest. 38.4 uA up and 37.0 uA down
at slow_cold (operating point of the pump and filter at the lock point).

1.8 Gear's operating point floated in the loop bench
----------------------------------------------------
Symptom: bench loop gave the gear a crossover of 2.16 MHz and 30.4 degrees at
slow_cold, which the whole circuit did not show.
Cause: the loop-gain deck held vctrl through 1 Tohm, so its operating point
sat where leakage put it (0.513 V instead of 0.428 V), and the gear switch
was far weaker there.
Fix: vctrl is held through 10 kH, which is open at the loop's frequencies.

1.9 Bump at gear-off
--------------------
Symptom: the spacing was within 11 kHz before acq fell and 29 to 58 kHz off
for about 0.4 us after it, which set lock_time at 2.2 us (bench pll, typ,
reltol 1e-4).
Cause: two parts. The pump replaces the current that the simulator lets
VCO2's pin draw with a static up pulse of width I T / Icp, so the phase
offset steps by about 1.3 ns when the pump drops from 28 to 5 uA. At
reltol 3e-5 the pin current falls to about 20 nA and the bump to 27 kHz
(bench pll, typ). The rest is the channel charge of the gear switch, which
bench gear gives as 6.6 mV ns of excursion and a 0.04 mV step on vctrl at
typ. Driving the pmos gate straight from acq, so that both gates move
together, made the excursion larger (9.2 mV ns) and was not kept.
Fix: a stronger gear settles within about 0.6 us of the last slip at typ, so
the hold could be shortened from 3.3 to 2.8 pF and the bump moved earlier.

1.10 Reference spur after the VCO and gear changes
--------------------------------------------------
Symptom: with the VCO of failures 4.5 and 4.6, the gear of 1.6 to 1.9 and
the extracted combiner, spur_2f2_f1 read -51.8 dBc and spur_2f1_f2 -65.2 dBc
at typ (bench pll, typ, reltol 1e-4, run build/sim/pll-typ-r1e4), against
-71.8 and -64.0 dBc for the earlier design at reltol 3e-5. A transform of the
saved tanks over the record (development script) gave tank1, which runs open
loop, sidebands of -52.9 dBc at +20 MHz and -55.4 dBc at -20 MHz, and tank2
-51.7 and -52.1 dBc at +-10 MHz and -54 to -56 dBc at +-20 MHz. tank1's
+20 MHz line lies on 2f2-f1 beside tank2's +10 MHz line. vctrl carried
0.27 mV at 10 MHz and 0.20 mV at 20 MHz; vdd carried 7 uV and 4 uV.
At fast_cold, where the tanks swing most, the +-20 MHz lines read -49.4 to
-51.1 dBc and spur_2f2_f1 -48.7 dBc, outside its limit of -50 dBc (run
build/sim/pll-fast_cold, and the CI run).
Attempts, each a whole-circuit run at typ and reltol 1e-4:

1. C1, C2 and a 15 pF capacitor on vtune1 returned to vdd, so that the
   varactors would not see supply ripple: -51.8 and -64.1 dBc, sidebands
   unchanged (run pll-typ-vddref in a work tree). Not kept: the supply
   carries too little ripple at 10 and 20 MHz to matter (its ripple at twice
   the tones, found below, is what matters).
2. A 20 kohm and 3.7 pF low-pass on the gate line of each VCO's tail, vfix
   and bank-bias mirrors, against kicks through the shared bias: -50.9 and
   -61.3 dBc, sidebands unchanged (run pll-typ-biasf in a work tree). Not
   kept.
3. A 20 ps maximum step at reltol 3e-5: -48.7 and -54.4 dBc. vctrl's 10 MHz
   line halved to 0.16 mV, with it tank2's +-10 MHz lines fell to -56.5 dBc,
   but the +-20 MHz lines of both tanks rose by 4 dB to -49 to -50 dBc (run
   build/sim/pll-typ-20p).

Cause, as far as the three attempts ran: tank2's +-10 MHz lines follow
vctrl's 10 MHz line, that is the pin current of failure 1.5, 50 nA at reltol
1e-4 and 9 nA at 3e-5 (bench loop, typ). The +-20 MHz lines of both tanks
are not an integration artefact of the step: at a 5 ps maximum step they
read -52.2 and -54.6 dBc on tank1, as at 10 ps (run build/sim/pll5ps-typ).

Cause, found with the tank fixture (both VCOs open loop at about 0.99 and
1.00 GHz, vctrl through the idle pump and the loop filter, development decks
of 0.8 us at typ and fast_cold, 5 ps, reltol 3e-5):

- Each tank carries +-2 delta lines (delta, the spacing of the tones) of
  -36.0 to -38.2 dBc at typ without the mixer and limiter, -35.5 to
  -37.7 dBc without the combiner, and -36.4 to -38.9 dBc with vctrl from a
  source or through the filter, all with no decoupling on vdd. The +-1 delta
  lines, the direct coupling of one tone into the other tank, stay at -75 to
  -97 dBc. So the tanks are not coupled through their shared loads.
- With the top level's 200 pF on vdd the lines fall from -37 to -53 dBc at
  typ, while vdd's ripple at 2f1 and 2f2 falls from 4.5 and 4.9 mV to 0.88
  and 0.85 mV: the line follows the other tank's second harmonic on vdd in
  proportion. At fast_cold the fixture with 200 pF reads -50.8 to
  -53.3 dBc, as the whole circuit does.
- The tank's common mode carries about 2 mA at twice the tone (1.8 mV across
  0.8 ohm of local decoupling). Both coils' centre taps, and every
  vdd-referenced node of both oscillators, sat on the one vdd, so each tank
  saw the other's second harmonic beside its own and moved at twice the
  beat.

Fix: each VCO feeds its tank and its vdd-referenced nodes from vddt, 5 ohm
(rsil) from vdd with 100 pF (cap_cmim) to vss; the coil's centre tap goes to
the VCO's new pin vddt. In the fixture at fast_cold vdd's ripple at 2 GHz
fell from 1.0 to 0.14 mV, the other tank's harmonic on vddt to 27 uV, and the
+-2 delta lines to -73 to -77 dBc (-70 to -73 dBc with 3 ohm and 100 pF,
-68 to -70 dBc with 5 ohm and 50 pF). 10 ohm with 20 pF, whose resonance
with the coil's 2 nH of common-mode inductance lies near 800 MHz, halved the
swing, and 20 ohm with 20 pF stopped the oscillation (typ). The whole circuit:
spur_2f2_f1 -54.3, -54.7, -56.5 and -68.9 dBc and spur_2f1_f2 -53.0, -53.0,
-50.8 and -55.5 dBc at typ, slow_hot, slow_cold and fast_cold (bench pll,
runs build/sim/pll-CORNER-vddt); tank1's +-20 MHz lines read -73 to -75 dBc
at slow_cold.

What remains: spur_2f1_f2 moved from -64.5 to -50.8 dBc at slow_cold, while
neither tank carries a line at 2f1-f2 above -64 dBc of its tone. The tank
nodes carry about 49 mV of common mode at twice their tone, from the coil's
2 nH of common-mode inductance, in the earlier design as in this one. The
combiner's taps pass common mode as they pass the difference, its pairs send
one side to the load, and the summing node then mixes the second harmonic of
one tone with the other tone. In the fixture at typ with the supply filter
the rfout lines at 2f1-f2 and 2f2-f1 read -55 and -57 dBc with the tanks'
lines at those frequencies at -75 to -87 dBc; with the combiner's inputs
driven by the tanks' differences alone (ideal sources about vdd) they fell
to -82 and -70 dBc. In the earlier whole-circuit run at slow_cold tank2
carried -58 dBc at 2f1-f2 and rfout only -64.5 dBc, which suggests that the
tank's line and the combiner's product partly cancelled there (not run
apart). The locked limit of -50 dBc is met at every corner; the aim of -56
dBc is not, and stays in signoff/pending. The next step is the combiner's
rejection of its inputs' common mode at 2 GHz, which changes the drawn
combiner.

1.11 Operating point at slow_cold and fast_cold
-----------------------------------------------
Symptom: the whole circuit stopped at its start with 'Transient op failed,
timestep too small' at slow_cold, in the CI run of the committed design and
again with vtune1 at 0.3945 V (bench pll, slow_cold, run
build/sim/pll-slow_cold-b0). With vtune1 at 0.45 or 0.6 V the operating point
passed only through the transient operating point. With a 1 Tohm shunt at
each node slow_cold passed, and fast_cold then failed in the same way with
vtune1 at 0.8055 V (run build/sim/pll-fast_cold, first start).
Cause: gmin and source stepping fail at ss and ff. With gmin raised ngspice
reports a singular matrix at nodes between series rppd segments of the
extracted combiner (its gate and bias resistors are drawn in two bodies),
and every node then turns to NaN.
Fix: bench pll sets rshunt to 10 Gohm, 0.1 nA a volt at each node. Dynamic
gmin stepping then completes at all four corners with the trimmed vtune1 of
each (development decks cut to 2 ns). Options itl1 1000, gminsteps and
srcsteps 50, gmin 1e-11 and the trapezoidal method did not help.

1.12 Reference lines from the pin current, three attempts
---------------------------------------------------------
Symptom: tank2 carried -51.3 and -51.0 dBc at f2 -+10 MHz at typ, the FM of
0.30 mV of reference ripple on vctrl, and rfout's 2f2-f1 read -54.3 dBc
(clean-clone CI run at commit d3b9de8). The ripple is the pump's static up
pulse that replaces VCO2's pin current, 53.9 nA at reltol 1e-4 and 9.7 nA
at 3e-5 (bench loop, typ).
Attempts, each a run of bench loop at typ (pin current at reltol 1e-4 and
3e-5, phase margin) and then of bench pll:

1. 6 pF of MIM from the varactor node vvar to vss, with C2 cut from 4.5 to
   1 pF: 22.6 and 2.7 nA, 54.0 degrees (scratch copy).
2. 10 pF, C2 0.5 pF: 19.2 and 1.5 nA, 52.6 degrees. 20 pF: 12.4 and
   -4.0 nA, but the margin fell to 47.2 degrees once the capacitance was
   read correctly (failure 3.9), and the pin resistor halved to keep the
   pole gave 17.6 nA (scratch copies).
3. 10 pF kept (xcvar). vvar's swing at twice the tone fell from 11.6 to
   1.2 mV (VCO2 alone, typ, development deck). Bench pll at typ: tank2's
   lines -61.7 and -61.5 dBc, vctrl's ripple 0.20 mV at 10 MHz,
   spur_2f2_f1 -59.0 dBc (reltol 1e-4, commit 5fb1363).

Cause of what remains: at reltol 3e-5 the same circuit gave -64.6 and
-64.4 dBc with a pin current of about 1.5 nA, so the pin current no longer
sets the lines alone. The mean current through R over the record was about
40 nA at both tolerances: the quiet loop is still settling after the gear's
hand-over, C1 charges, and the pump delivers that current as a static pulse
(failure 1.14). A linear filter cannot do much more: for a crossover near
0.75 MHz and at least 47 degrees, a third-order filter with C1 kept at
250 pF attenuates the 10 MHz line by at most about 4 dB more than the
present one (phase-domain calculation, development script).
Fix: xcvar stays, and the loop filter's C2 moved behind the pin resistor.
The aim of -64 dBc on tank2's lines is listed in signoff/pending with its
figures.

1.13 Lines at twice the spacing from the integration step
---------------------------------------------------------
Symptom: at reltol 3e-5 both tanks carried lines 20 MHz from their tones
of -61 to -64 dBc, against -72 to -80 dBc at 1e-4, and spur_2f2_f1 read
-54.6 dBc against -59.0 dBc (bench pll, typ, commit 5fb1363). The tank
fixture gave -64 to -67 dBc at 3e-5 and -67 to -69 dBc at 1e-5.
Cause: the simulator, not the circuit. The lines stayed at -61 to -66 dBc
with the tanks' shared loads, supply and bias replaced in turn and then all
together by ideal parts, and two VCOs in one netlist with no connection at
all gave -62 to -66 dBc at 3e-5, -82 to -87 dBc at 1e-4, and -114 to
-120 dBc at either tolerance with a 5 ps maximum step (development decks,
typ). Where the tolerance rather than the maximum step sets the time
step, the step follows both tanks' phases, and its truncation error is
modulated at twice the spacing, which lies on the intermodulation
products.
Fix: none in the circuit. The whole circuit is compared at 1e-4 and 3e-5
with the 10 ps step and at 1e-4 with a 5 ps step, whose steps are fixed
(doc/corners.rst).

1.14 Static pulse of the settling loop
--------------------------------------
Symptom: vctrl carried a pulse of about 4 mV at each comparison in the
record, and its 10 MHz line changed only from 0.20 to 0.14 mV between
reltol 1e-4 and 3e-5 (bench pll, typ, commit 5fb1363).
Cause: with C2 behind the pin resistor, the pump's pulse lands on 0.5 pF.
Its charge, 6.5 fC at 1e-4 and 4.5 fC at 3e-5 a period, is the pin
current and about 40 nA that still charges C1 while the quiet loop settles
after the hand-over. The slow closed-loop pole of failure 1.1 sets that
tail.
Fix: none here. The hand-over and the settling after it belong to the
acquisition's sequencing.


1.15 Pump's down current low
----------------------------
Symptom: up and down currents differed by 7 to 18% across the tuning window
(bench loop, all four corners, clean-clone CI run at commit d3b9de8), with
the down current 6 to 9% low at the lock point.
Cause: the diode references sat at a Vds of one Vgs, the mirrors at a
fraction of it, and the pmos cascodes left saturation at the window's top.
Fix: low-voltage cascode references whose drains sit at the mirrors' own
Vds (the input leg's resistor drops the cascode gate to the mirror gate),
and longer mirror units, 16/4 um nmos and 16/2 um pmos. 0.72 to 1.44% over
the four corners (bench loop), and a ten-sample spread at slow_cold of
1.55% (bench/mismatch.toml pumpmatch) against 4.58% before.

1.16 Cascode gates from a replica leg
-------------------------------------
Symptom: the pmos cascode-gate leg ran 54% high at slow_hot (development
deck of the pump alone).
Cause: the replica device's output conductance at 0.65 V across it.
Cascoding the leg made a loop that needed a start-up device and source
stepping.
Fix: the resistor moved into the input leg (failure 1.15).

1.17 Steering charge of wide cascodes
-------------------------------------
Symptom: output cascodes of 32/2 and 64/2 um matched the currents within
1.1% but moved 2.3 fC at each steering edge against 0.8 fC (development
decks).
Fix: the cascodes keep their earlier sizes.

1.18 Aid charge with bare diode gates
-------------------------------------
Symptom: with the aid pump's gates on bare 5 uA diodes, each slip flag
carried 11.7 pC in place of 8.9 pC at typ (development deck).
Cause: the drain's jump coupled into a 24 kohm gate node.
Fix: 3 pF of MIM on each of the two gates.

1.19 Gear handed over before it settled
---------------------------------------
Symptom: in a development tree where the sequencer of the plan holds acq
for N_GEAR reference periods after the last slip flag, the loop model with
N_GEAR 6 locked at 2.9 to 3.0 us at typ, slow_hot and slow_cold, or not at
all, against 1.9 to 2.2 us with the analog hold (model runs on the
parameter files of the clean-clone CI run at commit 81ab0ee, scratch).
Cause: the geared loop (crossover near 1.7 MHz, 32 to 36 degrees of
margin) still swung by 100 to 150 kHz 0.5 us after the last slip, and the
quiet loop took that state over with a swing of 60 to 90 kHz that its slow
pole let go over about 1 us.
Fix: none in this revision. N_GEAR 10 to 14 in the development tree
(failure 1.21).

1.20 Bank taps settling after the acquisition's swing
-----------------------------------------------------
Symptom: in the loop model with the sequencer the spacing swung to +57 kHz
after the hand-over at typ and decayed over more than 1 us; without VCO2's
slow lag (vco2_slow_k1 of 1.4% with 0.4 us) the swing fell to 15 kHz (same
parameter files as failure 1.19).
Cause: a swing of vctrl drags the bank gates through the varactors, and the
gates drag the bias taps through their resistors. In the tank run at typ
vbias4 fell by 21 mV while vvar fell from 1.2 to 0.53 V and recovered over
about 0.3 us (tank run of bench model with the taps saved, a scratch copy
of the CI run's deck). At 25 uA the lowest tap sits behind 24 kohm.
Fix: the ladder runs at 100 uA with each resistor four times wider
(failure 1.23). The fit's slow gain at typ fell to 0.16% with 0.2 us, and
at slow_hot the taps settled within 0.4 us of the swing in the same tank
run.

1.21 Model against the transistors with the sequencer
-----------------------------------------------------
Symptom: with the sequencer and the faster taps, bench pll at the four
corners met every other row, but lock_time read 2.6 us at slow_hot with
N_GEAR 10, and model_lock_time read 33, 42, 60 and 28% at typ, slow_hot,
slow_cold and fast_cold (transistors 1.8, 2.6, 1.5 and 1.8 us, model 1.2,
1.5, 2.4 and 1.3 us). With N_GEAR 12 the transistors locked at 2.0, 2.1 and
1.5 us at typ, slow_hot and slow_cold and the model missed by 40, 19 and
33%; with N_GEAR 14 at slow_hot they locked at 1.8 us, the model at 1.7 us,
but valid rose at 2.6 us, after the record starts. The spurs were the best
yet, -64.6 to -70.6 dBc at 2f2-f1 (development runs in build/runs/seq2, g12
and g14).
Cause: at typ the transistors' geared loop still rang by 30 to 40 kHz when
it handed over, and the quiet loop took that over as a swing of -33 kHz;
the model's gear had settled within 15 kHz. At slow_cold the model's swing
was the larger one. The model's gear is better damped than the transistors'
and the hand-over turns that difference into a lock time that differs by up
to 0.9 us. A pump gear of 30 uA or a gear resistor of 1.9 kohm did not help
in the model.
Fix: none yet. The sequencer stays out of the circuit until its hand-over
stays inside 20 kHz on transistors and the model follows the geared loop's
settling (signoff/pending, sequencer).

1.22 Phase margin counted ahead of the pin's pole
-------------------------------------------------
Symptom: with the loop gain taken on VCO2's varactor node vvar in place of
vctrl, bench loop read phase_margin 42.77 degrees at typ (crossover
0.691 MHz) against 51.9 on vctrl, and 14.35 degrees in the acquisition
gear (run build/sim/loop-typ of commit 9fbc969). By hand at slow_cold
(Kvco 256.8 MHz/V, 15.9 pF on vvar) the quiet loop held 40.5 degrees.
Cause: VCO2 tunes on vvar, behind its 2.5 kohm pin resistor and 10 pF of
MIM with about 4.5 pF of varactors, a pole near 4.4 MHz that lags 8 to 11
degrees at the crossover. The loop bench took the gain on vctrl, where that
capacitance counted as load on the filter but not as a lag ahead of the
varactors.
Fix: R from 4 to 3 kohm and C1 from 250 to 400 pF, which moves the zero to
0.13 MHz and the crossover to 0.43 to 0.61 MHz: 49.1 to 51.5 degrees on vvar
at the four corners (bench loop). Lower R also lowers the ripple impedance
at 10 MHz, by 1.1 dB by hand. The pin's pole was left where it is: a 1.5 kohm
pin resistor would gain 2.7 degrees and put 1.4 dB more of the pump's ripple
on the varactors (by hand). The acquisition gear keeps its crossover and its
integrator (R C1 near 0.28 us): 0.7 kohm in the gear, 70 uA, and an aid of
770 uA for each 17 ns flag. A quiet pump of 4 uA was tried first, with its
single mirror finger narrowed to 12.8 um: it gave 4.14 uA up and 3.67 uA
down, 13% apart against 1.2% (bench loop, typ, a development tree), since
the narrow finger does not scale with its width; the pump stayed at 5 uA.

1.23 Lock time after power-up
-----------------------------
Symptom: bench powerup, with vdd and the bias current ramped from zero in
20 ns, the preset released 0.2 us after the start and each tank kicked by
1 uA for 1 ns at the end of the ramp, read lock_time 2.7 us at typ and
3.3 us at slow_hot (runs build/sim/powerup-typ and powerup-slow_hot, the
tree of commit 9fbc969 with the bench added). Bench pll, which starts from
the operating point, read 2.0 and 2.3 us on the same circuit. Tone1 rose
from 984.0 to 988.5 MHz over the first 2 us after the release at typ.
Cause: the ramp lifts the varactor gates with the tank's common mode, and
through their resistors the bank taps, by about 0.2 V. The 25 uA ladder
behind 24 kohm pulled them back over more than 1 us (VCO1 alone through the
same ramp at typ: vbias4 at 0.72 V after 0.1 us and 0.50 V after 1.6 us,
a scratch deck). VCO1's varactor node, lifted 85 mV by the channel charge
of the varactors, relaxes through the pin's 10 kohm with about 0.18 us.
The loop followed the moving tone1 in the gear, and the hand-over turned
that tracking into a swing of -58 kHz at typ.
Fix: the ladder at 100 uA through resistors four times wider (about 6 kohm
in all). In the same deck the taps came within 6 mV of their level by
0.4 us and tone1 within 0.1 MHz of its final value by 1.0 us. The varactor
node's relaxation through the pin's source resistance is left, since that
resistance is the user's. With it, the loop of failure 1.22 and
the pump of failure 1.24, bench powerup read lock_time 2.3, 2.3, 1.9 and
2.3 us at typ, slow_hot, slow_cold and fast_cold (development runs
build/sim/r2-powerup-CORNER on the circuit as it now stands), and 2.1 us
at slow_hot_high (doc/corners.rst, section 1.1).

1.24 Swing after the hand-over at typ
-------------------------------------
Symptom: with the ladder of failure 1.23 and the loop of failure 1.22,
bench pll at typ read lock_time 1.9 us and the model 1.1 us, 42.11% apart
against a limit of 20%. The spacing swung to -24 kHz after the hand-over
at 1.57 us after the release, where the model's swung to -9 kHz, and tone1
fell by about 6 kHz across the hand-over (run build/sim/r1-pll-typ of a
development tree).
Cause, in part: the pump's gear current was switched off at the
hand-over, so the supply current fell by 65 uA and vdd rose by 35 uV
through the package's 0.5 ohm (means over 100 ns windows of the same run). The banks sit below
vddt while vtune1 is set from outside, so tone1 moves with vdd by about
0.2 MHz per mV, and the quiet loop then had to follow an 8 kHz step of
tone1. The model has no supply.
Fix: out of the gear the source's and the sink's gear currents meet in the
pump's dump node, so the supply current stays the same across the
hand-over. vdd then stayed within 7 uV across the hand-over at typ,
but the spacing still swung to -25 kHz and lock_time stayed at 1.9 us
against the model's 1.1 us (development run build/sim/r2-pll-typ). The
swing's area, about 0.009 cycles, is a phase step of 0.057 rad, which at
the change of pump current from 71 to 5 uA asks for about 49 nA of static
current at vctrl. The model carries about 22 nA, its pin current fitted at
15 to 20 nA in the tank run, and swings by -10 kHz. With 50 nA of pin
current the model gives the transistors' swing (-26 kHz) and lock time
(1.9 us), in scratch runs on the parameters of the same run. At reltol
3e-5 the swing shrank to -20 kHz and the transistors locked at 1.6 us, the
model still at 1.1 us (31.25%, make pll3e5, run build/sim/pll3e5-typ).
The swing was not static current: failure 1.25.

1.25 Gate charge of the gear switch at the hand-over
-----------------------------------------------------
Symptom: with the fix of failure 1.24, bench pll at typ read lock_time
1.9 us against the model's 1.1 us (42.11%), and the spacing swung to
-25 kHz after the hand-over (run build/sim/r2-pll-typ of a development
tree). The swing's 0.009 cycles, read as static current, asked for about
49 nA at vctrl, but the droop of aid between comparisons over the run's
last microsecond gave 4 to 7 nA into C1's 400 pF.
Cause: at the fall of acq vctrl rose by 1.2 mV for about 40 ns while aid
fell by 75 uV and came back. The filter's switch turned off one half after
the other: gear fell in about 15 ns, and gearb, taken from gear through
lf_fall, rose only after it. While the pmos still conducted, the charge of
the nmos's gate went through it into C1; once both were off, the rest of
gearb's swing came through the pmos's overlap onto rmid alone, and through
0.5 kohm onto vctrl. In a deck of the idle PFD, the pump, the filter, xriso
and the varactor capacitance at each corner's lock point, with acq falling
from the pump's timer, the area of vvar over 400 ns was a phase kick of
0.0057, 0.0003, -0.0004 and 0.0070 cycles at typ, slow_hot, slow_cold and
fast_cold at 240 MHz/V. At the slow corners the lock point is near 0.41 V,
where the pmos stays off. Ideal mirrored ramps of 20 or 50 ns on the two
gates gave at most 0.0010 cycles at every corner (scratch decks).
Fix: gear and gearb ramp together from one sharp edge, acqd, the output of
a second inverter after acqb, and gearb rises through a pmos of 0.9/4 um,
six times lf_rise's nmos, which matched the ramps best among 0.3, 0.45,
0.6, 0.9, 1.2 and 1.6 um: 0.0004, -0.0012, -0.0003 and 0.0017 cycles.
The same decks at typ and fast_cold at reltol 3e-5, and at a 5 ps step,
gave the same kicks to four places, before and after the fix (0.0057 and
0.0070 against 0.0004 and 0.0017 cycles).
Devices 8 and 12 um long, slower ramps, did worse at typ. The channel
charge that reaches C1 stays as it was, -2.3, -5.5, -6.0 and +7.6 fC. Bench
pll then read lock_time 1.3, 1.9, 1.6 and 1.5 us and model_lock_time
15.38, 15.79, 0 and 13.33% at typ, slow_hot, slow_cold and fast_cold,
and bench powerup 1.6, 2.3, 1.9 and 2.4 us (development runs
build/sim/r3-pll-CORNER and r3-powerup-CORNER). From power-up at fast_cold
lock came 0.1 us later than before, at 2.4 us: acq fell 1.43 us after the
release while the geared loop still settled (f2 fell from 477 to 37 kHz
above its final value between the windows at 1.0 and 1.3 us), the quiet
loop carried that fall on to about -15 kHz, and the spacing stayed near
-21 kHz from 1.8 to 2.3 us while it recovered with R C1, about 1.2 us.

1.26 Lock after power-up at one phase of the release
----------------------------------------------------
Symptom: from power-up at fast_cold with the preset released 75 ns after a
rising edge of ref and the lock detector as the kit's transistor-level
cells, the spacing sat 22 to 28 kHz off from 1.9 to 2.5 us after the
release, so lock came after 2.5 us (a run of the same circuit reported
with the fault, not kept here). With the detector co-simulated, bench
powerup at fast_cold locked at 1.6, 1.5 and 1.9 us with the release 25, 50
and 75 ns after an edge (runs build/sim/pre-afterNN-fast_cold, commit
2e1ec96), and at 2.4 us 0.3 ns before one (clean-clone CI run at commit
8b945bf). In the 75 ns run the spacing was still -28 to -31 kHz from 1.5
to 1.7 us, after acq fell at 1.50 us, and -21 kHz at 1.8 us.
Cause: the gear's hold is shortest at fast_cold: a lone slip flag held
acq for 1.01 us, against 1.07 to 1.18 us at the other corners (bench gear),
and acq fell about 1.45 us after the release while the geared loop still
rang by tens of kHz. The quiet loop takes that error over and removes it
only through R C1 (about 1.2 us), and where the last slip falls in the
reference period sets how large it is. The loop model at fast_cold (make
model-phases CORNER=fast_cold) locked at 1.4 to 2.7 us over ten release
phases from the operating point; with its hold set to 1.2, 1.3, 1.4 or
1.5 us it locked at 1.8 to 2.0 us at every phase, and at typ, slow_hot and
slow_cold a hold 1.2 to 1.3 times longer left its worst lock time at 1.3,
1.9 and 1.7 us (scratch runs on each corner's model.params).
Fix: the hold capacitor xch from 2.8 to 3.5 pF. With it the 2 um pmos xph
filled hold to only 0.86 V in a lone 17 ns flag at slow_hot, which made the
hold there 0.99 us, shorter than before; xph is now 4 um and fills it to
within 15 mV of vdd. Bench gear gives holds of 1.26, 1.49, 1.64 and
1.67 us at fast_cold, typ, slow_hot and slow_cold. The model's PFD deck
now runs to 2.6 us: bench pll at slow_hot failed in model_parameters with
the 2 us deck, since acq fell after its end. From power-up at fast_cold
the lock time is now 2.0 us at the bench's phase and 1.5 us at 75 ns after
an edge; there acq falls at 1.66 and 1.72 us, after the geared loop has
settled, and the hand-over's own bump, -28 and -20 kHz, sets the lock
time (development runs build/sim/f2-powerup-fast_cold and
f2-after75-fast_cold of commit 6efcf38). At 75 ns after an edge the lock
time was 1.6, 2.1 and 2.2 us at typ, slow_hot and slow_cold, and from the
bench's phase 2.4 us at slow_hot, where the geared loop's own ringing, not
the hold, sets it. With the release 25 and 50 ns after an edge it was 1.5
and 1.8, 2.1 and 2.1, 1.9 and 2.1, and 2.0 and 2.0 us at typ, slow_hot,
slow_cold and fast_cold (development runs build/sim/g1-afterNN-CORNER of
commit 1c7d9c0, doc/corners.rst, section 1.2). The fault's own case, with
the lock detector as the kit's transistor-level cells at fast_cold and the
release 75 ns after an edge, was run after the change with a limit of 280
minutes and stopped unfinished after 178 minutes (162 minutes of CPU)
beside the clean-clone CI run, so it has no figure.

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

A second time, CI did not finish within its 7200 s: bench pll ran at reltol
3e-5 (failure 1.5) and took 59.8 minutes of CPU at typ with the VCO of
failure 4.6 and the extracted combiner, and its trim of vtune1 took 6.7
minutes a step at slow_cold, each step a 450 ns run of both tanks.
Fix: the trim drives vtune1 through 10 ohm and counts from 100 ns, a 150 ns
run, and the whole circuit runs at reltol 1e-4 again. 3e-5 no longer lowers
the spur (failure 1.10), and its pin current stays a figure of bench loop.
Bench pll then took 30.95, 29.33, 32.08 and 58.32 minutes of ngspice CPU
at typ, slow_hot, slow_cold and fast_cold, with eight to twelve runs sharing
the eight cores (runs build/sim/pll-CORNER).

A third time, the clean-clone CI run at commit 8f343b8 took 68.6 minutes on
the eight cores, over its 60 minute aim: bench pll at fast_cold took 54.15
minutes of CPU after a 2.8 minute trim, and the faults 537 s after the rows.
Cause: the extracted combiner kept 32 MOS instances where 19 carry it.
merge.py merged only fingers of equal junctions, so each edge finger, whose
source is larger, stayed an instance of its own, and three dummies on vss
alone were evaluated at every point. In the trim's tank fixture at
fast_cold the combiner took 10.4 of 32.0 s of CPU per 100 ns of run
(development runs of the fixture's deck to 100 and 200 ns, with and
without it); at fast_cold, where VCO1 sits at 0.8 V, the step is held by
the tanks' truncation error, a fifth of the time points are rejected, and
a step of 8 or 9 ps in place of 10 ps made no fewer Newton iterations (the
VCO with its bias alone, 100 to 200 ns).
Fix: merge.py merges fingers of equal sizes on the same four nets whatever
their junctions, with the mean areas and perimeters, so that m times each
is the fingers' sum, and leaves out dummies whose four terminals share one
net: 19 instances. Bench combiner at typ printed the same tones and IM3 to
the last digit, and the fixture took 25.6 s per 100 ns. The bias block's
four input units are one device with m=4. make test runs the unit tests
beside the configurations, and the configurations side by side. Bench pll
then took 29.25 and 38.25 minutes of CPU at typ and fast_cold with two
runs on the machine (runs build/sim/pll-typ and pll-fast_cold of the tree
of commit 6e27566 before the bias block's change), and bench loop 4.32
minutes at fast_cold against 7.14. The clean-clone CI run at commit
9192571 took 56.6 minutes in all, bench pll 32.8 to 45.0 minutes of CPU
beside the other benches, and the faults 503 s.

A fourth time, the clean-clone CI run at commit 1c7d9c0 was stopped by
the 120 minute limit before signoff printed anything, since make test
printed each configuration's log only once both had ended. The run of the
same circuit at commit 859bbfc showed why: bench pll took 69.83, 62.07,
68.45 and 84.92 minutes of CPU at typ, slow_hot, slow_cold and fast_cold,
against 34.00, 31.04, 33.02 and 42.00 at commit 8b945bf, with the same
work: bench powerup at
fast_cold made 1,688,899 Newton iterations in 534,640 time points before
the hold of failure 1.26 and 1,689,689 in 534,633 after it. A run alone
was within 12% of its earlier time (bench loop at typ, 5.7 against 5.09
minutes of CPU), so it is the machine's throughput with eight runs at once
that had halved.
Fix, in part: make signoff prints a line every ten minutes that names the
ngspice runs under way and their minutes, so that a run stopped by the
limit shows where it stood. The work of CI is not cut yet: the run at
commit 859bbfc took 126.2 minutes with SIGNOFF PASS on both
configurations, a development run beside it for its first 68 minutes
(pending row pll-run-time).

3. Benches
==========

3.1 Trim of vtune1
------------------

Symptom: the first whole-circuit run at typ trimmed f1 to 990.4 MHz, but the
tones in the record sat at 988.76 and 998.76 MHz, 1.24 MHz off 0.99 GHz (bench
pll, typ, first run).
Cause: the trim counted 40 cycles from 150 ns, while VCO1's control still
settled through the 10 kohm pin resistance on about 5 pF of varactors
(55 ns) after the varactor channels released their charge at start-up. In the
whole circuit f1 fell by 2 MHz between 0.1 and 0.3 us and then held.
Fix: the trim counts from 400 ns. The next runs trimmed f1 to within 0.23 MHz
of 0.99 GHz, and the record read 0.98972 to 0.99010 GHz at the four corners.

3.2 Kvco read through pulling
-----------------------------
Symptom: the loop bench at typ read Kvco as 40,114 MHz/V and a margin of -396
degrees (bench loop, typ).
Cause: the bench held VCO1 at 0.6 V, about 1.00 GHz, so VCO2's count near
1.00 GHz ran with the other tank a few MHz away and its crossings were
corrupted.
Fix: VCO1 is held at the bottom of its window, about 60 MHz away. Kvco then
read 222 to 293 MHz/V over the corners.

3.3 Tank fixture without the supply's decoupling
-------------------------------------------------
Symptom: bench pulling at typ, with vctrl through the loop filter, read
spur_2f2_f1 at -38.4 dBc and spur_2f1_f2 at -37.1 dBc (run
build/sim/pulling-typ), 13 dB above the whole circuit at the same corner.
Cause: the tank fixture of bench/lib.tcl fed both tanks from the package's
1 nH and 0.5 ohm with none of the top level's 200 pF on vdd, so vdd carried
4.5 to 4.9 mV at twice each tone, against 0.85 mV in the top level (failure
1.10).
Fix: the fixture carries the same two 100 pF capacitors on vdd as the top
level.

3.4 Records of a command bench in the project's root
----------------------------------------------------
Symptom: the first run of bench combiner_sweep wrote its records into the
project's root and then could not read them from its run folder (bench
combiner_sweep, typ, first run).
Cause: command benches start in the project's root, and wrdata with a
relative path writes to ngspice's working directory.
Fix: every wrdata of the design benches names $SIGNOFF_DIR.

3.5 Analysis time after reset
-----------------------------
Symptom: bench combiner_sweep printed 0.74 minutes of analysis time for a
sweep that took about 7.5 minutes.
Cause: after reset, ngspice's total analysis time covers only the last
analysis.
Fix: the bench prints its elapsed time, sim_elapsed_min.


3.6 Lock point read from steps in a running tank
------------------------------------------------
Symptom: the shortened bench loop read Kvco about 4% low, and its lock
point 9 to 29 mV off, at fast_cold (first run of the shortened bench).
Cause: after a step of vctrl the bank-bias taps follow it by about 4% for
0.4 us, and vvar lags it by about 25 mV.
Fix: a staircase run only estimates the lock point; every figure comes from
runs from rest.

3.7 Varactor capacitance between two points
-------------------------------------------
Symptom: cvar read 2.9% high at slow_cold when taken between the runs 30 mV
either side of the lock point.
Cause: cvar changes with vctrl near the lock point.
Fix: a separate ramp run at the lock point.

3.8 Tanks started from numerical noise
--------------------------------------
Symptom: two decks that differed only in the nodes they saved gave cvar of
4.713 and 4.841 pF at slow_cold.
Cause: the tanks started 25 to 32 ns into the run from numerical noise.
Fix: a fixed kick at 10 ns.

3.9 Varactor capacitance read from the ramp's current
-----------------------------------------------------
Symptom: with 10 pF on vvar, bench loop read cvar of 13.6 pF where 14.6 pF
sits behind the pin resistor, and with 20 pF it read 17.6 pF (typ, scratch
copies); a charge taken right after the start read 19.8 pF.
Cause: the node settles through the resistor with about 36 ns, so the mean
current over a 100 ns ramp reads about 23% low, and the channels release
0.47 uA through the pin for some 200 ns after the tank starts.
Fix: the capacitance comes from the charge of a ramp that starts at 300 ns
and is taken until 550 ns, 14.49 pF at typ.

3.10 Middle point of bench vco counted too early
------------------------------------------------
Symptom: the window's middle point read 0.53 MHz above the nine-point sweep
(typ, first run of the shortened bench).
Fix: the count starts at 80 ns.

3.11 Bench combiner_cm blind to the shared tail gate
----------------------------------------------------
Symptom: bench combiner_cm read -71.7 dBc at typ where the tank fixture's
rfout read -54 dBc.
Cause: its reference came from an ideal source with 1 pF across it, which
held the combiner's shared tail gate line still (failure 6.6).
Fix: the bench takes the combiner's reference from the bias block.

3.12 Tank fixture that never started
------------------------------------
Symptom: the second fixture run of bench combiner_cm's trim never
oscillated at typ.
Cause: the fixture is exactly symmetric at its operating point.
Fix: an initial condition puts each tank's n side 50 mV below vdd.


3.13 CPU time and a scalar in the shortened benches
---------------------------------------------------
Symptom: bench loop printed sim_cpu_min of 0, and bench vco stopped on
"indexing a scalar" at kvco_mhz_v[0] (first runs of the shortened benches,
typ).
Cause: rusage totaltime prints nothing after a transient, and kvco_mhz_v
had become a scalar.
Fix: rusage time, and the figure is set as a scalar.


3.14 VCO fault that slowed its bench
------------------------------------
Symptom: the faults of signoff/amatone.toml took 1030 s in the clean-clone
CI run at commit d2ab049, over their 10 minute budget.
Cause: the planted VCO fault, fixed capacitors with gate and channel
exchanged, moved both tanks to 1.2 to 1.65 GHz, and bench vco then took
8.4 minutes of CPU a corner against 3.3 to 4.4 on the circuit.
Fix: the fault is now the fixed capacitors typed 875 um wide in place of
675 um (tests/faults/vco_fixed_cap_wide.patch), which keeps the tanks near
0.8 to 1 GHz and fails vco_fmax: 0.9624 GHz at typ and 0.9393 GHz at
fast_cold, 3.7 minutes of CPU a corner (bench vco in a patched scratch
copy).


3.15 Tones sought at fixed frequencies under mismatch
-----------------------------------------------------
Symptom: two of five mismatch samples of bench pll at slow_cold stopped on
"no tone found within 2.5e+06 Hz of 9.9e+08 Hz" and "no carrier found",
and one printed tone1 at -98.5 dBm while both tanks ran at full swing
(make pll-mismatch, run build/sim/pll-mismatch of commit 28e4d25).
Cause: vtune1 is trimmed in the tank fixture, which draws its own mismatch,
so in the whole circuit VCO1 ran at 998.8 and 985.4 MHz, and the spectrum
sought the tones within a quarter of the spacing of 0.99 and 1.00 GHz.
Fix: spacing.py prints each tank's mean frequency over the record, and
bench pll seeks the tones and lines there.


3.16 Repeated time points at a 5 ps step
----------------------------------------
Symptom: make pll5ps at typ and slow_cold stopped in meas/spacing.py with
"time does not increase" after 71 and 73 minutes of CPU (runs
build/sim/pll5ps-typ and pll5ps-slow_cold of commit 28e4d25).
Cause: each record holds six time points written twice, with equal time;
which step of the simulator writes them was not traced.
Fix: none in the scripts yet; the readers still stop on them, which the
10 ps runs of CI never met. The figures of doc/corners.rst, section 4, were
read from copies of the records without the repeated points.

3.17 Start-up check that could not fail
---------------------------------------
Symptom: with the VCO's tail mirror cut in a scratch copy, bench vco at typ
stopped with a division by zero and the row vco_startup read "not
measured" instead of failing (scratch run outside the tree). Before that,
the row took its level from 0.45 of the same run's settled swing, so a tank
that never started crossed it at once or left a failed meas at 0, and
passed.
Cause: the level came from the run it judged, and the frequency counts,
Kvco and the lock-point correction divided by figures that a dead tank
leaves at zero.
Fix: the level is 90% of each tank's amplitude in the lock-point run, a tank
under 0.1 V peak there counts as not started, startup_ns starts at 1e6 and
is overwritten only when both tanks reach their level, and the counts and
Kvco are measured only for a tank that swings. The cut then failed the row
with 1e6 ns (doc/corners.rst, section 6).


3.17 A note of ngspice inside a printed figure
----------------------------------------------
Symptom: bench pll at slow_cold failed in model_parameters with "can't use
non-numeric string as operand of +" (clean-clone CI run at commit
6efcf38). The pump deck's log read "r_v0 = 3.21Note: Starting dynamic gmin
stepping".
Cause: lib.tcl sent ngspice's stdout and stderr to one file. The notes of
gmin stepping come on stderr, unbuffered, and landed inside a buffered
line of stdout. With the gear timer of failure 1.26 the pump deck's later
operating points at slow_cold needed gmin stepping; the same deck's stderr
alone held 22 such lines.
Fix: ngspice and ngspice_start write stderr to LOG.err beside LOG; errors
are sought in both and figures only in stdout. Bench pll at slow_cold then
wrote its model parameters (hold 1.72 us) and ran through, lock_time 1.6 us
and model_lock_error_pct 0.00 (clean-clone run of .ci/run at commit
859bbfc).

4. VCO
======

4.1 Varactor gates on the tank
------------------------------
Symptom: with the gates straight on the tank, the NMOS C-V step fell at the
top of the tuning window, and the frequency at vtune = vdd came out about 10%
above the window's top, far beyond 1.11 GHz (hand estimate and a development
deck).
Fix: the gates are AC coupled through MIMs and biased in three banks at vdd,
0.83 vdd and 0.63 vdd, so the curve is nearly linear in the window and flat
above it.

4.2 MIM-only fixed capacitance
------------------------------
Symptom: 1.153 GHz at vtune = vdd at fast_cold, and a top of the tuning curve
that moved by 3.5% over the corners (development deck with ideal bias).
Cause: the MIM moves by 10% between its wcs and bcs corners.
Fix: each side carries 1.5 pF of MIM and 2.7 pF of inverted NMOS, which moves
the other way. The frequency at vdd then holds 1.084 to 1.088 GHz.

4.3 vtune held high after start-up
----------------------------------
Symptom: the vco bench at typ read Kvco of -215 and then -81 MHz/V, and the
sweep read several MHz high (bench vco, typ).
Cause: the varactor channels release about 0.1 pC when oscillation starts, and
a 20 uA bias ladder behind the 10 kohm source held vtune 20 to 25 mV high for
about 200 ns.
Fix: ladder current raised to 100 uA, the varactor series resistor cut from 5
to 2.5 kohm, later measurement windows, and the sweep driven through 10 ohm.

4.4 Start-up gain at slow_hot
-----------------------------
Symptom: a loop gain of 1.6 at slow_hot with a 20 um cross-coupled pair
(development deck).
Fix: a 120 um pair gives 2.55 with its output conductance counted.

4.5 Gate oxide above its rating
-------------------------------
Symptom: the gates of the inverted-NMOS fixed capacitors, on the tank with
their channel at vss, peaked near 1.62 V at typ and 1.78 V at fast_cold, and
the bank-1 varactor gates near 1.6 V, against the 1.65 V that the SG13G2
Process Specification (Rev. 1.2, sections 2.1 and 2.2) allows the sg13_lv
devices (short run of VCO2 alone at fast_cold at the review of the first
whole circuit).
Cause: the tank is centred on vdd and swings about 0.4 V a side.
Fix: the fixed capacitors return to vfix, two NMOS diode drops below vdd,
and all the fixed capacitance is inverted NMOS. The largest gate-to-channel
voltage in either VCO is now 1.22 to 1.31 V over the four corners (bench
vco, oxide1_v and oxide2_v).

4.6 Tuning range at a crossing
------------------------------
Symptom: fmax_ghz 1.027 at ff, 1.08 V, 85 C with wcs passives (bench vco at
that crossing).
Cause: the top of the window left too little range at low supply with the
wcs passives, where the MIM part of the fixed capacitance is at its largest.
Fix: bank biases at fixed offsets below vdd from a 25 uA ladder, a fourth
bank, and no MIM in the fixed capacitance. fmax_ghz 1.0407 at that crossing
and 1.0336 at ff, 1.32 V, -40 C with wcs passives.

5. Beat path
============

5.1 Limiter hysteresis almost zero
----------------------------------
Symptom: 0.49 mV of hysteresis at typ with the feedback pair's gates on the
second-stage outputs (development deck of the limiter alone).
Cause: the loop gain of that feedback was about one.
Fix: the feedback pair takes its gates from fb and its complement and switches
its whole 25 uA, which gives 20.3 mV (bench beatpath, typ).

5.2 Sum at 2 GHz too high
-------------------------
Symptom: the sum was only 37.9 dB below the beat with two plain ladder
sections (AC at typ).
Fix: a load capacitor adds a third pole, 44.3 dB.

5.3 Beat at 120 MHz too low
---------------------------
Symptom: 44.3 mV at 120 MHz at typ with an RF tap of 0.13, partly because the
limiter input adds about 40 fF (bench beatpath, typ).
Fix: RF tap raised to 0.22, 76.2 mV.

5.4 Residual measurement read kickback
--------------------------------------
Symptom: the LO residual read 8.6 mV peak to peak at fast_cold, against 3.5 mV
without the limiter's kickback through its input pair (bench beatpath).
Fix: the measurement window ends at the beat's crossing. The kickback of about
5 mV stays below the hysteresis.

6. Combiner
===========

6.1 Tone level 3.6 dB low
-------------------------
Symptom: -33.56 dBm at typ with a 40 fF input tap (bench combiner, typ).
Fix: the tap capacitor was raised from 5.2 to 6.8 um a side, -30.04 dBm. The
corner spread was already within 0.6 dB, so the gain was raised at the tap
rather than in the load, which would have cost headroom.

6.2 Supply current above budget
-------------------------------
Symptom: 7.3 mA at typ against about 6.5 mA (bench combiner, typ).
Cause: the follower's sink used 4 um fingers against the reference's 2 um.
Fix: 232 fingers of 2 um, 6.50 mA.

6.3 Gain and linearity lost on the first extraction
---------------------------------------------------
Symptom: IM3 -74.6 dBc against -82.7 dBc on the schematic, and -31.34 dBm
against -29.94 dBm at the nominal drive (bench combiner, typ, first
extraction).
Cause: about 19 fF of wiring on each source node from a shared degeneration
array on the axis, 3.2 fF between the two source columns, and gate tracks
of the two sides run side by side.
Fix: a degeneration resistor, tails and gate track beside each pair, and
the follower's gate contacted on one side. IM3 -80.1 dBc at typ.

6.4 Tone level 1 dB low after extraction
----------------------------------------
Symptom: -30.96 dBm at typ at the nominal drive against -29.94 dBm on the
schematic (bench combiner, typ, extracted), so the tones of the whole
circuit would have fallen to about -31.8 dBm at slow_hot.
Cause: the drawn gate, summing and output nodes carry about 0.3, 0.3 and
0.2 dB of loss, the devices the rest.
Fix: tap capacitors of 7.35 um a side in place of 6.8 um, -30.04 dBm.

6.5 Extracted fingers slowed the whole circuit
----------------------------------------------
Symptom: the trim of bench pll at slow_cold took over 20 minutes before the
whole-circuit run started.
Cause: Magic extracts each finger as a device of its own, 444 MOS devices
for the combiner against 40 in its schematic.
Fix: layout/merge.py writes parallel fingers with equal sizes as one
instance with m, 32 instances, which gives exactly the tone and IM3 of the
444 (bench combiner, typ). Merging them into one device of summed width with
ng fingers gave 1.5 dB more gain, because the kit's model then scales the
finger geometry, and was not kept.

6.6 Shared tail gate line of the two pairs
------------------------------------------
Symptom: the combiner made rfout's line at 2f1-f2, -50.8 dBc at slow_cold
in the whole circuit, which neither tank carried (failure 1.10), and bench
combiner_cm read -56.0 dBc at typ and -53.4 dBc at slow_cold.
Cause: failure 1.10 took it for the pairs' own common-mode gain. It was the
tail sinks' gate line, which both pairs shared: each pair's sources follow
their tank's common mode at twice the tone, the sinks' Cgd put it on that
line, and it moved the other pair's tail current, which mixed it with that
pair's tone.
Fix: a 10 kohm and 0.6 pF filter on each pair's tail gate. -83.0, -78.8,
-79.9 and -88.2 dBc at typ, slow_hot, slow_cold and fast_cold (bench
combiner_cm). The clean-clone CI run at commit 8f343b8 read -79.2, -77.0, -77.5 and
-82.5 dBc. One filter shared by both pairs gave -68.5 dBc (development
deck, typ). IM3 of the pure two-tone drive moved from -80.1 to -78.4 dBc
at typ and its worst mismatch sample from -76.5 to -77.3 dBc.

6.7 Notch on the redrawn gate strap
-----------------------------------
Symptom: DRC rule M2.b at the new tail-gate straps of the first redraw.
Fix: the strap runs on the resistor's terminal line with a 0.36 um bar.


7. Lock detector
================

7.1 Miss pulses after gear-off at fast_cold
-------------------------------------------
Symptom: with the miss node saved, the whole circuit at fast_cold raised miss
for about 50 ps at 1.95 and 2.05 us, 0.2 us after the spacing had settled
within 20 kHz (bench pll, fast_cold, development run with the PFD window of
a 26 um resistor). With eight clean periods needed after the last miss,
valid would have risen near 2.95 us, after the record starts at 2.7 us, and
pll.locked would have failed. At slow_cold the last miss came at 1.16 us.
Cause: the phase swing of the bump after gear-off (failure 1.9) reached the
miss window, which is an rppd-MIM delay of 2.67 ns at fast_cold against
3.51 ns at typ and 5.17 ns at slow_cold (PFD alone, fb lagging 0.25 ns more
each period, development decks). Bench loop's miss_margin_ns of 2.39 ns at
fast_cold counts only the static up pulse, not this swing.
Fix: the window's resistor is 44 um long in place of 26 um, about 5.5 ns at
typ and 4.3 ns at fast_cold (40 um gave 5.01, 3.92 and 7.17 ns and 48 um
gave 6.01, 4.67 and 8.17 ns at typ, fast_cold and slow_cold in the same
decks). The phase error that the window allows, about 20 degrees at typ,
still marks every slip and every period of capture. With the 44 um resistor
and the co-simulated detector the last miss came at 1.06 us and valid rose
1.70 us after the release at fast_cold (bench pll, fast_cold, development
run).

7.2 Bridged inputs counted twice
--------------------------------
Symptom: in a small deck of the co-simulated lock detector, valid rose after
0.6 us in place of 1.0 us with the RTL, and never rose with the mapped
netlist.
Cause: adc_bridge gives an unknown level between its thresholds, so a
rising input passed 0, x and 1, two rising edges for the RTL and an unknown
state for the kit's flip-flops.
Fix: the co-simulation top keeps each input's last known level, as an input
with hysteresis would.

7.3 Dead beat unseen by the co-simulated detector
-------------------------------------------------
Symptom: behind the transistor PFD with fb held low, miss stayed high from
the start and valid still rose 0.8 us after the release (bench lockdet_pfd,
fast_cold, run build/sim/lockdet_pfd-fast_cold). At 9 MHz valid never rose.
Cause: the co-simulation top of failure 7.2 took each input's level only on
a change, and an input that never changes brings Icarus no event, so miss
was held at its initial low.
Fix: the top also reads every input once at 1 ps. valid then never rose with
the dead beat and still rose 0.80 us after the release with fb locked
(bench lockdet_pfd, typ, run build/sim/lockdet_pfd-typ).

7.4 Unknown valid at time zero
------------------------------
Symptom: the lock detector's testbench saw valid unknown until the first
reference edge.
Cause: preset was set high in its declaration, which Icarus orders against
the flip-flops' clear at time zero.
Fix: preset starts unknown and rises at 1 ns.

7.5 Lock measured on the wrong edges
------------------------------------
Symptom: the lock detector's testbench read the model as unlocked.
Cause: it compared rising edges of fb and ref, while the PFD compares
falling edges.
Fix: the testbench measures lock on falling edges.

7.6 Flow raced under make -j
----------------------------
Symptom: lockdet_route and both slack rows gave no value in the clean-clone
CI run at commit 6e27566: the ORFS flow stopped with no rule for
2_1_floorplan.sdc.
Cause: make test now starts the unit tests and the sign-off with make -j 2,
and the flow's own make took the job server from MAKEFLAGS and ran its
steps side by side.
Fix: flow/flow.tcl clears MAKEFLAGS and MFLAGS before it starts the flow,
and make test starts signoff without them. Bench flow with MAKEFLAGS set
to -j2 then passed (run build/sim/flow-typ in a copy of the tree).

8. Model
========

8.1 No bump after gear-off in the model
---------------------------------------
Symptom: the model's bump after gear-off was 12 to 20 kHz against 69 kHz on
transistors, so it locked in 1.2 us against 2.0 us at typ (model development
run).
Cause: after the swing of acquisition VCO2's bank bias taps sit about 10 mV
off and settle over about 0.4 us. At a fixed vctrl VCO2 then drifts down by
about 0.6 MHz in the first microsecond, and the quiet loop tracks that drift
with a phase offset of a few ns.
Fix: a slow lag of VCO2's frequency, fitted from a hold after a swing of
vctrl in the tank run of bench/model.tcl (run build/sim/model-phases-typ).

8.2 Pin current read before it settled
--------------------------------------
Symptom: the tank run read 28 nA into VCO2's pin from 150 to 350 ns.
Cause: the pin current settles from -36 to 50 nA over about 0.5 us as the
taps settle (tank fixture, typ, development deck).
Fix: the settled value is fitted together with the taps' settling, 51.7 nA
against the 53.9 nA of bench loop at reltol 1e-4.

8.3 PFD deck latched at fast_cold
---------------------------------
Symptom: the PFD, pump and timer deck of bench/model.tcl started with the
timer charged at fast_cold and gave -14 fC a comparison (run
build/sim/model-dev-fast_cold).
Cause: the operating point latched the TSPC nodes and the timer's hold node
high.
Fix: .ic on those nodes.

8.4 acq still high at the end of the PFD deck
---------------------------------------------
Symptom: the deck stopped with no fall of acq by 1.7 us at slow_cold (run
build/sim/model-dev-slow_cold).
Cause: the timer's hold is longest at slow_cold.
Fix: the deck runs for 2.0 us.

8.5 Combiner fit clamped at the window's start
----------------------------------------------
Symptom: on a synthetic record of known coefficients the combiner fit of
model/fit.py gave comb_b1 0.23 % low (tests/test_model.py, first run).
Cause: the lagged tank voltages were interpolated within the fit window
alone, so the first 20 to 30 samples of each held the window's first value.
Fix: the lagged voltages are read from the whole record. model/typ.params
keeps the coefficients of the earlier fit (doc/model.rst, section 6).

8.6 Model parameters with a capacitor on the varactor node
----------------------------------------------------------
Symptom: model_lock_error_pct read 40% at typ, the model locking at 1.2 us
against 2.0 us on transistors (bench pll, typ, commit 5fb1363).
Cause: the tank run read the pin's capacitance from the mean current of an
80 ns ramp, 10.2 pF of 14.6 pF, VCO1's slope 24 ns after its step (164 in
place of 238 MHz/V), and the pin-current fit took the charging of the
10 pF through the pin resistor for pin current (-69 nA).
Fix: the capacitance from the settled charge of the ramp, VCO1's slope
150 ns after its step, and the fit takes the capacitance's charging out of
the measured current (tests/test_model.py checks it on a synthetic
record). 14.3 pF, 238 MHz/V, 20.5 nA, and a model lock time of 2.0 us at
typ (make model-lock, commit 63b7e3c).

8.7 Swing of the model's tank run, three attempts
-------------------------------------------------
Symptom: with the capacitance on the varactor node, the model's tank run
stopped at slow_hot and slow_cold with "VCO2 does not reach 998.59 MHz on
its tuning curve", and bench pll gave no figure there (runs
build/sim/pll-slow_hot and pll-slow_cold at commit 6964809).
Cause: the table is read on the varactor node, which lags vctrl by about
36 ns through the pin resistor; vctrl fell 0.15 V below the guessed lock
point and turned back after 20 ns, so the node never passed the lock
point at the slow corners.
Attempts:

1. A swing of 0.3 V (commit d2ab049): the model locked at fast_cold, but at
   typ the table's fit grew from 56 to 583 kHz, the model did not lock, and
   the clean-clone CI run of that commit ended with SIGNOFF FAIL on its spec
   check (make model-lock at typ stopped with "the model does not lock").
2. A swing of 0.15 V held 40 ns at the bottom: the fit reads 55, 39, 88
   and 100 kHz at typ, slow_hot, slow_cold and fast_cold and the table
   reaches the lock point at every corner (make model-lock, runs
   build/sim/model-lock-CORNER); model lock times 2.0, 2.8, 2.2 and 2.3 us.
3. At fast_cold the model's bump after the hand-over, -63 kHz against
   -40 kHz on transistors, set 2.3 us against 1.7 us: failure 8.8.

Fix: the 0.15 V swing with the 40 ns hold.

8.8 A drift lag longer than the hold
------------------------------------
Symptom: at fast_cold the model's VCO2 drifted by -63 kHz after the
hand-over against -40 kHz on transistors, and locked at 2.3 us against
1.7 us (make model-lock at fast_cold against bench pll at fast_cold).
Cause: the drift fit chose one lag of 1.6 us, twice the 810 ns hold over
which it is fitted, where it is a straight drift; the pin current's fit
then took 35 nA and 13 pF of relaxing charge where the end of the hold
read 10 nA. Changing the pin current alone in the model moved nothing;
the long lag did.
Fix: no lag longer than 800 ns. On the same tank record the fit chose
50 and 400 ns, and the model locked at 1.9 us (the model alone, rerun on
the refitted parameters).

8.9 Slip flags that lasted past the reset
-----------------------------------------
Symptom: at slow_hot the model locked at 2.8 us against 2.3 us on
transistors, 21.7% against the row's 20% (bench pll at slow_hot, run
build/sim/pll-slow_hot at commit 6964809 with the model of 28e4d25); in the
first 0.4 us after the release its beat fell from 92 to 13 MHz where the
transistors' fell to 21 MHz, and C1 lost 14 to 29% more charge a period.
Cause: in the PFD the slip flag is a flip-flop that samples its own output
at each edge of its input, so an edge that comes after the reset finds that
output low and ends the flag before its one-shot does. The model held every
flag for its whole width. With fb at 60 MHz the transistor PFD and pump at
slow_hot held slipdn for 60.3% of the time, against 65.4% in the model and
59.8% with the flag ended at that edge (development deck of pfd, pump and
filter, and the model's rule in a script).
Fix: the model ends the flag at that edge. Model lock times on the same
parameters: 2.0, 2.2, 2.1 and 1.9 us at typ, slow_hot, slow_cold and
fast_cold against 2.0, 2.3, 2.5 and 1.7 us on transistors, 0, 4.3, 16.0
and 11.8% (the model alone, rerun on each corner's parameter file, and
the same in the clean-clone CI run at commit 8f343b8). What
remains is a second effect of the one-shot: at 85 MHz a flag that sets
about 1.3 ns after the one-shot ended lasts only about 12 ns, and the
transistors hold slipdn 69.2% of the time against 81.6% by the model's rule;
the model does not carry it.

8.10 Drift lags chosen by a hair
--------------------------------
Symptom: model_lock_time failed at fast_cold, 23.5% against 20% (model
2.1 us, transistors 1.7 us), in the clean-clone CI run at commit 6e27566,
where the same circuit at commit 8f343b8 had read 1.9 us and 11.8%, and a
run of the tree of 6e27566 alone 2.0 us.
Cause: the three runs' tank records drift alike over the hold (224, 264,
194, 131, 80, 46 and 19 kHz in 100 ns windows from 290 ns at commit
6e27566), but the fit took one lag of 800 ns in one run and lags of 50 and
400 ns or 50 and 800 ns in the others: the two-lag fit's spread sat within
0.6 kHz of a tenth below the one-lag fit's, where the rule switches. The
first 100 ns of the hold still held vvar's own settling after the swing,
4.2 mV from its mean, which only the slope's correction took out. The
model's lock time followed the choice: 1.8 us with the lags of one run in
the parameters of another, 2.1 us with the single lag.
Fix: the drift is fitted from 100 ns into the hold, where vvar lies within
0.13 mV. On the tank records of both CI runs and the run of the tree, at
every corner, the fit then takes one lag of 400 ns, the bias ladder's
settling, with gains that agree within 2% between runs (0.0135, 0.0194,
0.0135 and 0.0081 at typ, slow_hot, slow_cold and fast_cold), and the
model locks at 1.9, 2.2, 2.1 and 2.0 us against 2.0, 2.3, 2.5 and 1.7 us
on transistors, 5.0, 4.3, 16.0 and 17.6%, the same in each run (the model
alone on the refitted parameters, rerun on each record).
