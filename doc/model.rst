.. ---------------------------------------------------------------------------
.. model.rst    phase-domain loop model, parameters and results
.. ---------------------------------------------------------------------------

==========================================
amatone phase-domain loop model
==========================================

1. Design
=========

model/amatone_model.sv is a real-number SystemVerilog model of the whole
offset PLL in the phase domain. It runs in Icarus (iverilog -g2012, vvp) at a
fixed step of 20 ps, and a 3.7 us lock run takes about 8 s. Both tanks are
phase integrators, the beat reaches the PFD as limiter edge times, and the
PFD, pump, aid pump, gear timer and filter act on exact event times inside
each step. Every parameter comes from short block runs of the transistor
circuit at the same corner (section 3).

The blocks and their equations are as follows, with phases in cycles and t
in seconds.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Equation
   * - VCO1
     - dphi1/dt = vco1_f + vco1_kvco (v1 - vtune1) + vco1_drift exp(-t / vco1_drift_time),
       with v1 the vtune1 source behind vtune1_r onto cvar
   * - VCO2
     - dphi2/dt = F(v_eff), F the tuning table against the varactor node.
       v_eff is vvar - k1 (vvar - LP_t1(vvar)) - k2 (vvar - LP_t2(vvar)),
       delayed by a first-order lag of vco2_lag (LP_t: first-order lag of
       time constant t)
   * - Control pin
     - cvar dvvar/dt = (vctrl - vvar) / riso - i_pin, with
       i_pin = pin_current + pin_relax_c (k1 (vvar - LP_t1) / t1 + k2 (vvar - LP_t2) / t2)
   * - Mixer and limiter
     - u = beat_amplitude sin(2 pi (phi2 - phi1)); fb falls when u passes
       limiter_fall_v downwards and rises when it passes limiter_rise_v upwards
   * - PFD
     - up rises at each falling ref edge and dn at each falling fb edge; both
       clear reset_delay after the later one. An edge that finds its own
       output high raises slipup or slipdn for slip_width, unless that flag
       is already high; an edge that finds its own output low ends that
       flag at once, as the slip flip-flop samples it low. miss rises when up or dn has been high for
       miss_delay and falls with the last of them
   * - Main pump
     - i_cp = iup up - idn dn, with the quiet or gear currents, and at each
       reset a further ripple - (iup - idn) reset_delay onto vctrl
   * - Aid pump
     - i_aid = aid_up_ratio aid_current slipup - aid_current slipdn, into C1
   * - Gear timer
     - a slip flag raises acq, the pump's gear and the filter's gear at once;
       acq and the pump's gear fall hold after the last flag, the filter's
       gear gear_delay later
   * - Filter
     - c2 dvctrl/dt = i_cp - (vctrl - aid) / R - (vctrl - vvar) / riso;
       c1 daid/dt = i_aid + (vctrl - aid) / R; R is r_gear or r_quiet
   * - Preset
     - while preset is high, vctrl and aid are fed from vdd_chip through
       r_preset_ctrl and r_preset_aid, beside the pumps
   * - Combiner
     - rfout = c0 + sum over k of (a_k x1^k + b_k x2^k) + a2b1 x1^2 x2 + a1b2 x1 x2^2,
       k = 1 to 3, with x1 and x2 the tank voltages (tank amplitude times
       sin 2 pi phi) taken comb_lag1 and comb_lag2 earlier

The slow lags of VCO2 were found in the tank runs. After vctrl swings from
vdd to the lock point, the bank bias taps (vbias2 to vbias4) sit some 10 mV
off and settle over about 0.4 us. At a fixed vctrl VCO2 then drifts down by
about 0.6 MHz in the first microsecond (typ). In the closed loop vctrl must
follow that drift, so the quiet gear carries a static phase offset of a few
ns. That offset, with the up pulse that replaces the pin current, sets the
bump after gear-off that decides lock_time (doc/failures.rst, 1.9). Without
the drift the model's bump was 12 to 20 kHz against the 69 kHz of the
transistors at typ.

2. Interface
============

The module's ports are fixed, because the lock detector's testbench
instantiates the model.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - preset
     - input
     - holds vctrl and aid at the supply while high
   * - refclk
     - output
     - 10 MHz reference, rising at 0.3 ns and falling 50 ns later, as at the bench
   * - fb
     - output
     - limiter output, the beat edges
   * - miss
     - output
     - the PFD's miss level

The model reads the following plusargs.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Plusarg
     - Meaning
   * - +params=FILE
     - parameter file, one "name value" a line in SI units, # for comments
       (required)
   * - +beat=loop|fixed|dead
     - fb from the loop (default), a square wave at +beat_hz whatever the
       loop does, or held low
   * - +beat_hz=HZ
     - frequency of the fixed beat, default 10 MHz
   * - +record=FILE
     - "time d1 d2" every 20 ps, the tank voltages, for meas/spacing.py
   * - +rfout=FILE, +rfout_from=S
     - "time rfout" every 20 ps from rfout_from on, for meas/spectrum.py
   * - +loop=FILE
     - "time vctrl aid vvar acq gear" every 1 ns
   * - +vtune1_step=V, +step_at=S
     - step of the vtune1 source

model/lock_tb.sv releases the preset at +release (default 0.2 us) and stops
at +stop (default release + 3.5 us), as bench pll does. model/typ.params is
the parameter file of run build/sim/model-phases-typ, for benches that run
without ngspice.

3. Parameters
=============

bench/model.tcl writes the parameter file at a corner from four block runs,
all from $SIGNOFF_HEADER and $SIGNOFF_NETLIST with the extracted combiner:

- model_tanks.sp: both tanks in the top level's loading (tank_fixture of
  bench/lib.tcl) with mixer, limiter and combiner, vtune1 at its trim through
  10 ohm and vctrl from a source. vctrl is held at vdd for 60 ns, falls to
  0.15 V below the lock point by 180 ns, stays there to 220 ns, so that the
  varactor node behind the pin resistor passes the lock point, rises to it
  by 240 ns, is held to 1.1 us and then ramps by 20 mV, while vtune1 steps
  by 10 mV (doc/failures.rst 8.7). The lock
  point is guessed as vtune1 + 40 mV, since the two VCOs are alike. Reltol
  1e-4, as in bench pll, so that the pin current carries the same
  integration artefact (doc/failures.rst, 1.5). 1.18 us, about 5.2 minutes
  of CPU.
- model_pump.sp: operating points of the pump at v_lock in both gears (acq
  overdriven through 100 ohm as in bench loop), of the aid pump, of the
  preset switches, and of xriso alone, and the filter's admittance at 1 MHz
  from vctrl and from aid in both gears. About 1 s.
- model_pfd.sp: the PFD driving the pump and the filter, with xriso and the
  measured varactor capacitance on vctrl and aid held through 10 Mohm. fb
  follows ref with no lag, except a 10 ns lag in the third period and two
  fb edges in the fourth, which give one slip. The operating point is pinned
  with the PFD's latches clear and the timer discharged. 2 us, about 40 s.
- model/fit.py reads the records of the tank run (tuning table, lags, VCO1,
  pin current, beat and limiter, combiner coefficients). tests/test_model.py
  checks it, and model/records.py, on synthetic records written from the
  figures of tests/cases/model_fit.json.

The table gives each parameter with its value at typ (run
build/sim/model-phases-typ) and the run and figure that give it.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Parameter
     - typ
     - From
   * - vco1_f
     - 989.249 MHz
     - tanks, VCO1 over the hold, less its start-up tail
   * - vco1_drift, vco1_drift_time
     - 0.495 MHz, 0.4 us
     - tanks, the same fit
   * - vco1_kvco
     - 231.4 MHz/V
     - tanks, the 10 mV step of vtune1
   * - vco2_v, vco2_f
     - 28 points, 1.2 to 0.52 V
     - tanks, both ramps, 25 mV bins against the lagged varactor node
   * - vco2_slow_k1, vco2_slow_t1
     - 1.38 %, 0.4 us
     - tanks, VCO2's drift over the hold from 100 ns into it, once vvar
       has settled (a second lag is kept only if it lowers the spread by a
       tenth; doc/failures.rst 8.10)
   * - vco2_lag
     - 1.5 ns
     - tanks, least spread between the down and up ramps
   * - v_lock
     - 0.6175 V
     - tuning table at vco1_f + 10 MHz
   * - cvar
     - 4.11 pF
     - tanks, current of the 20 mV ramp of vctrl
   * - riso
     - 2578 ohm
     - pump deck, xriso copied from the netlist
   * - pin_current, pin_relax_c
     - 51.7 nA, 4.5 pF
     - tanks, pin current over whole cycles of the hold against the taps'
       settling
   * - iup, idn quiet
     - 5.147, 4.710 uA
     - pump deck
   * - iup, idn gear
     - 44.84, 42.36 uA
     - pump deck
   * - ripple_quiet, ripple_gear
     - -0.21, 4.41 fC
     - PFD deck, charge gained per comparison at zero lag (2 quiet, 10 in the gear)
   * - r_quiet, r_gear
     - 3954, 1119 ohm
     - pump deck, filter admittance at 1 MHz
   * - c1, c2
     - 249.9, 4.57 pF
     - pump deck, the same
   * - aid_current, slip_width
     - 542 uA, 16.98 ns
     - PFD deck, aid charge of the slip (9.20 pC) over the width of its flag
   * - aid_up_ratio
     - 1.024
     - pump deck, aid source against aid sink
   * - reset_delay
     - 0.258 ns
     - PFD deck, up and dn pulse width at zero lag
   * - miss_delay
     - 5.35 ns
     - PFD deck, miss against up with a 10 ns lag
   * - hold, gear_delay
     - 1.217 us, 7.0 ns
     - PFD deck, slip flag to the fall of acq, acq to the fall of gear
   * - vdd_chip, r_preset_ctrl, r_preset_aid
     - 1.1931 V, 204 ohm, 51 ohm
     - tanks (vdd behind the package) and pump deck
   * - beat_amplitude, limiter_fall_v, limiter_rise_v
     - 133 mV, -17.3 mV, 16.9 mV
     - tanks, the beat at the limiter input over the hold and its value at
       the fb edges
   * - tank amplitudes
     - 0.769, 0.784 V
     - tanks, 1.0 to 1.1 us
   * - comb_*
     - a1 -13.15 mV/V, b1 -13.14 mV/V
     - tanks, least squares of rfout over 1.0 to 1.1 us, residual 2.9 %

The figures that bench loop gives from its own runs agree with these at typ
(clean-clone CI run): Kvco
247.9 MHz/V against 243.3 MHz/V from the table at v_lock, the lock point
0.6198 V against 0.6175 V, iup and idn 5.148 and 4.709 uA, the coarse pin
current 53.9 nA against 51.7 nA, and cvar 4.62 pF against 4.11 pF. The miss
window of bench loop (3.51 ns) belongs to the PFD before its delay resistor
was raised from 26 to 44 um; the model's runs used the present cells/pfd.sp.
aid_share (0.60 at typ) is vctrl's share of the aid step at the end of the
slip flag in the PFD deck, a check figure that the model does not read.

The parameter runs take about 6 CPU-minutes per corner, 5.2 of them in the
tank run, and go beside the whole circuit in bench pll:

- ``model_parameters $vtune1 $dir/model.params`` returns the file;
- ``model_run $params $release $dir/model`` returns the model's
  lock_time_us.

4. Agreement with the transistors
=================================

Lock time from a release at 0.2 us is compared with bench pll in the
clean-clone CI run at commit 9192571, where each corner's model ran on the
parameters fitted from that run's block runs. The drift lags are fitted
from 100 ns into the tank run's hold (doc/failures.rst 8.10); with the
fit before it the same records gave 2.1 us and 23.5% at fast_cold.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Transistors (us)
     - Model (us)
     - Error (%)
   * - typ
     - 2.0
     - 1.9
     - 5.0
   * - slow_hot
     - 2.3
     - 2.2
     - 4.3
   * - slow_cold
     - 2.5
     - 2.1
     - 16.0
   * - fast_cold
     - 1.7
     - 2.0
     - 17.6

At fast_cold the model's bump after the hand-over is shallower than the
transistors' but comes later and decays more slowly: -27 kHz at 1.7 us and
within 20 kHz from 2.0 us, against -41 kHz at 1.4 us and within 20 kHz from
1.7 us (200 ns windows of the same run's records).
At the slow corners the model still slews faster than the transistors in
the first 0.4 us after the release (beat 13 against 21 MHz at 0.4 us at
slow_cold), because at beats above about 60 MHz the PFD's one-shot cuts
short a flag that sets right after the previous one ended, which the model
does not carry (doc/failures.rst 8.9). The tables below are of the earlier
circuit, before the capacitor on VCO2's varactor node and the pump's
cascode references, and were not made again.

The spacing, vctrl, aid and acq of the transistor records
(build/sim/pll-CORNER-vddt/spec/pll/CORNER, tanks.txt and loop.txt) were
read against the model's +record and +loop output. The following table
gives the fall of acq, the largest 200 ns spacing error after it (the bump)
and the first 200 ns window within 1 MHz.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Record
     - acq falls (us)
     - Bump (kHz)
     - Within 1 MHz (us)
   * - typ
     - transistors
     - 1.813
     - -68.8
     - 0.6
   * - typ
     - model
     - 1.851
     - -63.5
     - 0.9
   * - fast_cold
     - transistors
     - 1.369
     - -65.7
     - 0.5
   * - fast_cold
     - model
     - 1.569
     - -48.7
     - 0.6

At typ the model follows the aided slew, the gear-off and the bump closely.
Its undershoot after the last slip is larger (-3.2 MHz against -0.7 MHz), so
it comes within 1 MHz later. At fast_cold the transistors' last slip comes
at 0.445 us and acq falls 0.92 us later, while the PFD deck gives a hold of
1.04 us and the model's last slip comes 0.08 us later, so its gear-off is
0.2 us late. The preset levels agree within 5 mV (vctrl 1.305 V in both at
fast_cold).

5. Make targets
===============

Each target runs the block runs of its corner through signoff sim on
model/model.toml (MODEL_TARGET selects the run), trims vtune1 as bench pll
does unless MODEL_VTUNE1 is given, and writes build/sim/model-TARGET-CORNER.

5.1 Release phase
-----------------

``make model-phases CORNER=...`` releases the preset at 0.2 us plus 0 to
90 ns in steps of 10 ns. The runs below used MODEL_VTUNE1 from
build/sim/pll-CORNER-vddt.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - Worst (us)
     - Spread (us)
     - Run
   * - typ
     - 2.0
     - 0.1
     - build/sim/model-phases-typ
   * - slow_hot
     - 2.1
     - 0.1
     - build/sim/model-phases-slow_hot
   * - slow_cold
     - 2.2
     - 0.1
     - build/sim/model-phases-slow_cold
   * - fast_cold
     - 1.8
     - 0.1
     - build/sim/model-phases-fast_cold

Bench pll at slow_cold gave 2.2 us with the preset released 25, 50 and 75 ns
later (runs build/sim/phaseNNN-slow_cold), and the model 2.1 to 2.2 us at 20,
50 and 70 ns.

5.2 Long spectrum
-----------------

``make model-spectrum CORNER=typ`` records rfout for 20 us from 3.7 us (the
end of bench pll's record window) with the combiner's coefficients of the
corner, and reads it with meas/spectrum.py and model/records.py (run
build/sim/model-spectrum-typ, MODEL_VTUNE1 0.5834). The figures are given
below against bench pll's 1 us record at typ (run build/sim/pll-typ-vddt).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Model, 20 us
     - Transistors, 1 us
   * - tone1_dbm, tone2_dbm
     - -30.12, -29.97
     - -30.24, -30.08
   * - spur_2f2_f1_dbc
     - -53.2
     - -54.3
   * - spur_2f1_f2_dbc
     - -61.4
     - -53.0
   * - line 20 MHz below tone1, above tone2 (dBc)
     - -76.0, -67.6
     -
   * - line 30 MHz below tone1, above tone2 (dBc)
     - -82.5, -76.0
     -
   * - skirt at 1, 2 and 5 MHz (dBc)
     - -157.8 to -171.2
     -

The reference sidebands of each tone fall on the other tone and on the IM3
products, so meas/spectrum.py reads their sum there. It gives no line beyond
the IM3 pair and no skirt, which model/records.py adds. The skirt is the
window's floor, since the model carries no noise.

The IM3 spurs follow the combiner's cross terms (comb_a2b1, comb_a1b2),
which the least-squares fit over one beat period of the tank run gives
poorly: a fit of an earlier tank run at typ, 850 to 950 ns, gave -54.5 and
-54.0 dBc. The combiner's products of the tanks' common mode at twice the
tone (doc/failures.rst, 1.10), which set spur_2f1_f2 on transistors, are not
in the model, which drives the combiner with the tanks' differences alone.

5.3 Step of vtune1
------------------

``make model-step CORNER=typ`` steps the vtune1 source by 10 mV 3.5 us
after the release and runs 4 us more (run build/sim/model-step-typ,
MODEL_VTUNE1 0.5834). VCO1 moves by 2.3 MHz behind the pin's 10 kohm and
cvar (41 ns). The loop stays in its quiet gear with no slip. The table gives
the spacing error in 200 ns windows from the step; command.log of the run
holds every 100 ns.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Window start after the step (us)
     - Spacing error (kHz)
   * - 0.0
     - -1352
   * - 0.2
     - -559
   * - 0.4
     - +133
   * - 0.7
     - +349
   * - 1.0
     - +282
   * - 1.5
     - +138
   * - 2.0
     - +64
   * - 2.5
     - +31
   * - 2.9
     - +18.2
   * - 3.8
     - +5.5

The spacing is back within 20 kHz 2.9 us after the step. The slow tail is
the closed-loop pole near the filter's zero (doc/failures.rst, 1.1).

5.4 Planted pump fault
----------------------

``make model-fault`` copies the tree without build/ and .git into
build/scratch/model/fault-tree, adds the extracted combiner, applies
tests/faults/pump_mirror_ratio.patch there and runs the lock target at typ
(run build/sim/model-fault-typ of commit e1c9194; the design column is
the model on the parameters of bench pll's run at typ). The block runs of the
patched tree give a quiet pump of 22.04 uA up and 22.40 uA down, against
5.05 and 5.05 uA.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure at typ
     - Design
     - With the fault
   * - Model lock time (us)
     - 2.0
     - 1.2
   * - Bump after gear-off (kHz)
     - -39.8
     - -3.0

With five times the quiet pump current the static phase offset that the
drift and the pin current ask for shrinks fivefold, so the bump after
gear-off disappears and the lock time falls to 1.2 us, set by the capture
itself. The spacing then rings by about 45 kHz in 50 ns windows, the sign of
the lower phase margin that bench loop reports for this fault (its
phase_margin row; bench loop was not run here). The fault moves the model's
lock time by 40 %.

6. Limits
=========

- The model carries no noise. Its skirt is the window's floor, and phase
  noise stays an estimate from .noise.
- The channel charge of the gear switch at gear-off (bench gear, 6.6 mV ns
  at typ) is left out.
- The VCO2 drift is fitted over 0.86 us of hold after one swing of vctrl.
  The start-up settling of the tanks is folded into it, and a lag much longer
  than the hold is not resolved.
- The hold of the gear timer comes from one isolated slip. At fast_cold the
  whole circuit's acq fell 0.92 us after its last slip, against the PFD
  deck's 1.04 us.
- Pulling between the tanks is not modelled; the tuning table leaves out
  cycles with VCO1 within 4 MHz.
- The curvature of VCO2's tuning curve makes its drift over the hold the sum
  of a lag and of that lag's square, which the drift fit reads as a second
  lag of half the time constant with a small gain. Acting on the swing of the
  ramps, that gain moves the tuning table: by up to 0.43 MHz in the synthetic
  case of tests/test_model.py (a curvature of 100 MHz/V\ :sup:`2`). The
  parameters at typ kept a single lag.
- The combiner's coefficients in model/typ.params were fitted before the
  lagged tank voltages were read from the whole record rather than from the
  window alone. The synthetic case of tests/test_model.py moved by 0.23 %
  with that change; the fit's own residual at typ is 2.9 %. The lock
  detector's bench, the only user of that file, does not read the
  combiner.
