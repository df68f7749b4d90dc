.. ---------------------------------------------------------------------------
.. design_review.rst    findings of the plan's review and their cover
.. ---------------------------------------------------------------------------

=======================
amatone design review
=======================

1. Findings
===========

The plan was reviewed before design by reviewers who had no part in it. Each
finding below was shown with a failing case. The table gives the case, its
severity, the fix carried by the design and the bench or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Icp 5 uA, R 6 kohm, C1 100 pF, C2 8 pF and Kvco 200 MHz/V put the
       crossover at 0.89 MHz with 43.4 degrees of margin once the half-period
       sampling delay is counted, and 31.7 degrees at slow_hot.
     - serious
     - Crossover near 0.8 MHz, zero at a fifth and C2 pole at five times the
       crossover. The loop bench takes Kvco and the pump currents from
       simulation at each corner.
     - Row phase_margin (bench loop, every corner): 52.6 to 55.0 degrees,
       with Kvco 222 to 293 MHz/V.
   * - R2
     - The varactors of VCO2 hang 4 to 11 pF on vctrl beside C2, pulling the
       C2 pole from 3.6 to 2.0 MHz and the margin to 35 degrees.
     - serious
     - The varactors sit behind VCO2's 2.5 kohm pin resistor on a node held
       by 10 pF of MIM. The loop bench measures that node's capacitance at
       the lock point (a 20 mV ramp of the oscillating VCO), places it behind
       the resistor as drawn and takes the loop gain on the varactor node.
     - Bench loop (cvar_pf 12.8 to 16.1 pF, phase_margin 49.1 to 51.5
       degrees over the four corners), row phase_margin.
   * - R3
     - A 50 uA pulse-width aid into C1 alone has no zero, rings at about
       1.5 MHz with up to 9 MHz of overshoot, and slews only 80 MHz/us.
     - serious
     - The aid acts on cycle slips only. The PFD flags each slip with a
       one-shot, and the aid pump puts a fixed charge into C1 for each flag.
       It falls silent once slips stop.
     - Rows lock_time and stimulus_locks (bench pll).
   * - R4
     - The single-balanced mixer carries f1 at twice the beat or more. After
       the ladder the residual is steeper than the beat at its crossing, so
       each beat cycle gives several fb edges.
     - serious
     - The first limiter stage has hysteresis above the residual and well
       below the beat.
     - Design bench beatpath: no extra fb edge at 2, 10 or 120 MHz at typ,
       slow_hot, slow_cold and fast_cold, with 20 mV of hysteresis against a
       residual of 2.2 mV peak to peak at typ.
   * - R5
     - The pulling sideband of a tank 10 MHz from the other is
       eta f0 / (4 Q delta f), 2.5 eta, so 64 dB of isolation gives -56 dBc
       and the worst-phase sum fails -50 dBc.
     - serious
     - Isolation between the tanks of at least 72 dB through cascoded
       combiner pairs and attenuating mixer taps, and ripple held to -60 dBc.
       The shared supply was a path of its own: each tank's second harmonic
       on vdd moved the other tank at twice the beat. Each VCO now feeds its
       tank from vddt, 5 ohm and 100 pF (failure 1.10).
     - Bench pulling, open loop, vctrl through the loop filter: -57.0,
       -54.0 and -57.1 dBc at 2f2-f1 and -55.1, -52.6 and -54.3 dBc at
       2f1-f2 at typ, slow_cold and fast_cold (runs
       build/sim/pulling-CORNER-vddt).
       Rows spur_2f2_f1 and spur_2f1_f2 (bench pll, runs
       build/sim/pll-CORNER-vddt): -54.3 to -68.9 and -50.8 to -55.5 dBc.
   * - R6
     - A 1 us moving average has its first null at 1 MHz, so a loop ringing
       at 1 MHz reads as locked.
     - serious
     - lock_time is judged on 200 ns windows sliding by 100 ns, each within
       20 kHz to the end of the run.
     - Row lock_time, meas/spacing.py and its tests.
   * - R7
     - A 3.8 us run at 5 ps with 200 devices and the lock detector's cells
       overruns CI.
     - serious
     - The CI run uses a 10 ps maximum step with the preset released at
       0.2 us.
     - CPU time of the pll bench in README section 6: 30.95 minutes at typ
       and 58.32 at fast_cold with the cores shared, listed in
       signoff/pending. The step study of doc/corners.rst, section 3, keeps
       10 ps: 20 ps moves the spurs by 4 dB or more against 5 ps.

2. Second review
================

A second reading of the plan raised the cases below. Each was checked against
the design with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the crossover at 0.8 MHz and the zero at 0.16 MHz the slow
       closed-loop pole sits near 1.4 rad/us. A residual of 4 MHz after the
       last slip is still about 350 kHz off 1.3 us later, so aided slew plus
       linear capture overrun 2.5 us.
     - serious
     - Held on a phase-domain calculation and on the transistor PFD, pump and
       filter around a behavioural beat (failure 1.1). An acquisition gear was
       added: while any slip has come within the last 1.5 us the pump runs
       30 uA and R drops to about 1.2 kohm (crossover 1.3 MHz, 38.6 degrees
       at typ), then the quiet loop returns. The timer sits in the charge
       pump, the gear switch in the loop filter.
     - Rows lock_time and stimulus_locks (bench pll): locked at all four
       corners, lock time 2.2 us at typ, 2.5 us at slow_hot and slow_cold
       and 1.9 us at fast_cold. Bench loop prints the gear's margin, 32.6 to
       40.9 degrees.
   * - S2
     - miss was not defined between the PFD and the lock detector. Sampled on
       reference edges, a beat stuck at 9 MHz shows miss in one cycle of ten
       and valid asserts. Caught on edges, a dead beat raises miss once and
       valid asserts eight cycles later.
     - serious
     - The PFD gives miss as a level, high from about 5.5 ns after up or dn
       rises until that pulse ends, so a dead beat holds miss high. The lock
       detector (rtl/lockdet.sv) clears its count and valid asynchronously
       while miss or preset is high and releases them through a two-stage
       synchroniser, and pll.locked requires valid high over the record.
     - Row lockdet_bench (bench lockdet, around the loop model: normal
       acquisition, 9 MHz, dead beat, preset after lock). Bench lockdet_pfd
       with the transistor PFD and the co-simulated detector: valid rises
       0.80 us after the release with fb locked and never rises at 9 MHz
       or with a dead beat (typ, run build/sim/lockdet_pfd-typ; at fast_cold
       the dead beat showed failure 7.3 before its fix). Bench pll: valid
       high over the record.

3. Review of the first whole circuit
====================================

The records of a clean-clone CI run of the first whole circuit were analysed
apart from meas/, and the netlists were read at the mode changes. The table
gives each finding with its failing case, severity, fix or reason for none,
and the run that covers it. Runs named build/sim/... were made with `signoff
sim` and are not committed; the failure numbers point into
doc/failures.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - VCO2's control pin sank 77 to 90 nA while oscillating at the lock
       point, which the pump replaced with a static up pulse each period;
       vctrl carried 0.33 mV at 10 MHz and spur_2f2_f1 read -51.6 dBc at
       typ.
     - serious
     - Not a circuit current: the pin current follows the integration
       tolerance, 48 nA at reltol 1e-4 and 7.7 nA at 3e-5 with the gear
       method, 79 and 41 nA with the trapezoidal method (development decks,
       typ), and converges to the few nA of gate tunnelling (failure 1.5).
       Bench loop prints it at both tolerances. Bench pll runs at 1e-4 for
       its CPU time and carries the artefact (failure 2).
     - Bench loop, vctrl_pin_na and vctrl_pin_coarse_na: 9.3 and 50.5 nA at
       typ (build/sim/loop-typ), -7.7 to 14.9 and 33.2 to 50.6 nA at the
       crossings (doc/corners.rst); -5.4 to 10.0 and 26.4 to 53.9 nA at the
       four corners (clean-clone CI run).
   * - F2
     - Lock time was set by a 29 to 50 kHz bump after gear-off, not by
       capture: 2.2 to 2.5 us.
     - serious
     - Both causes were confirmed on transistors: the static up pulse of F1,
       which steps the phase offset when the pump drops from the gear to
       5 uA, and the channel charge of the gear switch (bench gear:
       6.6 mV ns at typ). The gear was made stronger and its hold shorter,
       and the switch turns off slowly through its own gate (failures 1.6 to
       1.9).
     - Row lock_time, bench pll: 2.0 us at typ, 2.2 us at slow_hot, 2.4 us at slow_cold, 1.6 us at fast_cold (runs build/sim/pll-CORNER-vddt); the aim of 2.0 us is missed and listed in signoff/pending. Bench gear: step_off_mv -0.02 to
       0.11 mV at the crossings.
   * - F3
     - tone2 read -28.008 dBm at fast_cold and tone1 -30.81 dBm at slow_hot,
       with no margin against -32 to -28 dBm.
     - moderate
     - The combiner was redrawn and extracted (failures 6.3 and 6.4), and
       the VCO swing follows its cascoded tail current (failure 4.6).
     - Rows tone1_power and tone2_power, bench pll: tone1 -31.09 to -29.23 dBm and tone2 -30.93 to -29.07 dBm over the four corners, at least 0.9 dB inside the limits (runs build/sim/pll-CORNER-vddt). Bench combiner
       at the crossings: -29.47 to -30.57 dBm at nominal drive.
   * - F4
     - Bench loop put VCO2's capacitance straight on vctrl and left out the
       pole of xriso, about 3 degrees at the quiet crossover and 5 or more
       in the gear.
     - moderate
     - Bench loop reads the series rppd of VCO2's pin from the netlist and
       puts the measured varactor capacitance behind it, in both gears.
     - Row phase_margin: 55.1 degrees at typ, 53.6 to 58.2 at the
       crossings; the gear 31.4 to 37.9 degrees at the crossings.
   * - F5
     - Bench pulling held vctrl from a source, shorting any 10 MHz current of
       the varactors, and ran at typ alone.
     - moderate
     - Bench pulling drives vctrl through the idle pump and the loop filter
       as in the top level (tank_fixture with its filtered option).
     - Bench pulling at typ, slow_cold and fast_cold: spur_2f2_f1 -57.0,
       -54.0 and -57.1 dBc, spur_2f1_f2 -55.1, -52.6 and -54.3 dBc (runs
       build/sim/pulling-CORNER-vddt). Before the supply filter its fixture
       lacked the top level's 200 pF on vdd and read -38.4 dBc at typ
       (failure 3.3).
   * - F6
     - At ff, 1.08 V, 85 C with wcs passives bench vco gave fmax_ghz 1.027.
     - serious
     - Bank biases at fixed offsets below vdd, a fourth bank, no MIM in the
       fixed capacitance (failure 4.6).
     - Bench vco at the four crossings: fmax_ghz 1.0320 to 1.0840, fmin_ghz
       0.8848 to 0.9503 (doc/corners.rst).
   * - F7
     - The pump geared up about 80 to 200 ns before the filter, running
       30 uA into 4 kohm with a negative margin.
     - serious
     - The filter's gate rises fast and falls slowly, and the pump takes its
       gear from that gate and acq together (failure 1.6).
     - Bench gear: the pump follows the switch within -0.16 to 0.00 ns on
       the way in and leaves it 0.95 to 2.31 ns early on the way out at the
       crossings (doc/corners.rst), with vctrl and the gate saved.
   * - F8
     - lock_time rested on one release phase of the preset.
     - moderate
     - Make target phases releases the preset 25, 50 and 75 ns later in the
       reference period.
     - `make -j 3 phases CORNER=slow_cold`: lock_time 2.2 us at each of the
       three later phases, against 2.4 us at the 0.2 us release of CI;
       spur_2f1_f2 -50.8 to -51.1 dBc (runs build/sim/phase225-slow_cold,
       phase250-slow_cold and phase275-slow_cold).
   * - F9
     - The gates of the fixed capacitors and of bank 1 peaked near 1.6 to
       1.78 V against vss.
     - serious
     - The fixed capacitors return to vfix, two NMOS drops below vdd, and
       the varactor gates are AC coupled (failure 4.5). The rating is the
       1.65 V of the SG13G2 Process Specification, Rev. 1.2, sections 2.1
       and 2.2.
     - Bench vco, oxide1_v and oxide2_v: 1.10 to 1.30 V at the crossings,
       1.21 to 1.30 V at the four corners (clean-clone CI run at commit
       4ba69ea).
   * - F10
     - The miss window of about 2.8 ns at fast_cold came close to the static
       up pulse, and bench loop printed only the mean pump current.
     - moderate
     - Bench loop prints the up and down currents at five points across the
       tuning window and the miss window against the static up pulse that
       the pin current asks for. In the whole circuit the phase swing after
       gear-off also reached the 2.67 ns window at fast_cold, so the window
       was widened to about 4.3 ns there and 5.5 ns at typ (failure 7.1).
     - Bench loop: miss_margin_ns 3.02 to 3.97 at the crossings with the
       earlier 26 um window resistor (doc/corners.rst; not run again with the
       44 um resistor), and 3.89
       (fast_cold) to 7.03 (slow_cold) at the four corners, miss window 4.17
       to 7.67 ns (clean-clone CI run at commit 4ba69ea); up and down
       currents differ by 7.3 to 18.5 percent (pump_mismatch_pct), with the
       up current the larger.

4. Review of the signed-off circuit
===================================

The records of the clean-clone CI run at commit d3b9de8 (SIGNOFF PASS, 22 of
22 locked rows) were analysed apart from meas/, the netlists and benches
were read at the limits and mode changes, and a few short runs were made in
scratch copies. The table gives each finding with its failing case, its
severity, the fix or the reason for none, and the run or row that covers
it. Findings marked open belong to the sequencer and the drawn VCO of the
architecture (sections 1, 4 and 6), which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Tank2 carried -51.3 and -51.0 dBc at f2 -+10 MHz at typ, and a
       combiner product of opposite phase cancelled part of it at rfout's
       2f2-f1; rfout's 2f1-f2 (-50.8 dBc at slow_cold) had no source on
       either tank.
     - serious
     - Each line apart: 10 pF on VCO2's varactor node with C2 moved behind
       the pin resistor (failure 1.12), and a tail gate filter for each
       pair of the combiner (failure 6.6). Bench pll prints each tank's
       lines at -+10 and -+20 MHz and vctrl's ripple (meas/lines.py).
     - Bench pll at reltol 1e-4 (clean-clone CI run at commit
       3388904): tank2's lines -70.9, -79.1, -72.6 and -68.0 dBc,
       spur_2f2_f1 -70.6, -72.2, -68.9 and -69.8 dBc and spur_2f1_f2
       -68.2, -71.2, -69.1 and -61.6 dBc at typ, slow_hot, slow_cold and
       fast_cold, which meet the lines' aim of -64 dBc and the stretch
       rows.
   * - G2
     - VCO2's pin drew 53.9 nA at reltol 1e-4 and 9.7 nA at 3e-5, and the
       static up pulse that replaced it set the ripple and most of the
       hand-over bump.
     - serious
     - xcvar holds the varactor node at twice the tone and filters the
       ripple before the banks: 19.2 and 1.5 nA at typ (failure 1.12). The
       3e-5 run carries an intermodulation of its own at twice the spacing
       (failure 1.13), so a 5 ps run with fixed steps is compared as well.
     - Bench pll at typ and slow_cold at reltol 1e-4 and 3e-5 with
       the 10 ps step and at 1e-4 with a 5 ps step (doc/corners.rst,
       section 4): lock time and tones agree, tank2's lines read -61.3,
       -64.5 and -65.6 dBc at typ and -58.7, -60.6 and -61.2 dBc at
       slow_cold; the spurs differ by up to 16 dB between the tolerances,
       so the aim stands in signoff/pending (tolerance-aim).
   * - G3
     - Bench combiner drove pure differential tones and missed the
       mechanism of the whole circuit's 2f1-f2.
     - serious
     - Bench combiner_cm drives the extracted combiner with each tank's
       common mode at twice the tone, measured in the tank fixture at the
       corner, with the reference from the bias block; the shared tail gate
       line it found now has a filter for each pair (failures 3.11, 6.6).
     - Project row combiner_cm, at most -64 dBc: -79.2, -77.0, -77.5 and
       -82.5 dBc at typ, slow_hot, slow_cold and fast_cold (clean-clone
       CI run at commit 9192571, as at 8f343b8); -56.0 and -53.4 dBc at
       typ and slow_cold before the filter. In the whole circuit
       spur_2f1_f2 moved from -52.9, -53.0, -50.8 and -55.5 dBc
       (clean-clone CI run at commit d3b9de8) to -71.1, -71.2, -73.8 and
       -60.8 dBc (bench pll, same run as G1); at fast_cold tank2's own
       line at f2-20 MHz now sets it.
   * - G4
     - The gear's hold, a 1 uA bleed into 2.8 pF, set lock time and moved
       one for one with ibias.
     - serious
     - Open: the hold counted in reference periods by the sequencer.
     - Not covered yet.
   * - G5
     - valid rose up to 0.9 us before lock_time.
     - serious
     - Open: valid cleared while acq is high, N_valid periods after it
       falls, in the sequencer.
     - Not covered yet; bench pll prints valid_time_us beside lock_time_us.
   * - G6
     - Nothing recovers a loop on the lower side.
     - serious
     - Open: the sequencer's watchdog.
     - Not covered yet.
   * - G7
     - vco_startup takes its level from the same run's settled swing, so a
       VCO that never starts passes.
     - serious
     - The level is 90% of each tank's amplitude in the lock-point run, a
       missed level or a dead tank gives 1e6 ns, and a second run ramps the
       supplies and iref over 10 us and kicks the tanks at its end
       (failure 3.17).
     - Row vco_startup at the four corners (bench vco): 30.4, 42.9, 43.5
       and 23.5 ns, slow ramp 17.9, 19.9, 16.9 and 14.7 ns; with the tail's
       mirror cut in a scratch copy the row failed at typ with 1e6 ns
       (doc/corners.rst, section 6). The slow run does not follow the
       tanks through the ramp (signoff/pending, startup-ramp).
   * - G8
     - Bank 1's oxide with the control at 0 V was estimated at 1.61 to
       1.65 V at fast_cold; bench vco checks oxide only at the lock point.
     - moderate
     - Open: oxide at both ends of the window.
     - Not covered yet.
   * - G9
     - CI ran for 122.7 minutes on a slower machine of this kind; the faults
       reran bench loop with its pin-current runs and bench vco's whole
       sweep at every corner.
     - serious
     - Bench loop keeps the phase margin from runs from rest at the lock
       point, and its pin-current and miss-window runs moved to design
       bench ripple; bench vco measures the window's ends, middle and vdd,
       and its nine-point sweep moved to design bench tuning. The
       extracted combiner is simulated with its edge fingers merged and
       its dummies left out, 19 MOS instances in place of 32, and make
       test runs the configurations and the unit tests side by side
       (failure 2).
     - The VCO fault is now the fixed capacitors typed too wide,
       which fails vco_fmax in 3.7 minutes of CPU a corner (failure
       3.14). Clean-clone CI run at commit 9192571: 56.6 minutes in all
       (68.6 at commit 8f343b8), the faults 503 s; bench pll 32.8 to
       45.0 minutes of CPU a corner, still over its 30 minute target
       (pll-run-time in signoff/pending).
   * - G10
     - vco_fmax had 5 MHz of margin at fast_cold on the schematic with
       30 fF of estimated wiring a side.
     - serious for the drawn VCO
     - Open: room for the drawn tank, judged on its extraction.
     - Not covered yet; the drawn VCO stands in signoff/pending.
   * - G11
     - At a condition that no bench runs, the transistors drifted by
       +22 kHz for about 1 us after the hand-over while the model locked
       at 1.4 us (42% against 20%).
     - serious
     - Cause found on transistors: VCO2's bank bias taps. While vvar fell
       from 1.2 to 0.53 V in the tank run at typ, vbias4 fell by 21 mV and
       recovered over about 0.3 us, behind 24 kohm of ladder at 25 uA
       (failure 1.20). The ladder now runs at 100 uA with resistors four
       times wider, which cut the model fit's slow gain at typ from 1.4%
       (0.4 us) to 0.16% (0.2 us).
     - The tank run with the taps saved (scratch copy of the CI run's deck at
       commit 81ab0ee), bench pll and bench powerup at the four corners and
       at slow_hot_high (doc/corners.rst). The model at the other crossings
       is not run yet (signoff/pending, model-crossings).
   * - G12
     - The pin table called valid high while locked; it rose 0.3 and 0.5 us
       before the lock time at slow_hot and slow_cold.
     - moderate
     - valid is described as eight clean comparisons that can precede the
       settled spacing.
     - Datasheet sections 2 and 11, doc/lockdet.rst section 1.
   * - G13
     - Bench loop took the gain on vctrl, so the pin's pole near 4.4 MHz was
       left out: 42.8 degrees at typ on vvar against 51.9 reported.
     - serious
     - Gain on vvar, R 3 kohm, C1 400 pF.
     - Row phase_margin, 49.1 to 51.5 degrees.
   * - G14
     - From power-up the bank taps settled over 1 us; lock took 3.3 us at
       slow_hot.
     - serious
     - Ladder at 100 uA, four times wider resistors; the gear switch's
       gates ramp together.
     - Row lock_time_powerup, 1.6 to 2.4 us.
   * - G15
     - Power-up at fast_cold, release 75 ns after a ref edge: lock after
       2.5 us; the shortest hold handed over mid-ringing.
     - moderate
     - Hold 3.5 pF, filled within one slip flag.
     - bench/release.toml rows, four corners; cells view pending.

5. Review of the plan's changes
===============================

The changed plan (the sequencer, the spur allocation and the drawn VCO)
was reviewed against the landed design. The table gives that review's
findings in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With the gear off at 1.8 us and eight periods after it, valid would
       rise near 2.7 us, after bench pll's record starts.
     - serious
     - Open: lock_time at most 1.8 us and valid between lock_time and
       2.3 us, with a staged or offset-holding hand-over.
     - Not covered yet.
   * - P2
     - In a 5 MHz mode the static up pulse fills the miss window and the
       gear keeps about 24 degrees.
     - serious, later mode
     - Open: compare both beat edges or switch the filter with the pump.
     - Not covered yet.
   * - P3
     - Intervals counted in 10 MHz periods end before a 5 MHz acquisition,
       and a 4 MHz aid step leaves a beat below the beat path's floor.
     - serious, later mode
     - Open: count comparison periods, scale the aid, re-acquire on a
       mode change.
     - Not covered yet.
   * - P4
     - The simulator's 50 nA pin current alone gives about -55 dBc at
       2f2-f1, so the stretch rows were out of reach in CI.
     - serious
     - The circuit's sensitivity to the pin current was cut (G2), and each
       line is printed apart, with the tolerance and step comparison of
       doc/corners.rst, section 4.
     - Per-line figures at the four corners (bench pll), which meet the
       stretch rows since R, C1 and the bank ladder were resized, and the
       tolerance and step comparison of the earlier loop (doc/corners.rst,
       section 4); signoff/pending row tolerance-aim.
   * - P5
     - The drawn VCO in bench pll would add about 3 minutes a corner.
     - moderate
     - Open: capacitance only, fingers merged, dummies tied off, the cost
       reported.
     - Not covered yet.
