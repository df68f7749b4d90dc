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
- slow_hot_bcs: ss devices, 1.08 V, 85 C, bcs passives.

Each block's shortest bench ran once at each crossing with `make -j 2
crossings` (runs build/sim/crossings/BENCH-CROSSING, one thread each). The
combiner is its extraction, the other blocks their schematics. The
whole-circuit bench pll was not run at the crossings.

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
     - 55.2
     - 58.2
     - 53.8
     - 53.6
   * - acq_phase_margin_deg, gear (loop)
     -
     - 34.2
     - 37.9
     - 31.4
     - 32.2
   * - kvco_mhz_v at the lock point (loop)
     -
     - 236.4
     - 188.7
     - 280.4
     - 269.0
   * - vctrl_pin_na at reltol 3e-5 and 1e-4 (loop)
     -
     - 1.6, 44.0
     - -7.7, 47.3
     - 14.9, 50.6
     - 10.6, 33.2
   * - iup_ua, idn_ua, quiet pump (loop)
     -
     - 5.24, 4.80
     - 5.47, 4.65
     - 4.70, 4.44
     - 4.81, 4.71
   * - miss_margin_ns, miss window less static up pulse (loop)
     - positive
     - 3.97
     - 3.60
     - 3.17
     - 3.02

The crossings ran before the PFD's miss window was widened (failure 7.1), so
miss_margin_ns is that of the 26 um window resistor; with the 44 um resistor
the window is 1.5 to 2.5 ns longer at the four corners (bench loop), and the
crossings have not been run again.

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

3. Step size of the whole circuit
=================================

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
