combiner alone, two tones through 50 ohm, IM3 at -30 dBm per tone
* ---------------------------------------------------------------------------
* combiner.sp    two-tone drive, level trim and IM3 record
* ---------------------------------------------------------------------------

.param f1=0.99e9 f2=1.00e9
.param drive1=0.4 drive2=0.4

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------

* supply through the pin's 0.5 ohm and 1 nH
vsup    vsupply 0      {vdd}
rsup    vsupply vddl   0.5
lsup    vddl    vdd    1n

* reference current from its own source, so idd is the combiner's alone
vref    vrefsup 0      {vdd}
iref    vrefsup ibias  25u
rref    vrefsup ibias  1meg
cref    vrefsup ibias  1p

* ---------------------------------------------------------------------------
* Tanks
* ---------------------------------------------------------------------------
* Each tank side is a sine about vdd behind 50 ohm. The ac entries drive in1
* alone for the isolation run.

vin1p   src1p   0  dc {vdd} ac 0.5     sin({vdd} {drive1}  {f1})
vin1n   src1n   0  dc {vdd} ac 0.5 180 sin({vdd} {-drive1} {f1})
vin2p   src2p   0  dc {vdd}            sin({vdd} {drive2}  {f2})
vin2n   src2n   0  dc {vdd}            sin({vdd} {-drive2} {f2})

rs1p    src1p   in1p   50
rs1n    src1n   in1n   50
rs2p    src2p   in2p   50
rs2n    src2n   in2n   50

* ---------------------------------------------------------------------------
* Combiner into the 50 ohm load
* ---------------------------------------------------------------------------

xdut    vdd 0 ibias in1p in1n in2p in2n out combiner
rload   out     0      50

* tank lines, 200 um each, and the route to the rfout pad, 300 um, at 0.1 fF/um
cwin1p  in1p    0      20f
cwin1n  in1n    0      20f
cwin2p  in2p    0      20f
cwin2n  in2n    0      20f
cwout   out     0      30f

.control
set num_threads=1

* accuracy for spurs near -80 dBc
* The 10 ps step and tight tolerances put the floor near -140 dBc with
* resistors and capacitors in place of the combiner. At 5 ps, IM3 moved by
* 0.03 dB (typ).
option reltol=1e-5 abstol=1e-13 vntol=1e-7

* isolation from in1 to in2
* Load in2 with 200 ohm a side, the 400 ohm of a tank at a loaded Q of 8, so
* the voltage ratio equals the injected current against the drive current.
alter rs2p = 200
alter rs2n = 200
ac lin 3 0.98e9 1.02e9
let ratio = mag(v(in2p) - v(in2n)) / mag(v(in1p) - v(in1n))
let isolation_db = -db(vecmax(ratio))
print isolation_db
alter rs2p = 50
alter rs2n = 50

* level trim
* Run 100 ns at the nominal 0.8 V differential peak, one period of the
* spacing, so each tone's projection is free of the other. Then scale each
* drive by its own tone's error, once.
set f1 = 0.99e9
set f2 = 1.00e9
set nominal = 0.4
set target = 0.01
tran 10p 130n 30n 10p
linearize v(out)
let a1 = 2 * sqrt(mean(v(out) * cos(2*pi*$f1*time))^2 + mean(v(out) * sin(2*pi*$f1*time))^2)
let a2 = 2 * sqrt(mean(v(out) * cos(2*pi*$f2*time))^2 + mean(v(out) * sin(2*pi*$f2*time))^2)
let tone1_nominal_dbm = 10 * log10(a1^2 / 100 / 1e-3)
let tone2_nominal_dbm = 10 * log10(a2^2 / 100 / 1e-3)
print tone1_nominal_dbm tone2_nominal_dbm
let drive1_v = $nominal * $target / a1
let drive2_v = $nominal * $target / a2
print drive1_v drive2_v
set drive1 = "$&drive1_v"
set drive2 = "$&drive2_v"

* measured run
alterparam drive1 = $drive1
alterparam drive2 = $drive2
reset
tran 10p 430n 30n 10p
wrdata combiner_out.txt v(out)
let idd_avg = 0
meas tran idd_avg avg i(vsup) from=30n to=430n
let idd_ma = -idd_avg * 1000
print idd_ma
.endc

.end
