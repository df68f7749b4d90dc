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

The table gives every row of the specification with its worst figure over the four corners, the corner where it is worst, the netlist it comes from and the run that made it. The combiner is drawn (layout/combiner.tcl) and extracted; benches pll, combiner and combiner_cm simulate its extraction, the other blocks their transistor schematics, and the lock detector runs as its mapped netlist co-simulated in Icarus. model_lock_time compares the phase-domain model (model/) with the transistors, and phase_margin comes from the loop bench's small-signal model. Every figure is from the clean-clone run of `.ci/run` of section 6 (commit 859bbfc, records in build/signoff/amatone/spec/BENCH/CORNER of that clone), with the lock detector co-simulated in benches pll and powerup; that run took longer than CI's 120 minute limit. Aims that are not met stand in signoff/pending with their figures. Lock after power-up with the preset released at other phases of the reference is given in doc/corners.rst, section 1.2.

| Row | Limit | Worst figure | Corner | Netlist | Run | Status |
|---|---|---|---|---|---|---|
| stimulus_locks_typ | locked | 1 (spacing error 0.21 kHz) | typ | extracted combiner | bench pll | met |
| stimulus_locks | locked at every corner | 1 | all four | extracted combiner | bench pll | met |
| lock_time | at most 2.5 us | 1.9 us | slow_hot | extracted combiner | bench pll | met; 2.7 us in one of five mismatch samples of the earlier loop (lock-time-mismatch) |
| lock_time_powerup (the project's row) | at most 2.5 us | 2.4 us | slow_hot | extracted combiner | bench powerup | met |
| stimulus_locks_powerup (the project's row) | locked at every corner | 1 | all four | extracted combiner | bench powerup | met |
| tone_spacing | at most 20 kHz | 2.62 kHz | slow_cold | extracted combiner | bench pll | met |
| upper_side | 1 | 1 | all four | extracted combiner | bench pll | met |
| spur_2f2_f1 | at most -50 dBc | -68.2 dBc | fast_cold | extracted combiner | bench pll | met |
| spur_2f1_f2 | at most -50 dBc | -61.8 dBc | fast_cold | extracted combiner | bench pll | met |
| tone1_power | -32 to -28 dBm | -31.11 dBm (low), -29.36 dBm (high) | slow_hot, fast_cold | extracted combiner | bench pll | met |
| tone2_power | -32 to -28 dBm | -30.98 dBm (low), -29.22 dBm (high) | slow_hot, fast_cold | extracted combiner | bench pll | met |
| supply_power | at most 30 mW at typ | 17.0 mW | typ | extracted combiner | bench pll | met |
| spur_2f2_f1_stretch | at most -60 dBc | -68.2 dBc | fast_cold | extracted combiner | bench pll | stretch, met |
| spur_2f1_f2_stretch | at most -60 dBc | -61.8 dBc | fast_cold | extracted combiner | bench pll | stretch, met |
| combiner_im3 | at most -65 dBc | -75.6 dBc | slow_cold | extracted combiner | bench combiner | met |
| combiner_im3_mismatch | at most -65 dBc, 10 samples | -74.9 dBc | slow_cold | extracted combiner | bench combiner | met |
| combiner_cm (the project's row) | at most -64 dBc | -77.1 dBc | slow_hot | extracted combiner | bench combiner_cm | met |
| vco_fmin | at most 0.97 GHz | 0.9607 GHz | slow_hot | schematic | bench vco | met |
| vco_fmax | at least 1.03 GHz | 1.0348 GHz | fast_cold | schematic | bench vco | met; the drawn VCO is not built (vco-layout) |
| vco_startup | at most 200 ns | 43.9 ns | slow_cold | schematic | bench vco | met |
| phase_margin | at least 45 degrees | 49.1 degrees | slow_cold | schematic, loop gain on the varactor node behind the pin resistor | bench loop | met |
| combiner_im3_extracted (signoff/combiner.toml) | at most -65 dBc | -75.6 dBc | slow_cold | extracted combiner | bench combiner, signoff/combiner.toml | met; DRC clean and LVS matched |
| model_lock_time | at most 20% | 15.8% | slow_hot | model against transistors | bench pll | met; 15.4, 0.0 and 11.8% at typ, slow_cold and fast_cold |
| lockdet_bench | 0 failures | 0 | one corner | RTL around the model | bench lockdet | met |
| lockdet_reset | 0 unknown outputs | 0 | one corner | RTL and mapped netlist | bench lockdet | met |
| lockdet_route | 0 violations | 0 | slow and fast | routed lock detector | bench flow | met |
| lockdet_slack_slow, lockdet_slack_fast | at least 0 ns | 0.382 ns, 0.100 ns (hold) | slow, fast | routed lock detector | bench flow | met |

The pll figures per corner are given in the following table, with each line apart (meas/lines.py: each tank's sidebands in dBc against its tone, vctrl's ripple in mV), and the lock time from power-up of bench powerup.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| lock_time_us | 1.3 | 1.9 | 1.6 | 1.7 |
| valid_time_us | 1.70 | 2.00 | 1.90 | 1.60 |
| lock_time_us from power-up (bench powerup) | 1.6 | 2.4 | 1.9 | 2.0 |
| valid_time_us from power-up (bench powerup) | 2.00 | 2.40 | 2.30 | 2.00 |
| spacing_error_khz | 0.21 | 0.51 | 2.62 | 0.51 |
| tone1_dbm | -30.29 | -31.11 | -30.58 | -29.36 |
| tone2_dbm | -30.17 | -30.98 | -30.44 | -29.22 |
| spur_2f2_f1_dbc | -70.9 | -71.0 | -68.6 | -68.2 |
| spur_2f1_f2_dbc | -68.4 | -71.4 | -69.1 | -61.8 |
| tank2 at f2 -10, +10 MHz | -71.3, -71.2 | -76.5, -76.5 | -72.5, -72.1 | -69.7, -69.4 |
| tank1 at f1 -10, +10 MHz | -82.5, -82.6 | -79.1, -78.9 | -77.9, -77.9 | -75.6, -75.9 |
| tank2 at f2 -20 (on 2f1-f2), +20 MHz | -75.7, -79.6 | -81.0, -80.7 | -80.6, -91.7 | -61.4, -65.1 |
| tank1 at f1 -20, +20 MHz (on 2f2-f1) | -72.6, -80.6 | -84.5, -92.7 | -74.0, -83.4 | -61.1, -64.2 |
| vctrl ripple at 10, 20 MHz (mV) | 0.072, 0.067 | 0.068, 0.064 | 0.092, 0.086 | 0.070, 0.061 |
| supply_mw | 17.01 | 13.57 | 12.97 | 21.12 |
| sim_cpu_min, bench pll | 69.83 | 62.07 | 68.45 | 84.92 |
| sim_cpu_min, bench powerup | 56.38 | 50.34 | 55.96 | 75.79 |
| model lock time (us), model_lock_error_pct | 1.1, 15.38 | 1.6, 15.79 | 1.6, 0.00 | 1.9, 11.76 |

Lock time is read on a 100 ns grid of 200 ns windows. Since R, C1 and the bank ladder were resized (doc/failures.rst 1.22 to 1.24), the loop has settled well before the record, vctrl's ripple at 10 MHz is below 0.1 mV and tank2's sidebands at -+10 MHz are -69 dBc or lower. 2f1-f2 at fast_cold is set by the lines 20 MHz from each tone, which the integration step puts there (doc/failures.rst 1.13). The step and tolerance comparison of doc/corners.rst, section 4, and the mismatch runs of its section 5 were made on the earlier loop and have not been repeated. The filter's switch opens on two mirrored gate ramps, so the gear's hand-over moves the spacing by -14 kHz at most at typ, as in the model (doc/failures.rst 1.25); the model's lock time is within 15.8% at every corner. The acquisition at typ is plotted in doc/lock_typ.png, the acquisition from power-up in doc/powerup_typ.png and the output spectrum in doc/spectrum_typ.png, all from the run of section 6 (`python3 doc/plots.py --pll build/signoff/amatone/spec/pll/typ --powerup build/signoff/amatone/spec/powerup/typ lock powerup spectrum` in the clone).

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
| `make -j 3 release-phases CORNER=fast_cold` | bench powerup with the preset released 25, 50 and 75 ns after a rising edge of ref, on the rows of bench/release.toml (doc/corners.rst, section 1.2) |
| `make -j 2 crossings` | each block's shortest bench at the four crossings of bench/crossings.toml |
| `make model-lock`, `make model-phases`, `make model-spectrum`, `make model-step`, `make model-fault` | the loop model at `CORNER` on its block runs: lock time, ten release phases, a 20 us spectrum, a 10 mV step of vtune1, and the pump fault (doc/model.rst) |
| `make lockdet`, `make flow` | the lock detector's bench and reset test, and its ORFS flow |
| `make lockdet-cells` | the whole circuit with the lock detector as the kit's transistor-level cells, at `CORNER` |
| `make bench BENCH=lockdet_pfd CORNER=fast_cold` | the co-simulated lock detector behind the transistor PFD with fb locked, at 9 MHz and dead |
| `make -j 2 crossings-pll` | benches pll and powerup at the crossing slow_hot_high (ss, 1.32 V, 85 C, wcs passives) of bench/crossings.toml |
| `make -j 2 mismatch` | ten fixed-seed mismatch samples of the beat path and the pump at typ and slow_cold |

## 4. Blocks

Each block is one hand-written subcircuit in cells/, on sg13_lv devices with the kit's rppd and cap_cmim. All bias currents come from the pin ibias, which takes 100 uA and is split into six 25 uA outputs. The blocks are listed in the following table, with currents from the block benches at typ (vco, beatpath, combiner) and, for the pump and the bias, from their sizes.

| Block | File | Ports | Current at typ |
|---|---|---|---|
| vco | cells/vco.sp | vdd vss ibias vtune tankp tankn vddt | 3.0 mA each |
| mixer | cells/mixer.sp | vdd vss ibias lop lon rf ifp ifn | 0.52 mA |
| limiter | cells/limiter.sp | vdd vss ibias inp inn fb | 0.54 mA |
| pfd | cells/pfd.sp | vdd vss ref fb up upb dn dnb slipup slipdn miss | switching only |
| chargepump | cells/chargepump.sp | vdd vss ibias up upb dn dnb slipup slipdn out aid acq | 0.13 mA, 0.9 mA in slips |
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
| powerup | bench/powerup.tcl | bench pll from power-up: vdd and ibias ramp from zero in 20 ns, the preset follows the supply and is released at 0.2 us, and each tank is kicked by 1 uA for 1 ns at the end of the ramp; the same figures, without the loop model (rows lock_time_powerup and stimulus_locks_powerup, the project's own); `tclsh bench/powerup.tcl AFTER VIEW` releases the preset AFTER ns after a rising edge of ref, with the lock detector's view cells or cosim (bench/release.toml) |
| vco | bench/vco.sp | both VCOs with both loadings (real mixer, limiter and combiner) at the ends and the middle of the window 0.25 V to vdd - 0.25 V and at vdd; at the lock point placed on those points, Kvco, swing, vtune load, supply current and the largest gate-oxide voltage in each VCO; start-up from a 10 ns supply ramp against 90% of each tank's lock-point amplitude (1e6 ns when a tank misses it), and from a 10 us ramp of the supplies and the bias current |
| combiner | bench/combiner.sp | drives both inputs through 50 ohm, trims to -30 dBm a tone, IM3 from meas/spectrum.py, ten mismatch samples a corner |
| lockdet | bench/lockdet.tcl | the lock detector around the loop model (normal acquisition, a beat stuck at 9 MHz, a dead beat, the preset again after lock) and its reset test on the RTL and the mapped netlist, in Icarus, at one corner |
| flow | bench/flow.tcl | the stock ORFS flow of the lock detector at the slow and fast corners with a 5% derate: router violations and the worst slack of each corner |
| loop | bench/loop.tcl | estimates VCO2's lock point at 1.00 GHz on a staircase of vctrl, then runs VCO2 from rest 30 mV either side of the estimate and at the lock point they give, for the lock point, Kvco and the varactor capacitance; pump up and down currents across the tuning window, the filter's impedance with VCO2's pin resistor, and phase margin with the half-period delay in both gears |

signoff/combiner.toml judges the drawn combiner alone: DRC, LVS against cells/combiner.sp, and its IM3 row on the extraction. Four planted faults are patches in tests/faults/ that signoff applies to a copy: a wrong pump mirror ratio (caught by phase_margin; in the model it moves the lock time at typ from 1.1 to 1.0 us only, make model-fault, doc/model.rst), the VCO's fixed capacitors typed 875 um wide in place of 675 um (caught by vco_fmax), a missing via in the combiner's layout (caught by LVS), and miss sampled on the reference edge in the lock detector (caught by lockdet_bench).

Spacing and lock time come from meas/spacing.py (interpolated zero crossings, 200 ns windows sliding by 100 ns), tones and spurs from meas/spectrum.py (cubic resampling and a Blackman-Harris window). Both have pytest suites on synthetic cases in tests/cases/, and so have the model's parameter fits and record readers (model/fit.py, model/records.py, tests/test_model.py). meas/lines.py, which reads each tank's sidebands and vctrl's ripple lines from the run's records with the resampling and Blackman-Harris window of meas/spectrum.py, is tested on synthetic FM tanks and ripple (tests/test_lines.py). meas/tankmode.py, which reads a tank's difference at its tone and its common mode at twice the tone, is tested on synthetic tanks (tests/test_tankmode.py). layout/merge.py, which writes the extraction's parallel fingers as one instance each and leaves out dummies whose terminals share one net, is tested on a written netlist (tests/test_merge.py, tests/cases/merge_fingers.spice). The design benches beatpath (fb edges a beat cycle at 2, 10 and 120 MHz), gear (pump and filter around one slip) pulling (both VCOs open loop 10 MHz apart, vctrl through the loop filter), ripple (VCO2's pin current at its lock point at reltol 3e-5 and 1e-4, and the PFD's miss window against the static up pulse) and tuning (the nine-point tuning sweep of both VCOs) carry no locked row. Bench combiner_cm (bench/combiner_cm.tcl) carries the project's row combiner_cm in signoff/amatone.toml, at most -64 dBc at every corner. It trims both tanks of the tank fixture to 0.99 and 1.00 GHz, reads each tank's differential amplitude and its common mode at twice the tone with meas/tankmode.py, and then drives the extracted combiner as bench combiner does, with that common mode added to both sides of each input and the combiner's reference taken from the bias block as in the top level. The datasheet, with the figures of every corner and the curves, is doc/datasheet.rst. The crossings and mismatch runs are given in doc/corners.rst, the review's findings in doc/design_review.rst and the failures met on the way in doc/failures.rst.

The datasheet's plots (doc/lock_typ.png, doc/spectrum_typ.png and the others that doc/datasheet.rst shows) are generated by doc/plots.py from the run folders named at its top or on its command line (it needs matplotlib), and doc/combiner_layout.png by doc/layout_png.py from the drawn GDS.

## 6. Run time

The clean-clone run of `.ci/run` with empty HOME on this machine of eight cores at commit 859bbfc (log not committed) ended after 126.2 minutes (7570 s), over CI's 120 minute limit, with exit status 0, SIGNOFF PASS on signoff/amatone.toml and SIGNOFF PASS on signoff/combiner.toml: the rows of signoff/amatone.toml took 6861 s (25 of 25 met) and its three faults 694 s (all caught: vco_fmax 0.9394 to 0.9833 GHz with the VCO fault, phase margin 2.54 to 23.41 degrees with the pump fault, 10 failures of lockdet_bench with the logic fault), and signoff/combiner.toml ran beside them (its rows 133 s). The unit tests (90 passed) took 140 s beside the sign-off. For its first 68 minutes a development run of the whole circuit (the lock detector as transistor-level cells) shared the machine with it. Benches pll and powerup set the length. Bench pll took 69.83, 62.07, 68.45 and 84.92 minutes of ngspice analysis time at typ, slow_hot, slow_cold and fast_cold (sim_cpu_min), and bench powerup 56.38, 50.34, 55.96 and 75.79; signoff starts the powerup runs only once the shorter benches have left cores free, 37 to 39 minutes into the run here, and bench powerup at fast_cold ended about 115 minutes in, before the three faults. These are twice the CPU times of the clean-clone CI run at commit 8b945bf (34.00, 31.04, 33.02 and 42.00, and 27.44, 25.31, 27.03 and 35.65), which ended after 65.1 minutes with SIGNOFF PASS on both configurations, for the same work: bench powerup at fast_cold made 1,688,899 Newton iterations before the gear's hold was lengthened and 1,689,689 after it. Alone, a bench is within 12% of its earlier time (bench loop at typ, 5.7 against 5.09 minutes of CPU), so it is the machine's throughput with eight runs at once that has halved (doc/failures.rst, section 2). The submitted CI run of commit 1c7d9c0, the same work, was stopped by the limit. At fast_cold a fifth of the time points are rejected, since VCO1 sits at 0.8 V where the tanks' truncation error holds the step below 10 ps. Bench pll and the whole run stay over their targets as pll-run-time. The other benches a corner in the same run: bench loop 7.35, 6.29, 6.97 and 7.40 minutes of CPU (sim_cpu_min), bench combiner_cm 309, 396, 420 and 355 s of wall time (sim_elapsed_s). The clean-clone CI run at commit 5eb2633, of the circuit before the gear switch's gates were made to ramp together, ran alone on the machine and ended after 51.9 minutes, with bench pll at 28.07 to 34.43 minutes of CPU. make signoff prints a line every ten minutes naming the ngspice runs under way and their minutes.

The run is at reltol 1e-4. At 3e-5 its spurs are not a better figure: with the 10 ps step the integration step then puts lines of about -61 dBc 20 MHz from each tone, on the intermodulation products. On the circuit of commit 3388904, before the gear switch's gates were made to ramp together, 3e-5 read lock_time 1.6 against 1.9 us, tank2's own sidebands 8 dB lower and the spurs 5 and 8 dB higher, in 39.6 minutes of CPU (doc/corners.rst, section 4.1); on the earlier loop it took 1.5 to 1.9 times the CPU of 1e-4 (section 4 there, doc/failures.rst 1.13). A 20 ps step changes the spurs by 4 dB or more against a 5 ps run and is not used (doc/corners.rst, section 3). The trim of vtune1 runs 150 ns of both tanks a step with vtune1 driven through 10 ohm, where it ran 450 ns before; the earlier trim took 6.7 minutes a step at slow_cold. Bench combiner_cm runs two or three 200 ns runs of the tank fixture in its trim, then the combiner alone for 130 and 430 ns.
