* ---------------------------------------------------------------------------
* loopfilter.sp    R-C1-C2 loop filter with gear switch and preset
* ---------------------------------------------------------------------------

.subckt loopfilter vdd vss preset vctrl aid acq gear

* R = 3 kohm, about 0.7 kohm while acq is high
xr1   vctrl  rmid vss rppd w=1u l=1.6u b=0                  ; 0.5 kohm
xr2   rmid   aid  vss rppd w=1u l=9.35u b=0                 ; 2.5 kohm
xtgn  rmid   gear  aid  vss sg13_lv_nmos w=40u l=0.13u ng=8 ; 200 ohm at slow_cold and 0.45 V, where the pmos is off
xtgp  rmid   gearb aid  vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; equal to the nmos, so their gates' feedthrough cancels

* gear gate drive
* The switch turns on within a nanosecond, ahead of the pump. It turns off
* on two mirrored ramps of 6 to 17 ns (90 to 10%), gear falling through a
* weak nmos and gearb rising through a weak pmos, both started by the same
* sharp edge.
* While either half conducts, the charge of the gates goes through it into
* C1; once both are off, what is left of the two swings is equal and
* opposite on rmid. Were gearb to rise after gear had fallen, the pmos's
* swing would land on rmid alone: about 1 mV on vctrl for 40 ns, a phase
* kick of 0.006 cycles at the hand-over at typ. The pump takes gear as its
* own enable.
xia   vdd    vss  acq     acqb  lf_inv
xib   vdd    vss  acqb    acqd  lf_inv                      ; sharp copy of acq
xsa   vdd    vss  acqb    gear  lf_rise
xsb   vdd    vss  acqd    gearb lf_fall

* C1 = 400 pF. Nearly all of C2 sits inside VCO2, behind its 2.5 kohm pin
* resistor (xcvar, 10 pF, with about 4.6 pF of varactors), so that the pump's
* ripple is filtered before the banks. xc2 only holds the pump's output.
* The pin's pole near 4.4 MHz lags the varactors behind vctrl by 8 to 11
* degrees at the crossover. R and C1 are sized for the margin with it
* counted: the zero near 0.13 MHz, the crossover near 0.55 MHz at 5 uA,
* 49 to 51 degrees (bench loop on vvar). The low R also keeps the pump's
* ripple on vctrl small.
xc1   aid    vss  cap_cmim w=516u l=516u                   ; 400 pF
xc2   vctrl  vss  cap_cmim w=18.2u l=18.2u                  ; 0.5 pF

* preset holds both nodes at vdd
xip   vdd    vss  preset  presetb lf_inv
xps1  vctrl  presetb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xps2  aid    presetb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; carries the aid pump while held

.ends loopfilter

* fast rising, slow falling output
.subckt lf_rise vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.15u l=4u    ng=1
.ends lf_rise

* fast falling, slow rising output, the mirror of lf_rise into the pmos's gate
.subckt lf_fall vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=0.9u l=4u    ng=1                ; six times lf_rise's nmos, ramps matched at typ
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends lf_fall

.subckt lf_inv vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends lf_inv
