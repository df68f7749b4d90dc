.. ---------------------------------------------------------------------------
.. lockdet.rst    lock detector, datasheet section
.. ---------------------------------------------------------------------------

=====================
amatone lock detector
=====================

1. Description
==============

The lock detector (rtl/lockdet.sv) asserts valid after eight clean reference
periods in a row. It counts rising reference edges while the
PFD's miss is low. miss is a level, high while an up or down pulse outlasts
the PFD's miss window, so a slip, a phase error beyond the window or a dead
beat holds it high. The detector is synthesisable SystemVerilog, mapped to
sg13g2_stdcell by the stock ORFS flow, and has six registers.

The detector counts in reference periods, each running from one rising edge
of refclk to the next. A period is clean when miss and preset stay low
throughout it. valid rises on the reference edge that ends the eighth clean
period in a row, and falls as soon as miss or preset rises.

2. Pins
=======

The pins are listed in the following table. The SPICE views name the
reference pin ref, as the top level does.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - refclk (ref)
     - input
     - 10 MHz reference, rising edges counted
   * - miss
     - input
     - PFD miss level, clears the count and valid asynchronously
   * - preset
     - input
     - Loop preset, holds the count and valid clear while high
   * - valid
     - output
     - High after eight clean reference periods in a row
   * - vdd, vss
     - supply
     - SPICE views only

3. Operation
============

3.1 Counting
------------

The registers are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Register
     - Bits
     - Function
   * - release_sync
     - 2
     - Release synchroniser, cleared at once by miss or preset, filled with
       ones on refclk
   * - count
     - 3
     - Clean periods after the synchroniser, cleared by release_sync[1]
   * - valid
     - 1
     - Set when count reaches 6 on a rising edge, cleared with count

The period that ends on the edge which sets release_sync[1] is the first
clean period. The count then rises on each later edge, and valid is set on
the seventh, which ends the eighth clean period. valid holds the count while
it is high.

3.2 Reset and miss
------------------

miss and preset are combined into one active-low clear of release_sync. The
second stage of release_sync clears count and valid in turn, so valid falls
three cell delays after miss or preset rises (the NOR gate and two
reset-to-output delays), without a reference edge. The release is taken up
by release_sync on refclk. The edge after a release only fills the first
stage, so a period that a miss overlapped is never counted, however close to
the edge the miss ends. The PFD compares falling edges of
ref and fb, so miss comes in the second half of a period, away from the
rising edges that the detector counts. count and valid leave reset on a
rising edge of release_sync[1], which is timed as a recovery and removal
path.

valid is low out of reset. While preset is high, the count and valid are held
clear, and after preset falls valid rises on the ninth rising reference edge
at the earliest.

4. Verification
===============

4.1 Bench around the loop model
-------------------------------

Bench lockdet (bench/lockdet.tcl, rtl/lockdet_tb.sv) runs the RTL in Icarus
around the phase-domain model of the loop (model/amatone_model.sv with
model/typ.params). preset is released at 0.2 us and each case runs for
12 us. valid is compared with the rule of section 1 a quarter into every
period, and every rise of miss or preset must clear valid within 1 ns. The
cases are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Case
     - Checks
   * - loop
     - The model locks, valid rises within 1 us of the first locked period
       and stays high. preset is raised again at 6 us for 0.2 us; valid
       falls within 1 ns, and rises again within 1 us of the relock.
   * - fixed
     - fb is a 9 MHz square (+beat=fixed +beat_hz=9e6), and valid never
       rises.
   * - dead
     - fb stays low (+beat=dead), and valid never rises.

The model counts as locked from the first comparison after which every
falling fb edge lies within 3 ns of its falling reference edge (inside the
PFD's miss window of about 3.5 ns) and no miss occurs. Each failed check,
and each period whose valid disagrees with the rule, adds one to failures.

4.2 Reset test
--------------

The reset test (rtl/lockdet_reset_tb.sv) starts with miss and preset unknown,
applies preset at 3 ns and then drives 2000 reference periods with miss
pulses of 2 to 90 ns at random points (fixed seed) and two more presets.
valid is checked every 5 ns after preset is applied, and each unknown or
floating value adds one to unknown_outputs. The test runs on the RTL and on
the flow's mapped netlist with the kit's Verilog cell models.

4.3 Results
-----------

The bench ran on model/typ.params with ``make lockdet`` (run
build/sim/lockdet-typ). The results are given in the following table; the
row of the planted fault is from the fault run of the clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure or event
     - Value
     - Limit
   * - failures
     - 0
     - at most 0
   * - unknown_outputs (RTL and netlist, 41289 checks each)
     - 0
     - at most 0
   * - Model locked within 3 ns, first and second release
     - 1.250, 7.250 us
     -
   * - valid rises, first and second release
     - 1.900, 7.900 us
     - within 1 us of lock
   * - valid rises, fixed and dead beats
     - never
     - never
   * - failures with tests/faults/lockdet_miss_sampled.patch
     - 11
     - above 0

valid rises on the ninth rising reference edge after the period of the last
miss, so the last miss of the first acquisition fell in the period that
starts at 1.0 us. With the planted fault, which sees only misses that last
over a rising edge, valid rose at 1.300 and 7.300 us, five and six periods
early, and the period-by-period check failed eleven times (faults run of the
clean-clone CI run at commit 4ba69ea). Before model/typ.params was written
the bench ran on a development parameter file at typ in a copy of the
project (run build/scratch/lockdet/rehearsal/build/signoff-rehearsal), where
the model locked at 1.150 us and valid rose at 1.900 us, and at 1.500 us with
the planted fault, which failed the check eight times.

5. Implementation
=================

The flow (flow/config.mk, flow/lockdet.sdc, flow/flow.tcl) runs the stock
ORFS flow for ihp-sg13g2 with a 100 ns reference clock, a 5% derate (0.95
early, 1.05 late), 20 ns of input and output delay, and the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. miss and preset
carry a false path, since their release is taken up by release_sync. Slack
is read by OpenSTA on the routed netlist with its extracted parasitics, one
corner loaded at a time, as the worse of setup and hold.

The results of the flow are given in the following table (make flow, run
build/sim/lockdet-flow).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Limit
   * - route_violations
     - 0
     - at most 0
   * - slack_slow_ns
     - 0.382
     - at least 0
   * - slack_fast_ns
     - 0.100
     - at least 0
   * - Worst setup slack, slow and fast
     - 79.01, 79.53 ns
     -
   * - Cells, synthesised and routed
     - 16, 27
     -
   * - Die, utilisation
     - 99 by 99 um, 14%
     -

The worst slack at both corners is a hold check. The routed netlist adds
three port buffers, three clock buffers and five hold delay cells to the 16
synthesised cells (six sg13g2_dfrbpq_1, ten gates and a tie cell, 410 um2).

6. Views for the whole circuit
==============================

bench/lockdet_views.tcl gives the detector to the whole-circuit deck in two
views, both from the flow's synthesised netlist (lockdet_mapped dir).

- lockdet_cosim dir vdd returns a subcircuit that runs the netlist with the
  kit's Verilog cell models in Icarus through d_cosim. Its inputs pass an
  adc_bridge with thresholds at vdd/2 plus and minus 50 mV and 20 ps delays,
  and valid leaves a dac_bridge with 50 ps edges behind 2 kohm. An input
  between the thresholds keeps its last level.
- lockdet_cells dir returns the netlist as a subcircuit of the kit's
  transistor-level cells (266 transistors), with each cell's pin order read
  from sg13g2_stdcell.spice.

Both views ran in one small deck at typ (ref a 10 MHz pulse through 50 ohm,
preset released at 150 ns, a 6 ns miss pulse at 1.505 us, valid loaded by
1 Mohm and 10 fF). The results are given in the following table (runs
build/scratch/lockdet/deck-cosim and deck-cells).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Event
     - Expected
     - d_cosim
     - Cells
   * - valid rises
     - 1.001 us
     - 1.0019 us
     - 1.0012 us
   * - valid falls after miss
     - 1.505 us
     - 1.5066 us
     - 1.5063 us
   * - valid rises again
     - 2.401 us
     - 2.4019 us
     - 2.4012 us

The first rising reference edge after the release crosses vdd/2 at 200.8 ns,
so valid rises eight periods later. The transistor view took 6.3 minutes of
CPU time for 2.6 us at a 20 ps step.

The whole circuit ran once at typ with the transistor view in place of the
co-simulation (``make lockdet-cells CORNER=typ``, run
build/sim/pll-cells-typ, with the extracted combiner). Every row of bench pll
was met, and its figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Cells
     - Limit
   * - locked, with valid high over the record
     - 1
     - 1
   * - valid rises, after the release of the preset
     - 1.501 us
     - within 1 us of lock
   * - lock_time
     - 2.0 us
     - at most 2.5 us
   * - spacing error
     - 7.88 kHz
     - at most 20 kHz
   * - tone1, tone2
     - -30.24, -30.08 dBm
     - -32 to -28 dBm
   * - spur_2f2_f1, spur_2f1_f2
     - -54.43, -52.95 dBc
     - at most -50 dBc
   * - supply power
     - 16.72 mW
     - at most 30 mW
   * - model_lock_error_pct
     - 0
     - at most 20
   * - ngspice analysis time (sim_cpu_min)
     - 51.5 minutes
     -

valid rose 1.501 us after the release and lock_time read 2.0 us: the
detector counts clean comparisons of the PFD, which come before the 200 ns
windows of meas/spacing.py settle within 20 kHz. The co-simulated run of the
same commit at typ in the clean-clone CI run (README, section 6) gave valid
at 1.502 us, lock_time 2.0 us, a spacing error of 8.09 kHz and spurs of
-54.30 and -52.89 dBc, within 0.2 kHz and 0.2 dB of the cells. The cells run
took 51.5 minutes of ngspice analysis time, alone on the machine but for the
model's block runs beside it at the start, against 26.7 minutes for the
co-simulated run beside the other benches of CI, so CI keeps the
co-simulation.

Any XSPICE instance makes ngspice lower trtol from 7 to 1 for the whole
circuit, which changes its step control. ``set xtrtol=7`` ahead of the
transient in the deck's control section keeps the default, and gave the same
valid edges in the d_cosim deck within 2 ps.
