# amatone

amatone is a two-tone RF stimulus for the built-in IIP3 test of a sub-GHz LNA, on IHP SG13G2 with sg13_lv devices at 1.08 to 1.32 V and -40 to 85 C. It delivers two tones of -30 dBm into 50 ohm, 10 MHz apart near 1 GHz, whose own intermodulation stays at least 50 dB below each tone.

The tones come from an offset PLL. VCO1 runs open loop at the pin voltage vtune1, trimmed by the bench to 0.99 GHz. VCO2 is locked so that its beat with VCO1 equals the 10 MHz reference, so the tones are held apart and cannot pull into one frequency. A single-balanced mixer and a two-section RC ladder form the beat, a limiter with hysteresis squares it, and a tri-state PFD with a cascoded pump and an R-C1-C2 filter close the loop. The reference spur of VCO2 falls exactly on 2f2-f1, so pump, filter and combiner share one spur budget. A small pump cannot slew from the preset to lock in time, so cycle slips fire an aid pump that acts on frequency alone, and an acquisition gear widens the loop until about 1.2 us after the last slip.

## 1. Block diagram

```
 vtune1 --> [VCO1]--tank1--+-------------------------> [combiner] --> rfout (50 ohm)
               ^ coil      |                              ^
               |           +--> LO [mixer + ladder] --> [limiter] --fb--> [PFD] <-- ref (10 MHz)
 vctrl  --> [VCO2]--tank2--+--> RF      |                                  | up dn slips miss
               ^ coil      +------------|---------------> [combiner]       v
               |                                                     [charge pump] -- acq
               +---------------- vctrl <-- [loop filter + preset] <------+   (main, aid, gear timer)
 ibias --> [bias] --> every block                 preset --^
```

## 2. Results

The table gives every row of the specification with its worst figure over the four corners, the corner where it is worst, the netlist it comes from and the run that made it. The combiner is drawn (layout/combiner.tcl) and extracted; benches pll, combiner and combiner_cm simulate its extraction, the other blocks their transistor schematics, and the lock detector runs as its mapped netlist co-simulated in Icarus. model_lock_time compares the phase-domain model (model/) with the transistors, and phase_margin comes from the loop bench's small-signal model. Every figure is from the clean-clone CI run of section 6 (commit 9192571, records in build/signoff/amatone/spec/BENCH/CORNER), with the lock detector co-simulated in bench pll. Aims that are not met stand in signoff/pending with their figures.

| Row | Limit | Worst figure | Corner | Netlist | Run | Status |
|---|---|---|---|---|---|---|
| stimulus_locks_typ | locked | 1 (spacing error 9.88 kHz) | typ | extracted combiner | bench pll | met |
| stimulus_locks | locked at every corner | 1 | all four | extracted combiner | bench pll | met |
| lock_time | at most 2.5 us | 2.5 us | slow_cold | extracted combiner | bench pll | met with no margin; aim of 2.0 us pending (lock-time-aim); 2.7 us in one of five mismatch samples (lock-time-mismatch) |
| tone_spacing | at most 20 kHz | 12.28 kHz | slow_hot | extracted combiner | bench pll | met |
| upper_side | 1 | 1 | all four | extracted combiner | bench pll | met |
| spur_2f2_f1 | at most -50 dBc | -57.7 dBc | slow_hot | extracted combiner | bench pll | met |
| spur_2f1_f2 | at most -50 dBc | -60.8 dBc | fast_cold | extracted combiner | bench pll | met |
| tone1_power | -32 to -28 dBm | -31.12 dBm (low), -29.36 dBm (high) | slow_hot, fast_cold | extracted combiner | bench pll | met |
| tone2_power | -32 to -28 dBm | -30.98 dBm (low), -29.23 dBm (high) | slow_hot, fast_cold | extracted combiner | bench pll | met |
| supply_power | at most 30 mW at typ | 16.7 mW | typ | extracted combiner | bench pll | met |
| spur_2f2_f1_stretch | at most -60 dBc | -57.7 dBc | slow_hot | extracted combiner | bench pll | stretch, unmet at slow_hot and slow_cold (spur-stretch) |
| spur_2f1_f2_stretch | at most -60 dBc | -60.8 dBc | fast_cold | extracted combiner | bench pll | stretch, met |
| combiner_im3 | at most -65 dBc | -75.6 dBc | slow_cold | extracted combiner | bench combiner | met |
| combiner_im3_mismatch | at most -65 dBc, 10 samples | -74.9 dBc | slow_cold | extracted combiner | bench combiner | met |
| combiner_cm (the project's row) | at most -64 dBc | -77.0 dBc | slow_hot | extracted combiner | bench combiner_cm | met |
| vco_fmin | at most 0.97 GHz | 0.9596 GHz | slow_hot | schematic | bench vco | met |
| vco_fmax | at least 1.03 GHz | 1.0347 GHz | fast_cold | schematic | bench vco | met; the drawn VCO is not built (vco-layout) |
| vco_startup | at most 200 ns | 43.5 ns | slow_cold | schematic | bench vco | met |
| phase_margin | at least 45 degrees | 50.7 degrees | slow_cold | schematic, pin resistor and varactor-node capacitor as drawn | bench loop | met |
| combiner_im3_extracted (signoff/combiner.toml) | at most -65 dBc | -75.6 dBc | slow_cold | extracted combiner | bench combiner, signoff/combiner.toml | met; DRC clean and LVS matched |
| model_lock_time | at most 20% | 17.6% | fast_cold | model against transistors | bench pll | met |
| lockdet_bench | 0 failures | 0 | one corner | RTL around the model | bench lockdet | met |
| lockdet_reset | 0 unknown outputs | 0 | one corner | RTL and mapped netlist | bench lockdet | met |
| lockdet_route | 0 violations | 0 | slow and fast | routed lock detector | bench flow | met |
| lockdet_slack_slow, lockdet_slack_fast | at least 0 ns | 0.382 ns, 0.100 ns (hold) | slow, fast | routed lock detector | bench flow | met |

The pll figures per corner are given in the following table, with each line apart (meas/lines.py: each tank's sidebands in dBc against its tone, vctrl's ripple in mV).

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| lock_time_us | 2.0 | 2.3 | 2.5 | 1.7 |
| valid_time_us | 1.80 | 2.00 | 2.00 | 1.70 |
| spacing_error_khz | 9.88 | 12.28 | 7.68 | 3.37 |
| tone1_dbm | -30.31 | -31.12 | -30.59 | -29.36 |
| tone2_dbm | -30.18 | -30.98 | -30.45 | -29.23 |
| spur_2f2_f1_dbc | -60.8 | -57.7 | -57.8 | -73.9 |
| spur_2f1_f2_dbc | -71.1 | -71.2 | -73.8 | -60.8 |
| tank2 at f2 -10, +10 MHz | -61.6, -61.4 | -58.6, -58.4 | -59.0, -58.7 | -66.2, -66.0 |
| tank1 at f1 -10, +10 MHz | -80.3, -80.3 | -79.8, -79.4 | -78.8, -78.9 | -74.5, -74.8 |
| tank2 at f2 -20 (on 2f1-f2), +20 MHz | -77.8, -75.8 | -70.6, -69.7 | -77.8, -71.7 | -61.5, -65.4 |
| tank1 at f1 -20, +20 MHz (on 2f2-f1) | -72.7, -81.1 | -84.4, -92.2 | -75.0, -86.0 | -61.1, -64.2 |
| vctrl ripple at 10, 20 MHz (mV) | 0.20, 0.19 | 0.35, 0.34 | 0.31, 0.29 | 0.10, 0.09 |
| supply_mw | 16.72 | 13.33 | 12.73 | 20.76 |
| sim_cpu_min | 34.84 | 32.77 | 34.56 | 45.03 |
| model lock time (us), model_lock_error_pct | 1.9, 5.00 | 2.2, 4.35 | 2.1, 16.00 | 2.0, 17.65 |

Lock time is read on a 100 ns grid of 200 ns windows. 2f2-f1 comes from tank2's upper sideband at f2+10 MHz, the FM of vctrl's 10 MHz ripple. That ripple is the pump's static pulse: it carries VCO2's simulated pin current, which 10 pF on the varactor node behind the pin resistor cut from 54 to 19 nA at typ, and the current that still charges C1 while the quiet loop settles after the gear's hand-over (doc/failures.rst 1.12, 1.14); the slow corners, which lock later, carry the most. 2f1-f2 no longer comes from the combiner, whose pairs each have their own tail gate filter (bench combiner_cm, -77.0 dBc or lower); at fast_cold tank2's line 20 MHz below its tone sets it. At CI's reltol 1e-4 and 10 ps step tank2's sidebands read 4.3 dB (typ) and 2.5 dB (slow_cold) higher than with a fixed 5 ps step, and reltol 3e-5 adds lines of its own 20 MHz from each tone (doc/corners.rst, section 4). Under mismatch at slow_cold every sample locks with both spurs below -57 dBc, and lock time reads 2.4 to 2.7 us (doc/corners.rst, section 5). The acquisition at typ is plotted in doc/lock_typ.png and the output spectrum in doc/spectrum_typ.png, both from bench pll at typ in that CI run (`python3 doc/plots.py build/signoff/amatone/spec/pll/typ` in the clone).

## 3. Commands

The stimulus at typical, with all its figures (about half an hour of CPU, see section 6):

    make stimulus

The tests and the sign-off, as CI runs them:

    make test

The project needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every check that failed is on the pending list, signoff/pending. Besides it the project needs ngspice 45, tclsh 8.6, Magic with the kit's set-up under PDK_ROOT, python3 with numpy and pytest, and KLayout's Python module in `$PYTHON_EXE` (python3 by default) for the combiner's layout. Both commands first run `make deps`, which installs tcl with apt-get where tclsh is missing and the missing Python packages with pip, and stops with the name of any other missing tool or of a missing kit set-up. It prints nothing when all are present. `make plots` adds matplotlib and draws the datasheet's curves with doc/plots.py. `make test` runs the unit tests beside `signoff run` on every configuration in signoff/, the configurations side by side, each into its own log under build/logs/; it prints each log whole once all have ended, so that it ends with each verdict.

Other targets, each writing its runs under build/sim/:

| Target | What it runs |
|---|---|
| `make layout` | draws the combiner (layout/combiner.tcl), adds the resistors' EXTBlock and extracts it; `make gds` stops before the extraction |
| `make bench BENCH=vco CORNER=slow_hot` | one bench at one corner |
| `make beatpath`, `make gear`, `make pulling`, `make ripple` | the design benches without a locked row, at `CORNER` |
| `make tuning` | the nine-point tuning sweep of both VCOs at the four corners (`TUNING_CORNERS`), which doc/plots.py draws |
| `make pll5ps`, `make pll20ps` | the whole circuit at a 5 or 20 ps maximum step, at `CORNER` |
| `make pll3e5` | the whole circuit at reltol 3e-5 against CI's 1e-4, at `CORNER` |
| `make pll-mismatch` | the whole circuit at slow_cold with five fixed-seed mismatch samples (bench/pll_mismatch.toml) |
| `make -j 3 phases CORNER=slow_cold` | the whole circuit with the preset released 25, 50 and 75 ns later in the reference period |
| `make -j 2 crossings` | each block's shortest bench at the four crossings of bench/crossings.toml |
| `make model-lock`, `make model-phases`, `make model-spectrum`, `make model-step`, `make model-fault` | the loop model at `CORNER` on its block runs: lock time, ten release phases, a 20 us spectrum, a 10 mV step of vtune1, and the pump fault (doc/model.rst) |
| `make lockdet`, `make flow` | the lock detector's bench and reset test, and its ORFS flow |
| `make lockdet-cells` | the whole circuit with the lock detector as the kit's transistor-level cells, at `CORNER` |
| `make bench BENCH=lockdet_pfd CORNER=fast_cold` | the co-simulated lock detector behind the transistor PFD with fb locked, at 9 MHz and dead |
| `make -j 2 mismatch` | ten fixed-seed mismatch samples of the beat path and the pump at typ and slow_cold |

## 4. Blocks

Each block is one hand-written subcircuit in cells/, on sg13_lv devices with the kit's rppd and cap_cmim. All bias currents come from the pin ibias, which takes 100 uA and is split into six 25 uA outputs. The blocks are listed in the following table, with currents from the block benches at typ (vco, beatpath, combiner) and, for the pump and the bias, from their sizes.

| Block | File | Ports | Current at typ |
|---|---|---|---|
| vco | cells/vco.sp | vdd vss ibias vtune tankp tankn vddt | 2.9 mA each |
| mixer | cells/mixer.sp | vdd vss ibias lop lon rf ifp ifn | 0.52 mA |
| limiter | cells/limiter.sp | vdd vss ibias inp inn fb | 0.54 mA |
| pfd | cells/pfd.sp | vdd vss ref fb up upb dn dnb slipup slipdn miss | switching only |
| chargepump | cells/chargepump.sp | vdd vss ibias up upb dn dnb slipup slipdn out aid acq | 0.1 mA, 0.5 mA in slips |
| loopfilter | cells/loopfilter.sp | vdd vss preset vctrl aid acq | none |
| combiner | cells/combiner.sp | vdd vss ibias in1p in1n in2p in2n out | 6.5 mA |
| bias | cells/bias.sp | vdd vss ibias ib_vco1 ib_vco2 ib_mixer ib_limiter ib_pump ib_combiner | 0.3 mA |
| coil | cells/coil.sp | p n ct | two 4 nH halves, Q of 10, centre tap on the VCO's vddt |
| lockdet | rtl/lockdet.sv | refclk (ref) miss preset valid | 16 cells of sg13g2_stdcell, switching only |
| amatone | cells/amatone.sp | vdd vss ibias ref vtune1 preset rfout valid | top level |

The loop runs at 5 uA with R = 3 kohm and C1 = 400 pF. C2 is 0.5 pF at vctrl, and 10 pF of MIM sits on VCO2's varactor node behind its 2.5 kohm pin resistor: it holds that node still at twice the tone, where the varactors' charge left it swinging by about 12 mV, and with the resistor it filters the pump's ripple ahead of the varactors (a pole near 4.4 MHz). The loop gain is taken on that node, so the pin's pole counts: the crossover lies at 0.43 to 0.61 MHz with 49.1 to 51.5 degrees of margin counting it and the half-period sampling delay (bench loop at the four corners, failure 1.22). The pump's mirrors are low-voltage cascodes whose references sit at the mirrors' own Vds, so that up and down agree within 0.72 to 1.44% across the tuning window at the four corners. Each cycle slip fires a 17 ns flag and the aid pump puts about 15 pC into C1, some 8 MHz of f2. While a slip has come within the last 1.2 us the pump runs 59 to 75 uA and a transmission gate drops R to about 0.7 kohm: that gear crosses over at 1.34 to 1.60 MHz with 14.9 to 17.9 degrees of margin, as the earlier 1.2 kohm and 45 uA gear did with the pin's pole counted, and settles before the hand-over. The acq port between pump and filter is an addition to the plan's port list, made for that gear. So is the VCO's vddt, its tank supply behind 5 ohm and 100 pF, which takes the coil's centre tap so that neither tank's second harmonic reaches the other through vdd. Each of the combiner's two pairs has its own 10 kohm and 0.6 pF filter on its tail gate, so that one tank's common mode at twice its tone cannot move the other pair's tails. The lock detector counts reference edges while miss is low and asserts valid after eight clean periods; miss or preset clears it at once (doc/lockdet.rst). The PFD's miss window is about 5.5 ns at typ and 4.3 ns at fast_cold (failure 7.1).

## 5. Verification

The benches of the locked rows are listed in the following table. Each is run by `signoff` at typ, slow_hot, slow_cold and fast_cold. Benches pll and combiner simulate the extracted combiner, the other blocks their schematics.

| Bench | Form | What it does |
|---|---|---|
| pll | bench/pll.tcl | trims vtune1 to 0.99 GHz within 1 MHz, runs the whole circuit for 3.7 us at a 10 ps maximum step and reltol 1e-4 with the preset released at 0.2 us and the lock detector co-simulated (d_cosim), and measures lock (which also requires valid high over the record), spacing, tones, spurs and supply power, and each line apart: both tanks' sidebands 10 and 20 MHz from their tones and vctrl's ripple at 10 and 20 MHz (meas/lines.py); beside it, the model's parameters from block runs of the corner, and the model's lock time against the transistors' |
| vco | bench/vco.sp | both VCOs with both loadings (real mixer, limiter and combiner) at the ends and the middle of the window 0.25 V to vdd - 0.25 V and at vdd; at the lock point placed on those points, Kvco, swing, vtune load, supply current and the largest gate-oxide voltage in each VCO; start-up from a 10 ns supply ramp against 90% of each tank's lock-point amplitude (1e6 ns when a tank misses it), and from a 10 us ramp of the supplies and the bias current |
| combiner | bench/combiner.sp | drives both inputs through 50 ohm, trims to -30 dBm a tone, IM3 from meas/spectrum.py, ten mismatch samples a corner |
| lockdet | bench/lockdet.tcl | the lock detector around the loop model (normal acquisition, a beat stuck at 9 MHz, a dead beat, the preset again after lock) and its reset test on the RTL and the mapped netlist, in Icarus, at one corner |
| flow | bench/flow.tcl | the stock ORFS flow of the lock detector at the slow and fast corners with a 5% derate: router violations and the worst slack of each corner |
| loop | bench/loop.tcl | estimates VCO2's lock point at 1.00 GHz on a staircase of vctrl, then runs VCO2 from rest 30 mV either side of the estimate and at the lock point they give, for the lock point, Kvco and the varactor capacitance; pump up and down currents across the tuning window, the filter's impedance with VCO2's pin resistor, and phase margin with the half-period delay in both gears |

signoff/combiner.toml judges the drawn combiner alone: DRC, LVS against cells/combiner.sp, and its IM3 row on the extraction. Four planted faults are patches in tests/faults/ that signoff applies to a copy: a wrong pump mirror ratio (caught by phase_margin; it also moves the model's lock time from 2.0 to 1.2 us at typ, make model-fault, doc/model.rst), the VCO's fixed capacitors typed 875 um wide in place of 675 um (caught by vco_fmax), a missing via in the combiner's layout (caught by LVS), and miss sampled on the reference edge in the lock detector (caught by lockdet_bench).

Spacing and lock time come from meas/spacing.py (interpolated zero crossings, 200 ns windows sliding by 100 ns), tones and spurs from meas/spectrum.py (cubic resampling and a Blackman-Harris window). Both have pytest suites on synthetic cases in tests/cases/, and so have the model's parameter fits and record readers (model/fit.py, model/records.py, tests/test_model.py). meas/lines.py, which reads each tank's sidebands and vctrl's ripple lines from the run's records with the resampling and Blackman-Harris window of meas/spectrum.py, is tested on synthetic FM tanks and ripple (tests/test_lines.py). meas/tankmode.py, which reads a tank's difference at its tone and its common mode at twice the tone, is tested on synthetic tanks (tests/test_tankmode.py). layout/merge.py, which writes the extraction's parallel fingers as one instance each and leaves out dummies whose terminals share one net, is tested on a written netlist (tests/test_merge.py, tests/cases/merge_fingers.spice). The design benches beatpath (fb edges a beat cycle at 2, 10 and 120 MHz), gear (pump and filter around one slip) pulling (both VCOs open loop 10 MHz apart, vctrl through the loop filter), ripple (VCO2's pin current at its lock point at reltol 3e-5 and 1e-4, and the PFD's miss window against the static up pulse) and tuning (the nine-point tuning sweep of both VCOs) carry no locked row. Bench combiner_cm (bench/combiner_cm.tcl) carries the project's row combiner_cm in signoff/amatone.toml, at most -64 dBc at every corner. It trims both tanks of the tank fixture to 0.99 and 1.00 GHz, reads each tank's differential amplitude and its common mode at twice the tone with meas/tankmode.py, and then drives the extracted combiner as bench combiner does, with that common mode added to both sides of each input and the combiner's reference taken from the bias block as in the top level. The datasheet, with the figures of every corner and the curves, is doc/datasheet.rst. The crossings and mismatch runs are given in doc/corners.rst, the review's findings in doc/design_review.rst and the failures met on the way in doc/failures.rst.

The datasheet's plots (doc/lock_typ.png, doc/spectrum_typ.png and the others that doc/datasheet.rst shows) are generated by doc/plots.py from the run folders named at its top or on its command line (it needs matplotlib), and doc/combiner_layout.png by doc/layout_png.py from the drawn GDS.

## 6. Run time

In the clean-clone CI run with empty HOME on this machine of eight cores, alone on it (`bash .ci/run` at commit 9192571, log not committed), `.ci/run` ended after 56.6 minutes (3396 s) with SIGNOFF PASS on both configurations: the 90 unit tests took 71 s beside the sign-off, the rows of signoff/amatone.toml 2882 s (23 of 23 met) and its three faults 503 s (all caught: vco_fmax 0.9393 to 0.9832 GHz with the VCO fault, phase margin 17.5 to 26.9 degrees with the pump fault, 10 failures of lockdet_bench with the logic fault), and signoff/combiner.toml ran beside them (its rows 68 s). The run at commit 8f343b8 had taken 68.6 minutes, and 57.7 minutes at commit 6e27566, which failed on the model's drift fit and the flow under make -j (doc/failures.rst 2, 7.6, 8.10). Bench pll sets the length: 34.84, 32.77, 34.56 and 45.03 minutes of ngspice analysis time at typ, slow_hot, slow_cold and fast_cold (sim_cpu_min), against 44.62 to 54.15 at commit 8f343b8, once the extracted combiner's edge fingers were merged and its dummies left out (19 MOS instances in place of 32); with two runs on the machine it took 29.25 and 38.25 minutes at typ and fast_cold on the tree before the bias block's input diode became one device (doc/failures.rst 2). At fast_cold a fifth of its time points are rejected, since VCO1 sits at 0.8 V where the tanks' truncation error holds the step below 10 ps. It stays over its 30 minute target as pll-run-time. The other benches a corner in the same run, beside bench pll: bench loop 5.2, 4.8, 4.8 and 5.9 minutes of CPU (sim_cpu_min), bench vco 4.0, 3.5, 3.8 and 4.2 (ngspice's total analysis time), bench combiner_cm 3.5, 4.6, 4.7 and 4.0 (sim_elapsed_s, wall time); bench vco with the VCO fault took 3.7 minutes of CPU a corner in a scratch copy beside other runs at commit 8f343b8.

The clean-clone CI run at commit 85433c1, which added the start-up check of bench vco and changed no circuit, ended after 50.5 minutes (3031 s) with SIGNOFF PASS on both configurations, with one other whole-circuit run beside it on the machine: the rows of signoff/amatone.toml 2586 s (23 of 23 met), its three faults 437 s (all caught). Bench pll took 31.00, 29.28, 31.34 and 40.15 minutes of ngspice analysis time at typ, slow_hot, slow_cold and fast_cold, bench loop 4.63, 3.90, 4.27 and 5.47, bench vco 5.0, 4.2, 4.9 and 4.9 (ngspice's total analysis time, with its two start-up runs), and bench combiner_cm 193, 250, 246 and 216 s of wall time. Its figures of bench pll equal those of the run at commit 9192571 quoted above.

The run is at reltol 1e-4. At 3e-5 it takes 1.5 to 1.9 times the CPU, and its spurs are not a better figure: with the 10 ps step the integration step then puts lines of -61 to -65 dBc 20 MHz from each tone, on the intermodulation products, where 1e-4 gives -72 to -87 dBc; lock time, tones and spacing agree, tank2's own sidebands read 2 to 3 dB lower, and the spurs differ by 7 to 16 dB (doc/corners.rst, section 4, doc/failures.rst 1.13). A 20 ps step changes the spurs by 4 dB or more against a 5 ps run and is not used (doc/corners.rst, section 3). The trim of vtune1 runs 150 ns of both tanks a step with vtune1 driven through 10 ohm, where it ran 450 ns before; the earlier trim took 6.7 minutes a step at slow_cold. Bench combiner_cm runs two or three 200 ns runs of the tank fixture in its trim, then the combiner alone for 130 and 430 ns.
