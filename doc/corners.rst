.. ---------------------------------------------------------------------------
.. corners.rst    crossings, mismatch runs and the step size of bench pll
.. ---------------------------------------------------------------------------

==================================================
amatone crossings, mismatch runs and step size
==================================================

1. Crossings
============

The four corners of the locked rows pair the process with its own passives
and supply. The crossings below pair them the other way, as bench/crossings.toml
defines them:

- fast_hot_low: ff devices, 1.08 V, 85 C, wcs passives;
- fast_cold_wcs: ff devices, 1.32 V, -40 C, wcs passives;
- slow_cold_bcs: ss devices, 1.08 V, -40 C, bcs passives;
- slow_hot_bcs: ss devices, 1.08 V, 85 C, bcs passives;
- slow_hot_high: ss devices, 1.32 V, 85 C, wcs passives, for the whole
  circuit (section 1.1).

Each block's shortest bench ran once at each of the first four crossings
with `make -j 2 crossings` (runs build/sim/crossings/BENCH-CROSSING, one
thread each). The combiner is its extraction, the other blocks their
schematics.

The following table gives the figures that the locked rows and the design
aims judge, with the limit or aim beside each.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (bench)
     - Limit or aim
     - fast_hot_low
     - fast_cold_wcs
     - slow_cold_bcs
     - slow_hot_bcs
   * - fmin_ghz (vco)
     - at most 0.97
     - 0.9160
     - 0.8848
     - 0.9503
     - 0.9499
   * - fmax_ghz (vco)
     - at least 1.03
     - 1.0390
     - 1.0320
     - 1.0760
     - 1.0840
   * - startup_ns (vco)
     - at most 200
     - 30.6
     - 26.3
     - 32.2
     - 33.0
   * - kvco_mhz_v (vco)
     -
     - 212.9
     - 178.2
     - 255.9
     - 240.8
   * - swing_vpk, VCO2 (vco)
     -
     - 0.787
     - 0.856
     - 0.718
     - 0.725
   * - oxide1_v, oxide2_v (vco)
     - at most 1.65
     - 1.103, 1.113
     - 1.276, 1.285
     - 1.293, 1.302
     - 1.215, 1.224
   * - im3_dbc (combiner)
     - at most -65
     - -80.8
     - -80.1
     - -74.5
     - -75.7
   * - tone at nominal drive, dBm (combiner)
     - -32 to -28
     - -30.25, -30.29
     - -29.47, -29.51
     - -29.86, -29.88
     - -30.54, -30.57
   * - isolation_db (combiner)
     -
     - 99.9
     - 102.1
     - 104.6
     - 102.1
   * - extra fb edges at 2, 10, 120 MHz (beatpath)
     - 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - hysteresis_mv against lo_residual_mvpp (beatpath)
     - residual well below hysteresis
     - 22.5, 1.43
     - 20.0, 2.30
     - 18.8, 3.35
     - 20.3, 1.96
   * - lead_in_ns, pump after filter switch (gear)
     - near zero
     - -0.16
     - -0.07
     - -0.09
     - 0.00
   * - lead_out_ns, pump leaves first (gear)
     - positive
     - 1.39
     - 0.95
     - 1.65
     - 2.31
   * - step_off_mv on vctrl at gear-off (gear)
     -
     - 0.106
     - -0.058
     - -0.022
     - -0.020
   * - phase_margin_deg (loop)
     - at least 45
     - 50.36
     - 53.74
     - 49.89
     - 49.68
   * - acq_phase_margin_deg, gear (loop)
     -
     - 15.80
     - 19.97
     - 14.79
     - 15.36
   * - kvco_mhz_v at the lock point (loop)
     -
     - 228.6
     - 186.3
     - 272.3
     - 261.4
   * - vctrl_pin_na at reltol 3e-5 and 1e-4 (loop)
     -
     - 1.6, 44.0
     - -7.7, 47.3
     - 14.9, 50.6
     - 10.6, 33.2
   * - iup_ua, idn_ua, quiet pump (loop)
     -
     - 5.33, 5.10
     - 5.06, 5.06
     - 5.01, 5.01
     - 5.08, 5.05
   * - miss_margin_ns, miss window less static up pulse (loop)
     - positive
     - 3.97
     - 3.60
     - 3.17
     - 3.02

Bench loop ran again at the crossings once R and C1 were resized and the
loop gain was taken on VCO2's varactor node (failure 1.22; runs
build/sim/crossings/loop-CROSSING of a development tree with the present loop): the rows
phase_margin_deg, acq_phase_margin_deg, kvco_mhz_v and iup_ua, idn_ua come
from those runs, the other rows from the earlier runs. At the fifth
crossing of section 1.1, slow_hot_high, it read 50.35 and 15.46 degrees at
Kvco 223.0 MHz/V. The other crossings ran before the PFD's miss window was
widened (failure 7.1), so
miss_margin_ns is that of the 26 um window resistor; with the 44 um resistor
the window is 1.5 to 2.5 ns longer at the four corners (bench loop), and the
crossings have not been run again. The rows of bench gear are of the filter
switch's earlier gate drive, in which gearb rose only after gear had fallen
(doc/failures.rst 1.25); bench gear has not been run again at the
crossings.

No block stops working and no row is missed at the crossings, so none of
them is a row of signoff/amatone.toml. The tightest figure is fmax_ghz of
1.0320 at fast_cold_wcs, 2 MHz above its limit. fmax_ghz at fast_hot_low,
1.0270 before failure 4.6, is now 1.0390, so both VCOs cover 0.97 to 1.03 GHz
at every crossing. The combiner's tone at nominal
drive moves by 1.1 dB over the crossings, less than over the corners.

The table was made before each VCO got its own supply filter (doc/failures.rst,
1.10). With the filter, bench vco ran again at the two crossings nearest its
limits (runs build/sim/crossings-vddt/vco-CROSSING): fmin_ghz 0.8857 and
fmax_ghz 1.0326 at fast_cold_wcs, fmin_ghz 0.9182 and fmax_ghz 1.0411 at
fast_hot_low, oxide1_v and oxide2_v at most 1.27 V. The other benches at the
crossings were not run again.

1.1 Whole circuit at slow_hot_high
----------------------------------

Slow devices at the high supply and 85 C, with wcs passives, lie inside the
specification's ranges but on none of the four corners. Benches pll and
powerup ran there
with `make -j 2 crossings-pll` (runs build/sim/crossings/pll-slow_hot_high
and powerup-slow_hot_high of the tree of commit 14e1f8c, one thread each,
alone on the machine). The figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - pll
     - powerup
   * - locked
     - 1
     - 1
   * - lock_time_us
     - 1.7
     - 2.1
   * - valid_time_us
     - 1.80
     - 2.30
   * - spacing_error_khz
     - 1.34
     - 2.42
   * - tone1_dbm, tone2_dbm
     - -29.96, -29.83
     - -29.96, -29.83
   * - spur_2f2_f1_dbc
     - -72.2
     - -72.2
   * - spur_2f1_f2_dbc
     - -75.9
     - -73.8
   * - tank2 at f2 -10, +10 MHz (dBc)
     - -74.5, -74.5
     - -73.3, -73.3
   * - supply_mw
     - 19.03
     - 19.03
   * - model lock time (us), model_lock_error_pct
     - 1.5, 11.76
     - no model
   * - sim_cpu_min
     - 22.30
     - 22.41

Every row of bench pll is met there, the model's lock time included
(1.5 us against 1.7 us, 11.76%), and the lock time from power-up is
2.1 us.

1.2 Release phases after power-up
---------------------------------

The user's logic releases the preset at any phase of the 10 MHz reference.
Bench powerup releases it 0.3 ns before a rising edge of ref; the rows of
bench/release.toml release it 25, 50 and 75 ns after one, by moving the
reference's first edge (``make -j 3 release-phases CORNER=...``, bound
2.5 us as lock_time_powerup). CI does not run them: three runs a corner
take as long as bench powerup. The following table gives the lock time
and the rise of valid from the release after power-up, with the lock
detector co-simulated, on the present circuit: the 0.3 ns release from
bench powerup in the clean-clone run of .ci/run at commit 859bbfc, the
75 ns release from development runs build/sim/f2-after75-CORNER of commit
6efcf38, and
the 25 and 50 ns releases from development runs
build/sim/g1-afterNN-CORNER of commit 1c7d9c0 (the same circuit). The
development runs shared the machine with ten to twelve others and their
CPU times (79 to 100 minutes) are not design figures.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - 0.3 ns before: lock, valid (us)
     - 25 ns after
     - 50 ns after
     - 75 ns after
   * - typ
     - 1.6, 2.00
     - 1.5, 1.98
     - 1.8, 2.05
     - 1.6, 2.03
   * - slow_hot
     - 2.4, 2.40
     - 2.1, 2.48
     - 2.1, 2.45
     - 2.1, 2.43
   * - slow_cold
     - 1.9, 2.30
     - 1.9, 2.38
     - 2.1, 2.25
     - 2.2, 2.33
   * - fast_cold
     - 2.0, 2.00
     - 2.0, 1.98
     - 2.0, 1.95
     - 1.5, 1.83

Every run met 2.5 us. The lock time is the start of the first 200 ns
window after the last one outside 20 kHz. At fast_cold acq falls 1.65 to
1.72 us after the release, once the geared loop has settled, and the
hand-over's own bump sets the lock time: its last window outside 20 kHz
reads -20.3 and -21.4 kHz at 1.9 us with the 25 and 50 ns releases. At
the 75 ns release the last window outside is -34.6 kHz at 1.4 us, but the
bump's own window at 1.9 us read -19.9 kHz, within 20 kHz by 0.1 kHz; had
it crossed, the lock time there would have read 2.0 us.
At slow_hot and slow_cold the geared loop's ringing sets it (last windows
outside: -43.9 and -60.8 kHz at 2.0 us at slow_hot, -45.4 kHz at 1.8 us
and -31.3 kHz at 2.0 us at slow_cold, with the 25 and 50 ns releases), and
acq falls 2.7 to 2.9 us after the release. At typ acq falls 2.16 to
2.24 us after the release and the geared loop is within 20 kHz from 1.5
and 1.8 us.

Before the hold was lengthened (doc/failures.rst 1.26), bench powerup at
fast_cold read 2.4 us at the 0.3 ns release (clean-clone CI run at commit
8b945bf) and 1.6, 1.5 and 1.9 us at 25, 50 and 75 ns (runs
build/sim/pre-afterNN-fast_cold of commit 2e1ec96); the run that found the
fault had the lock detector as the kit's transistor-level cells and read
more than 2.5 us at 75 ns. The same case with the cells view
(``AMATONE_LOCKDET=cells`` with bench powerup_after75 at fast_cold) did not
finish within signoff's 110 minutes before the change, and after it was
stopped unfinished after 178 minutes (162 minutes of CPU, run
build/sim/g1-cells-after75-fast_cold, limit raised to 280 minutes in a
copy of bench/release.toml), so it has no figure. The loop model over
ten release phases from the operating point (make model-phases) locked at
1.1 to 1.3, 1.6 to 1.9, 1.2 to 1.7 and 1.8 to 1.9 us at typ, slow_hot,
slow_cold and fast_cold with holds 1.2 to 1.3 times the earlier ones
(scratch runs on each corner's model.params).

2. Mismatch
===========

Ten fixed-seed mismatch samples of the beat path and of the pump ran at typ
and at slow_cold with `make -j 2 mismatch` (bench/mismatch.toml, runs
build/sim/mismatch/BENCH-CORNER). The bounds are design bounds of that
file, not locked rows. The following table gives the worst sample and the
spread of the ten.

.. list-table::
   :header-rows: 1
   :widths: 40 16 22 22

   * - Figure (bench)
     - Bound
     - typ: worst (spread)
     - slow_cold: worst (spread)
   * - extra fb edges at 2, 10 and 120 MHz (beatpath)
     - 0
     - 0
     - 0
   * - LO residual at the limiter input, mV peak to peak (beatpath)
     - at most 5
     - 2.43 (1.87 to 2.43)
     - 2.45 (1.91 to 2.45)
   * - f1 against the beat at the limiter input, dB (beatpath)
     - at most -30
     - -43.7 (-48.0 to -43.7)
     - -43.5 (-46.5 to -43.5)
   * - first-stage hysteresis, mV (beatpath)
     - at least 10
     - 20.2 (20.2 to 22.6)
     - 13.8 (13.8 to 21.1)
   * - trip_up, mV (beatpath)
     - 0 to 25
     - 2.96 (2.96 to 14.8)
     - 3.49 (3.49 to 15.6)
   * - trip_down, mV (beatpath)
     - -25 to 0
     - -19.0 (-19.0 to -7.1)
     - -3.21 (-16.4 to -3.21)
   * - up less down current against their mean, quiet 5 uA, % (pumpmatch)
     - -20 to 20
     - 14.2 (0.8 to 14.2)
     - 11.3 (-4.8 to 11.3)
   * - the same in the 40 uA gear, % (pumpmatch)
     - -20 to 20
     - 10.2 (2.9 to 10.2)
     - 6.6 (-2.1 to 6.6)
   * - static phase offset left over the reset pulse, quiet, ns (pumpmatch)
     - -0.1 to 0.1
     - 0.037 (0.002 to 0.037)
     - 0.048 (-0.020 to 0.048)
   * - the same in the gear, ns (pumpmatch)
     - -0.1 to 0.1
     - 0.026 (0.007 to 0.026)
     - 0.028 (-0.008 to 0.028)

Every sample stays inside its bound. The limiter's offset moves its trip
points by up to 12 mV, but zero input stays inside the hysteresis band in
every sample, and the LO residual stays below a fifth of the smallest
hysteresis. The pump's up current runs above its down current in most
samples, as it does without mismatch (bench loop: 5.15 against 4.71 uA at
typ), so the mismatch adds to a systematic offset of the up side. Its
static phase offset stays below 0.05 ns, small against the 3 ns margin of
the miss window.

The pump rows above are of the pump before its low-voltage cascode
references (doc/failures.rst, 1.15). With them, ten samples of bench
pumpmatch ran again at slow_cold (run build/sim/match-pump in a work tree at
commit d4cfb55, the pump as committed); typ was not run again. The
following table gives those figures.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - Figure (pumpmatch, slow_cold)
     - Bound
     - range of ten samples (sigma)
   * - up less down current against their mean, quiet 5 uA, %
     - -20 to 20
     - -3.73 to 0.83 (1.55)
   * - the same in the 40 uA gear, %
     - -20 to 20
     - -0.11 to 3.97 (1.12)
   * - static phase offset, quiet, ns
     - -0.1 to 0.1
     - -0.016 to 0.003
   * - the same in the gear, ns
     - -0.1 to 0.1
     - -0.0004 to 0.016

The systematic offset of the up side is gone: bench loop gives up and down
within 0.72 to 1.44% of each other across the tuning window at the four
corners (1.15, 1.44, 0.72 and 1.26% at typ, slow_hot, slow_cold and
fast_cold, runs build/sim/loop-CORNER in the same work tree), and the
spread is now mismatch alone.

3. Step size of the whole circuit
=================================

The runs of this section were made on the earlier loop (R 4 kohm, C1
250 pF, a 45 uA gear and the 25 uA bank ladder) and have not been repeated
on the present circuit.

Bench pll ran at typ at 5, 10 and 20 ps maximum step, each at reltol 1e-4
with the gear method as in CI (runs build/sim/pll5ps-typ, build/sim/pll-typ
and build/sim/pll20ps-typ, made with the commands of `make pll5ps` and
`make pll20ps` and with the bench as CI runs it, one thread each, with eight to twelve ngspice runs
sharing the eight cores). The following table sets their figures side by
side.
These runs were made before each VCO got its own supply filter
(doc/failures.rst, 1.10) and were not made again with it.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - 5 ps
     - 10 ps (CI)
     - 20 ps
   * - lock_time_us
     - 2.0
     - 2.0
     - 2.0
   * - spacing_error_khz
     - 6.93
     - 7.72
     - 7.73
   * - tone1_dbm, tone2_dbm
     - -30.224, -30.050
     - -30.242, -30.056
     - -30.237, -30.053
   * - spur_2f2_f1_dbc
     - -50.56
     - -51.56
     - -46.61
   * - spur_2f1_f2_dbc
     - -63.34
     - -63.75
     - -48.67
   * - accepted and rejected time points
     - 740,458 and 0
     - 380,305 and 21,634
     - 343,374 and 151,596
   * - sim_cpu_min (under the load above)
     - 59.99
     - 30.95
     - 43.57

At 20 ps the spurs move by 4 and 15 dB from the 5 ps run, far beyond 1 dB,
and the rejected points make the run dearer than at 10 ps, so CI keeps
10 ps. The 10 ps run reads spur_2f2_f1 1.0 dB below the 5 ps run and
spur_2f1_f2 0.4 dB below it; lock time agrees and the tones agree within 0.02 dB. A
run at 3e-5 and 20 ps gave -48.70 and -54.42 dBc in 54.53 minutes (run
build/sim/pll-typ-20p).

4. Integration tolerance of the whole circuit
=============================================

The runs of this section, apart from section 4.1, were made on the earlier
loop (R 4 kohm, C1 250 pF, a 45 uA gear and the 25 uA bank ladder).

Bench pll ran at typ and slow_cold at reltol 1e-4 as in CI and at reltol
3e-5 (`make pll3e5`), each with the 10 ps maximum step, and at 1e-4 with a
5 ps maximum step (`make pll5ps`), with the circuit as committed and eight
to fourteen ngspice runs sharing the eight cores (runs build/sim/pll-typ of
commit 6964809, build/sim/pll-slow_cold, pll3e5-typ, pll3e5-slow_cold,
pll5ps-typ and pll5ps-slow_cold of commit 28e4d25; the two commits differ
only in the model's tank run). Each run trims vtune1 at its own tolerance.
The lines are each tank's sidebands at -+10 and -+20 MHz from its tone,
in dBc, and vctrl's ripple at 10 MHz (meas/lines.py). The clean-clone CI run at
commit 8f343b8 gave the same figures as the 1e-4 columns.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - typ 1e-4
     - typ 3e-5
     - typ 5 ps
     - slow_cold 1e-4
     - slow_cold 3e-5
     - slow_cold 5 ps
   * - lock_time_us
     - 2.0
     - 2.0
     - 2.0
     - 2.5
     - 2.4
     - 2.4
   * - spacing_error_khz
     - 9.64
     - 9.28
     - 8.95
     - 7.80
     - 7.55
     - 8.00
   * - tone1_dbm, tone2_dbm
     - -30.30, -30.17
     - -30.30, -30.17
     - -30.29, -30.17
     - -30.59, -30.45
     - -30.59, -30.45
     - -30.58, -30.45
   * - spur_2f2_f1_dbc
     - -60.9
     - -76.8
     - -65.1
     - -57.8
     - -65.1
     - -59.8
   * - spur_2f1_f2_dbc
     - -70.3
     - -61.1
     - -71.5
     - -74.7
     - -60.0
     - -73.4
   * - tank2 at f2 -+10 MHz
     - -61.5, -61.3
     - -64.6, -64.5
     - -65.8, -65.6
     - -59.0, -58.7
     - -60.9, -60.6
     - -61.5, -61.2
   * - tank1 at f1 -+10 MHz
     - -81.7, -81.6
     - -78.6, -78.8
     - -83.3, -82.8
     - -78.0, -78.0
     - -77.0, -77.1
     - -77.7, -77.7
   * - tank1 at f1 -+20 MHz
     - -72.4, -80.1
     - -61.1, -63.4
     - -89.6, -87.7
     - -75.1, -86.9
     - -61.6, -64.6
     - -91.8, -89.2
   * - tank2 at f2 -+20 MHz
     - -77.0, -75.0
     - -62.6, -64.7
     - -76.6, -74.3
     - -77.8, -71.7
     - -62.3, -64.7
     - -72.6, -71.1
   * - vctrl ripple at 10 MHz, mV
     - 0.205
     - 0.143
     - 0.129
     - 0.310
     - 0.253
     - 0.240
   * - sim_cpu_min
     - 41.1
     - 77.6
     - 71.4
     - 48.2
     - 72.0
     - 72.9

Lock time agrees within one window and the tones within 0.01 dB. The spurs
do not agree within 2 dB: between 1e-4 and 3e-5 spur_2f2_f1 moves by 15.9
and 7.3 dB and spur_2f1_f2 by 9.2 and 14.7 dB at typ and slow_cold. The
lines show why. At 3e-5 both tanks carry lines 20 MHz from their tones of
-61 to -65 dBc, against -72 to -87 dBc at 1e-4; they lie on the
intermodulation products (tank1's upper one on 2f2-f1, tank2's lower one on
2f1-f2), set spur_2f1_f2 at 3e-5, and at 2f2-f1 partly cancel tank2's
upper sideband. Failure 1.13 traces them to the integration step, which at
3e-5 follows both tanks' phases: two VCOs with no connection at all carry
them. Tank2's sidebands at -+10 MHz, the circuit's own reference lines,
read 3.2 dB lower at 3e-5 at typ and 1.9 dB lower at slow_cold, with
vctrl's ripple 30% and 18% lower: the simulated pin current still adds to
the ripple at 1e-4. The 5 ps runs, whose step is fixed by the limit
rather than by the tolerance, carry neither artefact: the lines 20 MHz out
fall to -71 to -92 dBc, tank2's sidebands read -65.6 dBc at typ and
-61.2 dBc at slow_cold, 4.3 and 2.5 dB below the 1e-4 run of CI, vctrl's
ripple is 0.129 and 0.240 mV, and the spurs read -65.1 and -71.5 dBc at
typ and -59.8 and -73.4 dBc at slow_cold. Against them the 1e-4 run of CI
reads spur_2f2_f1 4.2 and 2.0 dB high and spur_2f1_f2 1.2 dB high and
1.3 dB low, and the 3e-5 run misses by up to 13 dB. The CI run is thus
pessimistic on tank2's lines and on spur_2f2_f1, which they set. The 5 ps
records hold six repeated time points each, on which meas/spacing.py stops
(failure 3.16): the figures above were read with meas/spacing.py,
meas/spectrum.py and meas/lines.py from copies of the records without
them, and sim_cpu_min is the analysis time of the run's log.

The aim of the spurs within 2 dB between the two tolerances is missed and
stands in signoff/pending (tolerance-aim).

4.1 Tolerance on the circuit of commit 3388904
----------------------------------------------

Bench pll ran again at typ at reltol 3e-5 with the 10 ps step on the
circuit of commit 3388904, before the gear switch's gates were made to ramp
together (doc/failures.rst 1.25), with `make pll3e5` (run
build/sim/pll3e5-typ, with the clean-clone CI run on the machine for most
of it). The following table gives it against the CI run at reltol 1e-4 on
the same circuit. The present circuit has not been run at 3e-5.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure at typ
     - 1e-4
     - 3e-5
   * - lock_time_us
     - 1.9
     - 1.6
   * - model lock time (us), model_lock_error_pct
     - 1.1, 42.11
     - 1.1, 31.25
   * - swing after the hand-over (kHz, 200 ns windows)
     - -25
     - -20
   * - spur_2f2_f1_dbc, spur_2f1_f2_dbc
     - -70.6, -68.2
     - -65.5, -60.3
   * - tank2 at f2 -10, +10 MHz (dBc)
     - -71.0, -70.9
     - -79.3, -79.2
   * - tank1 at f1 -20 MHz, tank2 at f2 -20 MHz (dBc)
     - -72.6, -76.0
     - -60.9, -61.4
   * - vctrl ripple at 10 MHz (mV)
     - 0.076
     - 0.027
   * - sim_cpu_min
     - 36.85
     - 39.58

At the finer tolerance tank2's sidebands fall by 8 dB and the ripple by
two thirds, as the simulated pin current falls, and the swing after the
hand-over shrinks to the edge of the 20 kHz window. The spurs are then set
by the lines 20 MHz from each tone that the 10 ps step puts there at 3e-5
(doc/failures.rst 1.13), so the two tolerances still differ by 5 and 8 dB
on the spurs (tolerance-aim). The model's lock time misses its row at
both.

5. Whole circuit under mismatch
===============================

The runs of this section were made on the earlier loop (R 4 kohm, C1
250 pF, a 45 uA gear and the 25 uA bank ladder) and have not been repeated
on the present circuit.

Bench pll ran at slow_cold with five fixed-seed mismatch samples
(`make pll-mismatch`, bench/pll_mismatch.toml, run build/sim/pll-mismatch
of commit 28e4d25, five runs at once on the eight cores beside six
others). The bench then sought the tones within
2.5 MHz of 0.99 and 1.00 GHz. vtune1 is trimmed in the tank fixture, which
draws its own mismatch, so VCO1 ran up to 8.8 MHz from 0.99 GHz in the
whole circuit, and in samples 2 and 4 the spectrum found no tone there and
the bench stopped (failure 3.15). Bench pll now seeks the tones where the
tanks run over the record; the figures of samples 2 and 4 below are read
from their records with meas/spacing.py, meas/spectrum.py and
meas/lines.py as the bench now calls them, and the model's lock time of
every sample from the model as committed on that sample's parameters.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - sample 1
     - sample 2
     - sample 3
     - sample 4
     - sample 5
   * - tank1 over the record, MHz
     - 987.99
     - 998.78
     - 990.08
     - 985.42
     - 988.27
   * - locked, spacing_error_khz
     - 1, 5.60
     - 1, 1.68
     - 1, 14.38
     - 1, 0.32
     - 1, 7.85
   * - lock_time_us
     - 2.4
     - 2.5
     - 2.7
     - 2.5
     - 2.4
   * - tone1_dbm, tone2_dbm
     - -30.35, -30.47
     - -30.36, -30.55
     - -30.78, -30.61
     - -30.79, -29.96
     - -30.43, -30.45
   * - spur_2f2_f1_dbc
     - -59.1
     - -60.7
     - -57.3
     - -59.8
     - -57.6
   * - spur_2f1_f2_dbc
     - -73.1
     - -67.9
     - -73.1
     - -76.5
     - -70.8
   * - tank2 at f2 -+10 MHz, worse side
     - -60.7
     - -61.6
     - -57.9
     - -62.0
     - -58.5
   * - model lock time, us (error %)
     - 2.1 (12.5)
     - 2.0 (20.0)
     - 2.3 (14.8)
     - 2.8 (12.0)
     - 2.4 (0.0)
   * - sim_cpu_min
     - 49.4
     - 51.3
     - 49.6
     - 50.2
     - 58.2

Every sample locks on the upper side with its tones within 0.8 dB of
-30 dBm and both spurs below -57 dBc. Lock time reaches 2.7 us in sample
3, over the 2.5 us limit that the corners meet: at slow_cold without
mismatch it is 2.5 us, and the swing after the gear's hand-over sets it
(failures 1.6, 1.7 and 1.9). This stands in signoff/pending
(lock-time-mismatch). The model's error reaches 20.0% in sample 2, at the
row's limit.

6. VCO start-up
===============

startup_ns (bench vco) is the time from the start of a 10 ns supply ramp
until the later tank crosses 90% of its own amplitude in the bench's
lock-point run. A tank under 0.1 V peak in the lock-point run, or one that
misses its level within 200 ns, gives 1e6 ns, far above the 200 ns limit.
A second run ramps the three supplies and iref together from zero over
10 us, kicks both tanks at the end of the ramp and prints the time to the
same levels as startup_ramp_ns; a tank that misses them within 50 ns also
sets startup_ns to 1e6 ns. The slow run holds a step of 5 ns while the
supply rises, which keeps the tanks quiet, so it checks the bias that a
slow ramp leaves and the start from it, not the tanks ringing up during the
ramp (they can start from about 0.5 V of supply, and following the last
5.8 us at a 10 ps step would take some 20 minutes of CPU a corner). Two
4.5 GHz sources, each on its own 1 pF and tied to nothing else, hold the
step under 10 ps from 10 ns before the kick.

The figures are given in the following table (bench vco of commit 01c4db9 at
each corner, scratch runs outside the tree beside other runs on the
machine; CPU time is ngspice's user time for the whole bench).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - startup_ns
     - 30.39
     - 42.89
     - 43.53
     - 23.52
   * - startup_ramp_ns
     - 17.85
     - 19.91
     - 16.93
     - 14.70
   * - bench vco CPU, before and after (s)
     - 211, 228
     - 180, 203
     - 194, 218
     - 208, 255

With the tail's mirror gate tied to vss in a scratch copy of cells/vco.sp
(xmtail's gate), bench vco at typ printed startup_ns = 1e6 and the row
vco_startup failed ("missed on the schematic: 1000000 ns (at most 200) at
typ"), with no ngspice error and no failed meas. Before the bench's
measurements were guarded, the same cut stopped the bench with a division
by zero and the row read "not measured" (doc/failures.rst 3.17).
