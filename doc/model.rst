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
fixed step of 20 ps, and a 3.7 us lock run takes about 5 s. Both tanks are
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

The slow lags of VCO2 were found in the tank runs. A swing of vctrl from
vdd to the lock point drags the bank bias taps (vbias2 to vbias4) off their
levels, and they settle through the bias ladder, so that VCO2 drifts at a
fixed vctrl. In the closed loop vctrl must follow that drift, and the quiet
gear carries a static phase offset. That offset, with the up pulse that
replaces the pin current, sets the bump after gear-off (doc/failures.rst,
1.9). With the ladder at 100 uA the fitted lag at typ is 0.16 % with
0.2 us (run build/sim/model-phases-typ), against 1.38 % with 0.4 us at
25 uA (doc/failures.rst, 1.20), and the model's bump at typ is about
-10 kHz, inside the 20 kHz of lock_time (section 5.1).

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
the parameter file of run build/sim/model-phases-typ of the tree of
commit 6efcf38, for benches that run without ngspice. The lock detector's
bench reads it.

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
  integration artefact (doc/failures.rst, 1.5). 1.18 us, about 4.2 minutes
  at typ.
- model_pump.sp: operating points of the pump at v_lock in both gears (acq
  overdriven through 100 ohm as in bench loop), of the aid pump, of the
  preset switches, and of xriso alone, and the filter's admittance at 1 MHz
  from vctrl and from aid in both gears. About 1 s.
- model_pfd.sp: the PFD driving the pump and the filter, with xriso and the
  measured varactor capacitance on vctrl and aid held through 10 Mohm. fb
  follows ref with no lag, except a 10 ns lag in the third period and two
  fb edges in the fourth, which give one slip. The operating point is pinned
  with the PFD's latches clear and the timer discharged. 2.6 us, so that
  acq falls inside it at every corner; 80 s at slow_hot on a loaded machine.
- model/fit.py reads the records of the tank run (tuning table, lags, VCO1,
  pin current, beat and limiter, combiner coefficients). tests/test_model.py
  checks it, and model/records.py, on synthetic records written from the
  figures of tests/cases/model_fit.json.

The table gives each parameter with its value at typ (run
build/sim/model-phases-typ of the tree of commit 6efcf38, vtune1 trimmed
to 0.5816 V) and the run and figure that give it.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Parameter
     - typ
     - From
   * - vco1_f
     - 989.409 MHz
     - tanks, VCO1 over the hold, less its start-up tail
   * - vco1_drift, vco1_drift_time
     - 0.644 MHz, 0.1 us
     - tanks, the same fit (0.1 us is the shortest time constant it tries)
   * - vco1_kvco
     - 237.9 MHz/V
     - tanks, the 10 mV step of vtune1
   * - vco2_v, vco2_f
     - 26 points, 1.2 to 0.55 V
     - tanks, both ramps, 25 mV bins against the lagged varactor node
   * - vco2_slow_k1, vco2_slow_t1
     - 0.16 %, 0.2 us
     - tanks, VCO2's drift over the hold from 100 ns into it, once vvar
       has settled (a second lag is kept only if it lowers the spread by a
       tenth; doc/failures.rst 8.10)
   * - vco2_lag
     - 1.5 ns
     - tanks, least spread between the down and up ramps
   * - v_lock
     - 0.6116 V
     - tuning table at vco1_f + 10 MHz
   * - cvar
     - 14.28 pF
     - tanks, current of the 20 mV ramp of vctrl
   * - riso
     - 2578 ohm
     - pump deck, xriso copied from the netlist
   * - pin_current, pin_relax_c
     - 15.4 nA, -21.4 pF
     - tanks, pin current over whole cycles of the hold against the taps'
       settling
   * - iup, idn quiet
     - 5.051, 5.047 uA
     - pump deck
   * - iup, idn gear
     - 70.95, 71.63 uA
     - pump deck
   * - ripple_quiet, ripple_gear
     - -0.23, 4.59 fC
     - PFD deck, charge gained per comparison at zero lag (2 quiet, 10 in the gear)
   * - r_quiet, r_gear
     - 2952, 613 ohm
     - pump deck, filter admittance at 1 MHz
   * - c1, c2
     - 399.6, 0.522 pF
     - pump deck, the same
   * - aid_current, slip_width
     - 873 uA, 17.00 ns
     - PFD deck, aid charge of the slip (14.84 pC) over the width of its flag
   * - aid_up_ratio
     - 0.988
     - pump deck, aid source against aid sink
   * - reset_delay
     - 0.258 ns
     - PFD deck, up and dn pulse width at zero lag
   * - miss_delay
     - 5.35 ns
     - PFD deck, miss against up with a 10 ns lag
   * - hold, gear_delay
     - 1.529 us, 6.5 ns
     - PFD deck, slip flag to the fall of acq, acq to the fall of gear
   * - vdd_chip, r_preset_ctrl, r_preset_aid
     - 1.1930 V, 204 ohm, 51 ohm
     - tanks (vdd behind the package) and pump deck
   * - beat_amplitude, limiter_fall_v, limiter_rise_v
     - 131 mV, -16.9 mV, 16.8 mV
     - tanks, the beat at the limiter input over the hold and its value at
       the fb edges
   * - tank amplitudes
     - 0.763, 0.776 V
     - tanks, 1.0 to 1.1 us
   * - comb_*
     - a1 -13.05 mV/V, b1 -13.02 mV/V
     - tanks, least squares of rfout over 1.0 to 1.1 us, residual 2.2 %

cvar includes the 10 pF of MIM (xcvar) on VCO2's varactor node, and c2 is
the 0.5 pF that holds the pump's output. The aid charge is 14 % above the
13 pC that the pump's sizing aims at (cells/chargepump.sp).

Bench loop's own run at typ (run build/sim/r3-loop-typ, the same tree)
gives figures that compare with these as follows. Its Kvco is 240.6 MHz/V
against 235.8 MHz/V from the table at v_lock. Its lock point for VCO2 at
1.00 GHz is 0.6209 V, where the table reaches 1.00 GHz at 0.6141 V.
Its pump currents are 5.052 and 5.046 uA and its cvar 14.49 pF against
14.28 pF. aid_share (0.64 at typ) is vctrl's share of the aid step at the
end of the slip flag in the PFD deck, a check figure that the model does not
read.

The parameter runs took about 5 minutes at typ, 4.2 of them in the tank
run (run build/sim/model-phases-typ), and go beside the whole circuit in
bench pll:

- ``model_parameters $vtune1 $dir/model.params`` returns the file;
- ``model_run $params $release $dir/model`` returns the model's
  lock_time_us.

4. Agreement with the transistors
=================================

Lock time from a release at 0.2 us is compared with bench pll in the
clean-clone run of .ci/run at commit 859bbfc (records in
build/signoff/amatone/spec/pll/CORNER of that clone). Each corner's model
ran on the parameters fitted from that run's own block runs, with the drift
lags fitted from 100 ns into the tank run's hold (doc/failures.rst 8.10).
The table gives the bench's lock_time_us, model_lock_time_us and
model_lock_error_pct.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Transistors (us)
     - Model (us)
     - Error (%)
   * - typ
     - 1.3
     - 1.1
     - 15.4
   * - slow_hot
     - 1.9
     - 1.6
     - 15.8
   * - slow_cold
     - 1.6
     - 1.6
     - 0.0
   * - fast_cold
     - 1.7
     - 1.9
     - 11.8

Row model_lock_time (at most 20 %) is met at every corner.

The spacing of the tank records (tanks.txt of the runs, and of the model
rerun on each run's model.params with +loop) was read in 200 ns windows on a
100 ns grid, acq from the transistors' loop.txt and from the model's +loop
output, and the last slip as the start of the last 20 ns in which aid moved
by more than 15 mV. The following table gives these times after the
release, the largest window error from the fall of acq on (the bump) and
the first window from which the spacing stays within 1 MHz (scratch script
on the records, not part of the benches).

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Record
     - Last slip (us)
     - acq falls (us)
     - Bump (kHz)
     - Within 1 MHz (us)
   * - typ
     - transistors
     - 0.41
     - 1.86
     - -13.7
     - 0.7
   * - typ
     - model
     - 0.42
     - 1.93
     - -10.1
     - 0.7
   * - slow_hot
     - transistors
     - 0.66
     - 2.38
     - -10.7
     - 1.2
   * - slow_hot
     - model
     - 0.51
     - 2.21
     - -3.9
     - 0.8
   * - slow_cold
     - transistors
     - 0.64
     - 2.40
     - -11.2
     - 0.8
   * - slow_cold
     - model
     - 0.53
     - 2.23
     - -9.1
     - 0.8
   * - fast_cold
     - transistors
     - 0.33
     - 1.47
     - -21.0
     - 0.5
   * - fast_cold
     - model
     - 0.34
     - 1.61
     - -24.3
     - 0.6

At typ the model follows the aided slew, the last slip and the fall of acq
closely, and the bumps after gear-off are -13.7 and -10.1 kHz, both inside
the 20 kHz of lock_time. The transistors' geared loop still swings by
-73 kHz at 1.1 us against the model's -9 kHz, so the transistors lock after
it at 1.3 us and the model at 1.1 us. The bump follows from the static
phase offset that the quiet gear carries once the pump drops from 71 to
5 uA. The filter's switch carries no charge of its own onto vctrl as it
opens, since its two gates ramp together (cells/loopfilter.sp,
doc/failures.rst 1.25); the model has no such charge.

At slow_hot and slow_cold the model still slews faster than the transistors
after the release. At beats above about 60 MHz the PFD's one-shot cuts
short a flag that sets right after the previous one ended, which the model
does not carry (doc/failures.rst 8.9). The transistors' last slip comes
0.11 to 0.15 us later, and their acq falls 0.17 us after the model's.
The bumps are small at both corners, and the lock time follows
the geared loop's settling, which rings more on transistors (-193 kHz at
1.4 us at slow_hot, against -54 kHz in the model).

At fast_cold the transistors' acq falls 0.14 us before the model's, and
their geared loop swings to -68 kHz at 1.1 us, the model's to -39 kHz at
1.2 us; after the hand-over the bump reaches -21.0 kHz in the window at
1.6 us on transistors and -24.3 kHz at 1.7 us in the model, so the
transistors lock at 1.7 us and the model at 1.9 us.

5. Make targets
===============

Each target runs the block runs of its corner through signoff sim on
model/model.toml (MODEL_TARGET selects the run), trims vtune1 as bench pll
does unless MODEL_VTUNE1 is given, and writes build/sim/model-TARGET-CORNER.

5.1 Release phase
-----------------

``make model-phases CORNER=...`` releases the preset at 0.2 us plus 0 to
90 ns in steps of 10 ns. The following table gives the model's lock time
for each release at typ (run build/sim/model-phases-typ of the tree of
commit 6efcf38, vtune1 trimmed to 0.5816 V).

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Release after 0.2 us (ns)
     - Lock time (us)
   * - 0
     - 1.1
   * - 10
     - 1.2
   * - 20
     - 1.1
   * - 30
     - 1.3
   * - 40
     - 1.1
   * - 50
     - 1.3
   * - 60
     - 1.1
   * - 70
     - 1.1
   * - 80
     - 1.3
   * - 90
     - 1.2

The worst lock time is 1.3 us and the spread 0.2 us. In every run the
spacing comes within 20 kHz while the gear is still on, and the lock time is
set by the geared loop's last swing (-15 to -53 kHz in the windows at 1.1
and 1.2 us). acq falls 1.89 to 2.00 us after the release (the model's +loop
output on the run's parameters). The bump after gear-off is -9.6 to
-10.2 kHz in the 200 ns windows that start after acq falls, in every run.

5.2 Long spectrum
-----------------

``make model-spectrum CORNER=typ`` records rfout for 20 us from 3.7 us (the
end of bench pll's record window) with the combiner's coefficients of the
corner, and reads it with meas/spectrum.py and model/records.py (run
build/sim/model-spectrum-typ of the tree after the loop and ladder change,
commit 0a653a0, vtune1 0.5816 V). The figures are given below against bench
pll's 1 us record at typ (run build/sim/r2-pll-typ, the same tree).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Model, 20 us
     - Transistors, 1 us
   * - tone1_dbm, tone2_dbm
     - -30.19, -30.07
     - -30.29, -30.17
   * - spur_2f2_f1_dbc
     - -70.9
     - -70.6
   * - spur_2f1_f2_dbc
     - -75.7
     - -68.2
   * - line 20 MHz below tone1, above tone2 (dBc)
     - -93.0, -85.8
     -
   * - line 30 MHz below tone1, above tone2 (dBc)
     - -98.3, -93.0
     -
   * - skirt at 1, 2 and 5 MHz (dBc)
     - -165.5 to -172.4
     -

The reference sidebands of each tone fall on the other tone and on the IM3
products, so meas/spectrum.py reads their sum there. It gives no line beyond
the IM3 pair and no skirt, which model/records.py adds. The skirt is the
window's floor, since the model carries no noise.

The IM3 spurs follow the combiner's cross terms (comb_a2b1, comb_a1b2),
which the least-squares fit over one beat period of the tank run gives
poorly. At typ both came out small and negative (-11.8 and
-15.6 uV/V\ :sup:`3`), so the agreement at 2f2-f1 is not a prediction.
The combiner's products of the tanks' common mode at twice the tone
(doc/failures.rst, 1.10), which set spur_2f1_f2 on transistors, are not in
the model, which drives the combiner with the tanks' differences alone.

5.3 Step of vtune1
------------------

``make model-step CORNER=typ`` steps the vtune1 source by 10 mV 3.5 us
after the release and runs 4 us more (run build/sim/model-step-typ of the
tree after the loop and ladder change, commit 0a653a0, vtune1 0.5816 V).
VCO1 moves by 2.4 MHz behind vtune1_r (10 kohm) and cvar (143 ns). The loop
stays in its quiet gear with no slip. The table gives the spacing error in
200 ns windows from the step, and command.log of the run holds every 100 ns.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Window start after the step (us)
     - Spacing error (kHz)
   * - 0.0
     - -965
   * - 0.1
     - -1320
   * - 0.2
     - -1228
   * - 0.4
     - -577
   * - 0.6
     - -7
   * - 0.8
     - +291
   * - 1.1
     - +408
   * - 1.5
     - +324
   * - 2.0
     - +186
   * - 2.5
     - +97
   * - 3.0
     - +49.6
   * - 3.5
     - +25.6
   * - 3.7
     - +19.7
   * - 3.8
     - +17.4

The spacing is back within 20 kHz 3.7 us after the step (step_settle_us),
after a peak of -1320 kHz (step_peak_error_khz). The slow tail is the
closed-loop pole near the filter's zero (doc/failures.rst, 1.1), which
decays with about 0.75 us from 2 us on.

5.4 Planted pump fault
----------------------

``make model-fault`` copies the tree without build/ and .git into
build/scratch/model/fault-tree, adds the extracted combiner, applies
tests/faults/pump_mirror_ratio.patch there and runs the lock target at typ
(run build/sim/model-fault-typ of the tree after the loop and ladder change,
commit 0a653a0). The design column is the model on the design's own
parameters at the same trim (run build/sim/model-phases-typ, release at
0.2 us), and acq is read from the model's +loop output on each run's
parameters. The block runs of the patched tree give a quiet pump of
22.04 uA up and 22.40 uA down, against 5.051 and 5.047 uA, and a geared
pump of 85.6 and 86.4 uA, against 70.9 and 71.6 uA.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure at typ
     - Design
     - With the fault
   * - Model lock time (us)
     - 1.1
     - 1.0
   * - acq falls after the release (us)
     - 1.61
     - 1.66
   * - Bump after gear-off (kHz)
     - -10
     - +1

With 4.4 times the quiet pump current the static phase offset that the
drift and the pin current ask for shrinks, and the bump after gear-off
disappears. Since the design's bump is already inside 20 kHz, the lock time
moves by 0.1 us only (9 %), and the model's lock time does not tell the
fault apart. In the gear the spacing swings between -46 and +72 kHz from
one 50 ns window to the next (1.0 to 1.35 us), where the design's moves
smoothly. The
fault list of signoff/amatone.toml expects the fault to fail the
phase_margin row of bench loop.

6. Limits
=========

- The model carries no noise. Its skirt is the window's floor, and phase
  noise stays an estimate from .noise.
- The channel charge of the gear switch at gear-off (bench gear, 6.6 mV ns
  at typ) is left out.
- The VCO2 drift is fitted over 0.86 us of hold after one swing of vctrl.
  The start-up settling of the tanks is folded into it, and a lag much longer
  than the hold is not resolved.
- The hold of the gear timer comes from one isolated slip. The whole
  circuit's hold differs from it by about 0.1 us at slow_hot, slow_cold and
  fast_cold (section 4).
- Pulling between the tanks is not modelled; the tuning table leaves out
  cycles with VCO1 within 4 MHz.
- The curvature of VCO2's tuning curve makes its drift over the hold the sum
  of a lag and of that lag's square, which the drift fit reads as a second
  lag of half the time constant with a small gain. Acting on the swing of the
  ramps, that gain moves the tuning table: by up to 0.43 MHz in the synthetic
  case of tests/test_model.py (a curvature of 100 MHz/V\ :sup:`2`). The
  parameters at typ kept a single lag.
- With the ladder at 100 uA the taps' settling term is small at typ
  (vco2_slow_k1 0.16 %), and the pin current's fit against it gives a
  negative relaxing charge (pin_relax_c -21.4 pF, and -1.8 pF at slow_cold
  in run build/sim/r2-pll-slow_cold), which the model applies as it
  stands. The fitted pin_current (15.4 nA) is below the current at the
  end of the hold (pin_current_end, 20.4 nA).
- VCO1's start-up tail takes the shortest time constant the fit tries
  (vco1_drift_time 0.1 us) at every corner of runs build/sim/r2-pll-CORNER,
  and VCO2's slow lag at fast_cold takes the shortest of its lags
  (vco2_slow_t1 50 ns with 2.9 %), so shorter ones are not resolved.
