.. ---------------------------------------------------------------------------
.. datasheet.rst    amatone two-tone stimulus, datasheet
.. ---------------------------------------------------------------------------

=====================================
amatone two-tone stimulus datasheet
=====================================

1. Description
==============

amatone delivers two tones of -30 dBm into 50 ohm near 1 GHz, 10 MHz apart,
for the built-in IIP3 test of a sub-GHz LNA. It is built on IHP SG13G2 with
sg13_lv devices, the kit's rppd resistors and cap_cmim capacitors. VCO1 is set
by the pin vtune1 and runs open loop. VCO2 is held 10 MHz above it by an
offset PLL that compares the beat of the two tanks with the reference. Both
tanks drive a combiner, whose source follower drives rfout. The design is
described in README.md (sections 1 and 4), the review of its plan in
doc/design_review.rst and the failures met on the way in doc/failures.rst.

The signal flow is shown in the following block diagram.

::

    vtune1 --> VCO1 --+-- LO --> mixer --> limiter --> fb
                      |           ^                    |
    vctrl  --> VCO2 --|-- RF -----+                    v
                      |                    ref --> PFD --> pump --> filter --> vctrl
                      |                                 |                 ^
    tank1, tank2 -----+--> combiner --> rfout           | miss            preset
                                        ref --> lock detector --> valid
    ibias  --> bias --> every block

2. Pins
=======

The top level (cells/amatone.sp) has the pins in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.08 to 1.32 V, decoupled on chip by 200 pF
   * - vss
     - ground
     -
   * - ibias
     - input
     - reference current, 100 uA into the pin, split into six 25 uA outputs
   * - ref
     - input
     - 10 MHz reference, CMOS levels
   * - vtune1
     - input
     - control voltage of VCO1, which sets tone1
   * - preset
     - input
     - high holds vctrl at vdd and clears valid, low starts acquisition
   * - rfout
     - output
     - both tones into 50 ohm
   * - valid
     - output
     - high after eight consecutive reference comparisons inside the PFD's
       miss window; it can rise before the spacing has settled (section 11)

3. Operating conditions
=======================

Every figure of this datasheet was simulated with the pins driven as in the
following table, which is the bench of bench/lib.tcl (top_pins).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Condition
   * - Supply
     - 1.08 to 1.32 V through 1 nH and 0.5 ohm
   * - Temperature
     - -40 to 85 C
   * - ref
     - 10 MHz square, 0 V to vdd with 1 ns edges, through 50 ohm
   * - vtune1
     - through 10 kohm, trimmed for tone1 at 0.99 GHz
   * - ibias
     - 100 uA from a source with 1 Mohm and 1 pF across it
   * - preset
     - 1 ns edges through 1 kohm, released at 0.2 us
   * - rfout
     - 50 ohm to ground

The corners of the following table are those of the specification. The
passives follow the process.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - Devices
     - vdd (V)
     - Temperature (C)
     - rppd and cap_cmim
   * - typ
     - tt
     - 1.20
     - 27
     - typical
   * - slow_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - slow_cold
     - ss
     - 1.08
     - -40
     - wcs
   * - fast_cold
     - ff
     - 1.32
     - -40
     - bcs

The crossings of devices against passives are given in doc/corners.rst.

4. Performance
==============

The following table gives every figure at every corner. The netlist column
says what was simulated: "extracted" is the transistor circuit with the
combiner's extraction (layout/combiner.tcl, make layout) and every other block
from its schematic, and "schematic" is the transistor schematics alone. The
model's lock time is given in section 4.1. Every figure of the table is from
the clean-clone run of .ci/run at commit 859bbfc (records in
build/signoff/amatone/spec/BENCH/CORNER of that clone), with the lock
detector co-simulated in benches pll and powerup; that run took longer than
CI's 120 minute limit (README, section 6). Bench pll starts the circuit
from its operating point, and bench powerup from zero (section 11). The
limits of -64 dBc on bench combiner_cm and of 2.5 us on the lock time
after power-up are the project's own rows. The PFD's miss window is now
printed by the design bench ripple, which CI does not run.

.. list-table::
   :header-rows: 1
   :widths: 26 14 9 9 9 9 11 13

   * - Figure (unit)
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - Netlist
     - Bench
   * - loop locked on the upper side
     - 1
     - 1
     - 1
     - 1
     - 1
     - extracted
     - pll
   * - lock time from preset release (us)
     - at most 2.5
     - 1.3
     - 1.9
     - 1.6
     - 1.7
     - extracted
     - pll
   * - lock time after power-up, preset released 0.2 us after the start (us)
     - at most 2.5
     - 1.6
     - 2.4
     - 1.9
     - 2.0
     - extracted
     - powerup
   * - loop locked after power-up
     - 1
     - 1
     - 1
     - 1
     - 1
     - extracted
     - powerup
   * - valid rises after power-up, from preset release (us)
     -
     - 2.00
     - 2.40
     - 2.30
     - 2.00
     - extracted
     - powerup
   * - valid rises, from preset release (us)
     -
     - 1.70
     - 2.00
     - 1.90
     - 1.60
     - extracted
     - pll
   * - tone spacing error (kHz)
     - at most 20
     - 0.21
     - 0.51
     - 2.62
     - 0.51
     - extracted
     - pll
   * - tone1 power (dBm)
     - -32 to -28
     - -30.29
     - -31.11
     - -30.58
     - -29.36
     - extracted
     - pll
   * - tone2 power (dBm)
     - -32 to -28
     - -30.17
     - -30.98
     - -30.44
     - -29.22
     - extracted
     - pll
   * - spur at 2f2-f1 (dBc)
     - at most -50
     - -70.9
     - -71.0
     - -68.6
     - -68.2
     - extracted
     - pll
   * - spur at 2f1-f2 (dBc)
     - at most -50
     - -68.4
     - -71.4
     - -69.1
     - -61.8
     - extracted
     - pll
   * - supply power (mW)
     - at most 30 at typ
     - 17.01
     - 13.57
     - 12.97
     - 21.12
     - extracted
     - pll
   * - combiner IM3 at -30 dBm a tone (dBc)
     - at most -65
     - -78.4
     - -78.3
     - -75.6
     - -77.3
     - extracted
     - combiner
   * - combiner IM3, worst of ten mismatch samples (dBc)
     - at most -65
     - -77.7
     - -77.4
     - -74.9
     - -76.5
     - extracted
     - combiner
   * - combiner IM3 with the tanks' common mode at twice the tone (dBc)
     - at most -64
     - -79.4
     - -77.1
     - -77.6
     - -82.6
     - extracted
     - combiner_cm
   * - combiner supply current (mA)
     -
     - 6.50
     - 5.90
     - 5.56
     - 7.07
     - extracted
     - combiner
   * - VCO lowest frequency, the higher of both loadings (GHz)
     - at most 0.97
     - 0.9190
     - 0.9607
     - 0.9599
     - 0.8827
     - schematic
     - vco
   * - VCO highest frequency in the window, the lower of both loadings (GHz)
     - at least 1.03
     - 1.0593
     - 1.0815
     - 1.0734
     - 1.0348
     - schematic
     - vco
   * - VCO start-up from a supply ramp (ns)
     - at most 200
     - 30.6
     - 43.0
     - 43.9
     - 23.5
     - schematic
     - vco
   * - VCO supply current, each (mA)
     -
     - 2.99
     - 2.76
     - 2.72
     - 3.27
     - schematic
     - vco
   * - VCO2 tank swing, differential peak (V)
     -
     - 0.778
     - 0.730
     - 0.722
     - 0.828
     - schematic
     - vco
   * - largest gate-oxide voltage in a VCO (V)
     -
     - 1.23
     - 1.21
     - 1.29
     - 1.25
     - schematic
     - vco
   * - phase margin (degrees)
     - at least 45
     - 51.1
     - 49.4
     - 49.1
     - 51.5
     - schematic
     - loop
   * - crossover (MHz)
     -
     - 0.547
     - 0.579
     - 0.605
     - 0.432
     - schematic
     - loop
   * - phase margin in the acquisition gear (degrees)
     -
     - 14.9
     - 17.9
     - 15.7
     - 16.8
     - schematic
     - loop
   * - Kvco of VCO2 at 1.00 GHz (MHz/V)
     -
     - 240.6
     - 238.8
     - 255.4
     - 198.0
     - schematic
     - loop
   * - pump current, mean of up and down (uA)
     -
     - 5.05
     - 5.04
     - 5.00
     - 5.06
     - schematic
     - loop
   * - up against down pump current, worst across the tuning window (%)
     -
     - 1.16
     - 1.44
     - 0.72
     - 1.27
     - schematic
     - loop

The stretch limit of -60 dBc is met by both spurs at every corner. The
worst, 2f1-f2 at fast_cold (-61.8 dBc), is set by the lines 20 MHz from
each tone, which the integration step puts there (doc/failures.rst 1.13).
The stretch rows gate nothing. The following table gives each line of the
whole circuit apart (meas/lines.py, in dBc against its tank's tone; vctrl's
ripple in mV).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Line
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - tank2 at f2 - 10 MHz, f2 + 10 MHz
     - -71.3, -71.2
     - -76.5, -76.5
     - -72.5, -72.1
     - -69.7, -69.4
   * - tank1 at f1 - 10 MHz, f1 + 10 MHz
     - -82.5, -82.6
     - -79.1, -78.9
     - -77.9, -77.9
     - -75.6, -75.9
   * - tank2 at f2 - 20 MHz (on 2f1-f2), f2 + 20 MHz
     - -75.7, -79.6
     - -81.0, -80.7
     - -80.6, -91.7
     - -61.4, -65.1
   * - tank1 at f1 - 20 MHz, f1 + 20 MHz (on 2f2-f1)
     - -72.6, -80.6
     - -84.5, -92.7
     - -74.0, -83.4
     - -61.1, -64.2
   * - vctrl ripple at 10 MHz, at 20 MHz
     - 0.072, 0.067
     - 0.068, 0.064
     - 0.092, 0.086
     - 0.070, 0.061

These are the figures of CI's reltol 1e-4 and 10 ps step. The comparison
with a 5 ps step and with reltol 3e-5 (doc/corners.rst, section 4) was made
on the earlier loop, whose tank2 sidebands sat 10 to 20 dB higher, and has
not been repeated. The following items are open and stand in
signoff/pending with their reasons.

- Lock time under mismatch at slow_cold, run on the earlier loop only
  (lock-time-mismatch).
- The spurs at reltol 1e-4 and 3e-5 within 2 dB (tolerance-aim).
- Bench pll's CPU time, over the 30 minute target at every corner, and
  the whole run of .ci/run, 126.2 minutes on the machine as it now runs
  (pll-run-time).
- The drawn VCO (vco-layout).

4.1 Model and lock detector
---------------------------

The phase-domain model (doc/model.rst) takes its parameters from block runs
at the same corner and is compared with the transistors on lock time, as
given in the following table (bench pll in the clean-clone run of .ci/run
at commit 859bbfc).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - model lock time, us
     - 1.1
     - 1.6
     - 1.6
     - 1.9
   * - transistor lock time, us
     - 1.3
     - 1.9
     - 1.6
     - 1.7
   * - model_lock_error_pct
     - 15.4
     - 15.8
     - 0.0
     - 11.8

The row is met at every corner. At typ the transistors' geared loop swings
by -73 kHz in the window at 1.1 us where the model's swings by -9 kHz, so
the model locks 0.2 us earlier; after the gear's hand-over, 1.86 and
1.93 us after the release, they move by -14 and -10 kHz, inside the
20 kHz window (doc/model.rst, section 4).

The lock detector's rows are met at one corner, as the following table shows
(bench lockdet and bench flow, run build/sim/lockdet-rows-report).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Row
     - Figure
     - Netlist
   * - lockdet_bench, failures
     - 0
     - RTL around the model
   * - lockdet_reset, unknown outputs
     - 0
     - RTL and mapped netlist
   * - lockdet_route, violations
     - 0
     - routed, 27 cells
   * - lockdet_slack_slow, ns
     - 0.382
     - routed, slow Liberty, hold
   * - lockdet_slack_fast, ns
     - 0.100
     - routed, fast Liberty, hold

5. Acquisition and lock
=======================

The loop is preset with vctrl at vdd, which starts VCO2 above VCO1 with a beat
faster than the reference. After the release the slips drive the aid pump and
the acquisition gear until the beat is captured, and the quiet loop then
settles the spacing. The acquisition at typ is shown in the following figure
(bench pll at typ in the clean-clone run of .ci/run at commit 859bbfc). The
lock time is the start of the first 200 ns window, on a 100 ns grid, from which
every window to the end of the record holds the spacing within 20 kHz
(meas/spacing.py). At typ the geared loop swings by -73 kHz in the window at
1.1 us, and the spacing holds within 20 kHz from 1.3 us on; the gear's
hand-over at 1.86 us moves it by -14 kHz at most, so the lock time reads
1.3 us.

.. image:: lock_typ.png
   :alt: f2 - f1 against time after the preset release at typ

The acquisition from power-up at typ is shown in the following figure (bench
powerup at typ in the same run). Tone1 still falls by about 2.4 MHz over
the first 0.7 us after the release, which the geared loop follows.

.. image:: powerup_typ.png
   :alt: f2 - f1 against time after the preset release at typ, from power-up

6. Output spectrum
==================

The spectrum of rfout at typ over the 1 us record from 2.5 us after the
release is shown in the following figure (bench pll at typ in the same run,
Blackman-Harris window). The figures of section 4 come from the same record
through meas/spectrum.py.

.. image:: spectrum_typ.png
   :alt: rfout spectrum at typ, 0.96 to 1.03 GHz

7. Tuning curves
================

Both VCOs carry the same circuit with different loads. VCO1 drives the
mixer's LO pair and the combiner, and VCO2 the mixer's RF input on tank2p and
the combiner. The curves of both at the four corners are shown in the
following figure, with the band of 0.97 to 1.03 GHz that each must cover
(design bench tuning, `make tuning`, run build/sim/tuning, sweep points
printed in spec/tuning/CORNER/run.log). The lower panel gives the frequency
of VCO2 less that of VCO1 at the same vtune.

.. image:: tuning_curves.png
   :alt: VCO1 and VCO2 frequency against vtune at four corners

The lock points interpolated on these curves (bench tuning, same run) and
Kvco at the lock point (bench vco, runs build/sim/vco-CORNER) are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (unit)
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - vtune1 for 0.99 GHz (V)
     - 0.586
     - 0.382
     - 0.387
     - 0.805
   * - vctrl for 1.00 GHz (V)
     - 0.626
     - 0.423
     - 0.424
     - 0.850
   * - Kvco at the lock point, VCO2 (MHz/V)
     - 215.1
     - 198.2
     - 216.5
     - 185.1

Bench vco steps vtune by 20 mV in a running tank, with the other tank 10 MHz
away, and counts 50 cycles before the step and 70 ns after it. Both tanks
drift down by about 0.4 MHz over the first 300 ns as their bank bias taps
settle from the start, so VCO1's drift over the same windows is taken out.
Without that the drift took some 18 MHz/V off Kvco (226 against 244 MHz/V
at typ with 100-cycle windows 195 ns apart). Bench loop runs VCO2 from rest
at its lock point and 30 mV either side of it and counts 40 cycles with VCO1
60 MHz away (doc/failures.rst, 3.2). Its Kvco of section 4 lies 7 to 20%
above these figures; the difference has not been traced. The phase-noise
bench of section 10 reads 240.0 MHz/V at typ.

8. Combiner linearity
=====================

The combiner alone, driven through 50 ohm on both inputs as bench combiner
drives it, was run at drives for output levels of -40 to -15 dBm a tone at typ (design
bench combiner_sweep, run ds-combiner_sweep-typ-tailf, `signoff sim
signoff/amatone.toml combiner_sweep --corner typ -j 1 --out
build/sim/ds-combiner_sweep-typ-tailf`), with a gate filter for each pair's
tails. The drives are trimmed once to -30 dBm a tone and scaled from there,
and each record of 400 ns is read by meas/spectrum.py. IM3 is the worse of
the two spurs. The figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Drive (dBm, linear output)
     - Tone (dBm)
     - IM3 (dBc)
     - IM3 (dBm)
   * - -40
     - -39.92
     - -99.6
     - -139.5
   * - -37.5
     - -37.43
     - -93.8
     - -131.3
   * - -35
     - -34.94
     - -88.5
     - -123.5
   * - -32.5
     - -32.46
     - -83.4
     - -115.9
   * - -30
     - -30.00
     - -78.4
     - -108.4
   * - -27.5
     - -27.59
     - -73.4
     - -100.9
   * - -25
     - -25.33
     - -67.9
     - -93.2
   * - -22.5
     - -23.49
     - -61.7
     - -85.1
   * - -20
     - -22.29
     - -55.3
     - -77.6
   * - -17.5
     - -21.52
     - -50.3
     - -71.8
   * - -15
     - -21.05
     - -48.6
     - -69.7

Between -35 and -30 dBm the IM3 power rises 3.06 dB for each dB of tone,
and a line of slope 3 through those three levels meets the tone's line at an
OIP3 of 9.3 dBm into 50 ohm (oip3_dbm). The 3:1 region is taken where the
slope on both sides of a level lies within 3 +- 0.3. The slope is 3.3 between
-40 and -37.5 dBm. Above -27.5 dBm the combiner compresses, 1 dB at a drive of
-22.5 dBm, and its output saturates near -21 dBm a tone. At -25 dBm IM3 is
already 1.2 dB above the OIP3 line. At -30 dBm the sweep gives the tones and
IM3 of bench combiner at typ (-78.4 dBc, run build/sim/combiner-typ-tailf).
The sweep's ngspice run took 7.4 minutes of elapsed time beside other ngspice
runs on the eight cores (sim_elapsed_min).

meas/spectrum.py reads one record a call and gives IM3 against the weaker
tone only. It prints no spur power in dBm, no slope or intercept and no
numerical floor of the record, so the bench adds the tone's power, fits the
intercept itself and calls the script once a level.

.. image:: combiner_im3_typ.png
   :alt: combiner tone and IM3 power against output level, with OIP3

9. Supply current
=================

Each block's current was taken from its own supply branch at typ, in a deck
that builds the circuit from the blocks as the top level connects them (design
bench supply, run ds-supply-typ, `signoff sim signoff/amatone.toml supply
--corner typ -j 1 --out build/sim/ds-supply-typ`). Both tanks are held at
their lock point (tone1 at 0.9896 GHz, tone2 at 1.0003 GHz), and the
PFD's fb input is driven by a copy of the reference, so that the PFD and the
pump carry the reset pulses of the locked state. The currents are averaged
over two reference periods and are given in the following table. The
run of 300 ns took 5.5 minutes of ngspice analysis time with a dozen other
runs on the machine, beside the 150 ns transients that found the lock
point. The pump's 0.133 mA includes the gear current of 65 uA, which flows
from its source to its sink through the dump node outside the gear.

.. list-table::
   :header-rows: 1
   :widths: 22 54 24

   * - Branch
     - Block
     - Current (mA)
   * - vco1
     - cells/vco.sp, VCO1 with its tank supply
     - 2.990
   * - vco2
     - cells/vco.sp, VCO2 with its tank supply
     - 2.990
   * - combiner
     - cells/combiner.sp, extracted
     - 6.642
   * - mixer
     - cells/mixer.sp
     - 0.556
   * - limiter
     - cells/limiter.sp
     - 0.574
   * - bias
     - cells/bias.sp
     - 0.185
   * - chargepump
     - cells/chargepump.sp, idle between reset pulses
     - 0.133
   * - pfd
     - cells/pfd.sp, switching at 10 MHz
     - 0.0029
   * - loopfilter
     - cells/loopfilter.sp, preset and gear logic
     - 0.0000032
   * - sum of the blocks
     - 
     - 14.072
   * - vsup, the whole supply
     - 
     - 14.173

The whole supply also carries the 100 uA of the ibias pin, which the
bench's current source draws from it. It gives 17.01 mW at 1.2 V, as does the
whole locked circuit in bench pll (section 4). The copy of the reference on fb
is a bench source between two blocks of the IP, used only here. The lock
detector is not in the deck.

.. image:: supply_typ.png
   :alt: supply current of each block at typ

10. Phase noise
===============

ngspice has no periodic noise analysis, and its devices are silent in
transient. The phase noise below is therefore an estimate from .noise at the
lock point, not a simulation of the oscillating circuit (design bench noise,
run ds-noise-typ, `signoff sim signoff/amatone.toml noise --corner typ -j 1
--out build/sim/ds-noise-typ`). The estimate rests on the following
assumptions:

- Each tank's noise is the differential noise current across it, from .noise
  of the whole tank fixture (both VCOs, mixer, limiter, combiner, pump and
  filter) at its DC operating point, read at the tone's frequency. The
  cross-coupled pair and the tail carry their DC bias, not the switching
  cycle, and no flicker noise is converted up by the tank.
- The tank's noise gives a Leeson-style estimate in the 1/f^2 region,
  L(f) = i^2 / (4 C^2 V^2 (2 pi f)^2), with C = 1/((2 pi f0)^2 L) for the
  8 nH differential coil and V the tank's differential peak amplitude from a
  transient of the same fixture.
- The noise voltage at each VCO's varactor control node (vvar), from the
  loop filter, the idle pump, the VCO's series resistor and, for VCO1, the
  pin's 10 kohm source, gives L(f) = (Kvco v)^2 / (2 f^2). Noise of the
  varactor banks' bias ladder is not included.
- VCO1 runs free. In the loop, VCO2's own noise is shaped by 1/(1 + G) and
  VCO1's by G/(1 + G), with G = Icp Z Kvco / (j 2 pi f) exp(-j pi f T_ref),
  Icp = 5 uA, Z the filter's impedance at vctrl from an ac run and Kvco of
  VCO2 from two transients 20 mV either side of the lock point.
- The pump's noise while it conducts, the PFD's jitter and the reference's
  noise are not included. The reference is an ideal source in every bench.

The estimate at typ is given in the following table and figure.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - L(f) (dBc/Hz) at offset f
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 10 MHz
   * - tone1, VCO1 free-running
     - -72.1
     - -92.0
     - -114.2
     - -146.0
   * - tone2, VCO2 in the loop
     - -72.1
     - -91.2
     - -112.6
     - -145.2
   * - VCO2 tank alone, open loop
     - -87.7
     - -107.7
     - -127.7
     - -147.7
   * - VCO2 control node alone, open loop
     - -75.7
     - -96.0
     - -116.4
     - -148.8

The inputs of the estimate were found by the same bench at typ: the lock
point at vtune1 = 0.5759 V and vctrl = 0.6146 V (tone2 at 1.0003 GHz), Kvco of
240.0 MHz/V, a differential peak of 0.777 V on tank2 and 0.763 V on tank1, and
a tank noise current of 12.8 pA/sqrt(Hz) on either tank. That is 5.0 times the
noise power of the coil's loss alone (Q of 10, 503 ohm across the tank). The
bench forms G from the filter's impedance at vctrl, without the pole of
VCO2's pin resistor and varactor node, so its loop gain falls to 1 at
0.63 MHz against 0.55 MHz in bench loop, which takes the gain on the
varactor node, and the peaking near the crossover is understated.

Both tones are set by their control nodes, not by their tanks. tone1 carries
the thermal noise of the 10 kohm source of vtune1 (12.9 nV/sqrt(Hz), 14.4 with
VCO1's series resistor), which the tank's own noise trails by 15 dB. A quieter
or more heavily filtered vtune1 source lowers tone1's phase noise, and tone2's
with it inside the loop bandwidth. Inside the bandwidth tone2 follows tone1,
near the crossover it is up to 2.1 dB above it from the loop's peaking, and
beyond about 3 MHz it is VCO2's own. The .noise and ac runs took 2.4 s of
analysis time, beside the 150 ns transients that found the lock point and
Kvco.

.. image:: phase_noise_typ.png
   :alt: phase-noise estimate of both tones at typ

11. Preset and valid
====================

preset must be high while vdd and ibias come up, so that vctrl sits at vdd
while both tanks start, and it is released 0.2 us after the start of the
supply ramp, about five times the VCO start-up time of section 4.
Acquisition starts when preset falls, and the tones meet their spacing
within the lock time after power-up of section 4 (bench powerup: vdd and
ibias ramped from zero in 20 ns, each tank kicked by 1 uA for 1 ns at the
end of the ramp in place of device noise). While preset is high, VCO2 runs
at the top of its curve (1.077 GHz at typ, bench vco, vtune at vdd), and
rfout carries both tanks unlocked. Raising preset again pulls vctrl back
to vdd and clears valid. No bench runs a second release.

After power-up the banks' bias taps and VCO1's varactor node are still
settling when preset falls. The taps settle within about 0.4 us behind the
100 uA ladder, and VCO1's varactor node relaxes through the 10 kohm of
vtune1's source with about 0.18 us, so tone1 falls by about 2.4 MHz over the
first 0.7 us after the release at typ. The loop follows it in the gear. The
gear's timer holds acq 1.26 to 1.67 us after a lone slip flag (bench gear,
fast_cold to slow_cold). At fast_cold, where it is shortest, acq falls 1.66
us after the release, once the geared loop has settled, and the hand-over's
own bump (-28.8 kHz in the window at 1.7 us) sets the lock time after
power-up, 2.0 us. At slow_hot the acquisition from power-up lasts until
about 1.1 us after the release, the geared loop's ringing sets the lock
time, 2.4 us (+22.5 kHz in the window at 2.3 us), and acq falls 2.8 us after
the release, inside the record; the margin there is 0.1 us. From power-up
the lock time reads 1.6, 2.4, 1.9 and 2.0 us at typ, slow_hot, slow_cold and
fast_cold (bench powerup in the clean-clone run of .ci/run at commit
859bbfc). The release's phase against ref moves the lock time: with the
preset released 25, 50 and 75 ns after a rising edge of ref it read 1.5 to
1.8, 2.1, 1.9 to 2.2 and 1.5 to 2.0 us at typ, slow_hot, slow_cold and
fast_cold (development runs, doc/corners.rst, section 1.2). A longer hold of
preset is not needed to meet 2.5 us.

valid comes from the lock detector (rtl/lockdet.sv, logic in sg13g2_stdcell).
It is asserted after eight consecutive reference comparisons without a miss
pulse, and it is cleared at once by miss or by preset. The PFD raises miss for
any up or down pulse longer than its miss window (section 4). A cycle slip or
a phase error beyond the window therefore clears valid within one reference
period. In the whole circuit valid rose 1.70, 2.00, 1.90 and 1.60 us after
the release at typ, slow_hot, slow_cold and fast_cold from the operating
point, and 2.00, 2.40, 2.30 and 2.00 us from power-up, and stayed high to
the end of the run (benches pll and powerup in the clean-clone run of
.ci/run at commit 859bbfc). pll.locked and powerup.locked require it high
over the record. valid can rise while the spacing is still outside 20 kHz:
from power-up at fast_cold it rose 2.00 us after the release, when the
window from 1.9 us still read -22.7 kHz.
With the detector as the kit's transistor-level cells in place of the
co-simulated netlist, valid rose 1.501 us after the release and every row
of bench pll was met at typ on the earlier loop (make lockdet-cells, run
build/sim/pll-cells-typ, doc/lockdet.rst section 6); that run has not been
repeated on the present circuit.
Behind the transistor PFD alone valid rose 0.80 us after the release with
fb locked, and never rose with fb at 9 MHz or dead (bench lockdet_pfd, typ,
run build/sim/lockdet_pfd-typ).
