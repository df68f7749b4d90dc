vco tuning range, start-up, Kvco, swing and vtune load of both loadings
* ---------------------------------------------------------------------------
* vco.sp    tuning sweep and lock-point run of VCO1 and VCO2
* ---------------------------------------------------------------------------

.include ../cells/coil.sp
.csparam vdd={vdd}

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
* Each oscillator has its own supply so that idd is one VCO's current. The
* bias and the blocks on the tanks share a third. The control block sets the
* pulses to a step from 0 V for the start-up run, and to a constant vdd for
* the sweep, which then starts from the operating point.

vsup1   vsrc1  0      pulse(0 {vdd} 0 10n 10n 1 2)
rsup1   vsrc1  vddl1  0.5
lsup1   vddl1  vdd1   1n

vsup2   vsrc2  0      pulse(0 {vdd} 0 10n 10n 1 2)
rsup2   vsrc2  vddl2  0.5
lsup2   vddl2  vdd2   1n

vsup3   vsrc3  0      pulse(0 {vdd} 0 10n 10n 1 2)
rsup3   vsrc3  vddl3  0.5
lsup3   vddl3  vdd3   1n

iref    vdd3   iref   100u
rref    vdd3   iref   1meg
cref    vdd3   iref   1p

* ib_pump is left open
xbias   vdd3   0      iref   ib_vco1 ib_vco2 ib_mixer ib_limiter ib_pump
+                     ib_combiner bias

* ---------------------------------------------------------------------------
* Control voltages
* ---------------------------------------------------------------------------
* Both through 10 kohm, the pin's source resistance. vstep adds 20 mV to VCO2 at 200 ns of the lock-point
* run, for Kvco and the charge drawn by the vtune pin.

vtune1  vtsrc1 0      0.6
rtune1  vtsrc1 vtune1 10k

vtune2  vtsrc2 0      0.6
vstep2  vtstep vtsrc2 pwl(0 0 200n 0 201n 20m)
rtune2  vtstep vtune2 10k

* ---------------------------------------------------------------------------
* Oscillators
* ---------------------------------------------------------------------------

xvco1   vdd1   0      ib_vco1 vtune1 tank1p tank1n vddt1 vco
xcoil1  tank1p tank1n vddt1  coil

xvco2   vdd2   0      ib_vco2 vtune2 tank2p tank2n vddt2 vco
xcoil2  tank2p tank2n vddt2  coil

* ---------------------------------------------------------------------------
* Tank loads
* ---------------------------------------------------------------------------
* As at the top level. VCO1 drives the LO pair and in1p/in1n, VCO2 the RF tap
* on tank2p alone and in2p/in2n.

xmix    vdd3   0      ib_mixer    tank1p tank1n tank2p ifp    ifn    mixer
xlim    vdd3   0      ib_limiter  ifp    ifn    fb                   limiter
xcomb   vdd3   0      ib_combiner tank1p tank1n tank2p tank2n rfout  combiner

* tank lines to the combiner, 200 um each, and the route to the rfout pad,
* 300 um, at 0.1 fF/um
cwt1p   tank1p 0      20f
cwt1n   tank1n 0      20f
cwt2p   tank2p 0      20f
cwt2n   tank2n 0      20f
cwout   rfout  0      30f

* PFD input, estimated
cfb     fb     0      10f

rload   rfout  0      50

* ---------------------------------------------------------------------------
* Start-up kick
* ---------------------------------------------------------------------------
* A 1 fF coupling of a 1 V edge puts about 0.2 mV on each tank, some ten
* times the tank's thermal noise, so the start-up time reads a few ns short.

vkick   kick   0      pulse(0 1 10n 1n 1n 5n 1)
ckick1  kick   tank1p 1f
ckick2  kick   tank2p 1f

.control
set num_threads=1
save tank1p tank1n tank2p tank2n vstep2#branch vsup2#branch
save xvco1.tail xvco1.vfix xvco1.vvar xvco2.tail xvco2.vfix xvco2.vvar
save xvco1.g1p xvco1.g1n xvco1.g2p xvco1.g2n xvco1.g3p xvco1.g3n xvco1.g4p xvco1.g4n
save xvco2.g1p xvco2.g1n xvco2.g2p xvco2.g2n xvco2.g3p xvco2.g3n xvco2.g4p xvco2.g4n

* ---------------------------------------------------------------------------
* Tuning sweep
* ---------------------------------------------------------------------------
* Nine points across the window 0.25 V to vdd - 0.25 V and one at vdd, each
* from the operating point at full supply. The oscillation draws about 0.1 pC
* out of the varactor channels as it starts, which through 10 kohm would hold
* vtune some 25 mV high for 300 ns. The sweep and the lock-point run therefore
* drive vtune through 10 ohm. The tuning curve has no DC current to depend on
* the source resistance.

alter rtune1 = 10
alter rtune2 = 10
alter @vsup1[pulse] = [ $&vdd $&vdd 0 10n 10n 1 2 ]
alter @vsup2[pulse] = [ $&vdd $&vdd 0 10n 10n 1 2 ]
alter @vsup3[pulse] = [ $&vdd $&vdd 0 10n 10n 1 2 ]

let npoint = 10
let vsweep = vector(npoint) * 0
let fsweep1 = vector(npoint) * 0
let fsweep2 = vector(npoint) * 0
let vstep = (vdd - 0.5) / 8

* figures of the later runs, kept in the constant plot
let kvco_mhz_v = 0
let swing_vpk = 0
let swing1_vpk = 0
let cvtune_pf = 0
let idd_ma = 0
let oxide1_v = 0
let oxide2_v = 0

let k = 0
while k < npoint
  let vnow = 0.25 + k * vstep
  if k = npoint - 1
    let vnow = vdd
  end
  alter vtune1 dc = vnow
  alter vtune2 dc = vnow
  tran 10p 150n 100n 10p

  let vd1 = v(tank1p) - v(tank1n)
  let vd2 = v(tank2p) - v(tank2n)
  let ta = 0
  let tb = 0
  meas tran ta when vd1=0 rise=1 td=110n
  meas tran tb when vd1=0 rise=31 td=110n
  let fnow1 = 30 / (tb - ta) / 1e9
  let ta = 0
  let tb = 0
  meas tran ta when vd2=0 rise=1 td=110n
  meas tran tb when vd2=0 rise=31 td=110n
  let fnow2 = 30 / (tb - ta) / 1e9

  let vsweep[k] = vnow
  let fsweep1[k] = fnow1
  let fsweep2[k] = fnow2
  echo "sweep vtune $&vnow V  vco1 $&fnow1 GHz  vco2 $&fnow2 GHz"
  destroy all
  let k = k + 1
end

* ---------------------------------------------------------------------------
* Range figures
* ---------------------------------------------------------------------------

let fmin1 = fsweep1[0]
let fmin2 = fsweep2[0]
let fmax1 = fsweep1[0]
let fmax2 = fsweep2[0]
let k = 1
while k < npoint - 1
  if fsweep1[k] < fmin1
    let fmin1 = fsweep1[k]
  end
  if fsweep2[k] < fmin2
    let fmin2 = fsweep2[k]
  end
  if fsweep1[k] > fmax1
    let fmax1 = fsweep1[k]
  end
  if fsweep2[k] > fmax2
    let fmax2 = fsweep2[k]
  end
  let k = k + 1
end

let fmin_ghz = fmin1
if fmin2 > fmin1
  let fmin_ghz = fmin2
end
let fmax_ghz = fmax1
if fmax2 < fmax1
  let fmax_ghz = fmax2
end
let f_vdd_ghz = fsweep1[npoint - 1]
if fsweep2[npoint - 1] > f_vdd_ghz
  let f_vdd_ghz = fsweep2[npoint - 1]
end

* ---------------------------------------------------------------------------
* Lock point
* ---------------------------------------------------------------------------
* vtune of each oscillator at its tone in the loop, VCO1 at 0.99 GHz and VCO2
* at 1.00 GHz, interpolated on the sweep. Where the tone lies outside the
* window the nearer end is taken.

let vlock1 = 0.25
let vlock = 0.25
if fsweep1[npoint - 2] < 0.99
  let vlock1 = vsweep[npoint - 2]
end
if fsweep2[npoint - 2] < 1
  let vlock = vsweep[npoint - 2]
end
let k = 0
while k < npoint - 2
  if fsweep1[k] <= 0.99
    if fsweep1[k + 1] > 0.99
      let vlock1 = vsweep[k] + (0.99 - fsweep1[k]) * vstep / (fsweep1[k + 1] - fsweep1[k])
    end
  end
  if fsweep2[k] <= 1
    if fsweep2[k + 1] > 1
      let vlock = vsweep[k] + (1 - fsweep2[k]) * vstep / (fsweep2[k + 1] - fsweep2[k])
    end
  end
  let k = k + 1
end
let lock_v = vlock
echo "lock point vtune1 $&vlock1 V  vtune2 $&vlock V"

* ---------------------------------------------------------------------------
* Lock-point run
* ---------------------------------------------------------------------------
* Both oscillators at their lock points, 10 MHz apart as in the loop, from
* the operating point. VCO2 gets the 20 mV step at 200 ns. Each frequency is
* counted over 100 cycles, one period of the beat, so that the pulling
* between the tanks averages out of Kvco.

alter vtune1 dc = vlock1
alter vtune2 dc = vlock
tran 10p 400n 0 10p

let vd1 = v(tank1p) - v(tank1n)
let vd2 = v(tank2p) - v(tank2n)

let top = 0
let bottom = 0
meas tran top max vd2 from=100n to=195n
meas tran bottom min vd2 from=100n to=195n
let swing_vpk[0] = (top - bottom) / 2
let top = 0
let bottom = 0
meas tran top max vd1 from=100n to=195n
meas tran bottom min vd1 from=100n to=195n
let swing1_vpk[0] = (top - bottom) / 2

* Kvco from the frequency before and after the step
let ta = 0
let tb = 0
meas tran ta when vd2=0 rise=1 td=95n
meas tran tb when vd2=0 rise=101 td=95n
let fbefore = 100 / (tb - ta)
let ta = 0
let tb = 0
meas tran ta when vd2=0 rise=1 td=290n
meas tran tb when vd2=0 rise=101 td=290n
let fafter = 100 / (tb - ta)
let kvco_mhz_v[0] = (fafter - fbefore) / 0.02 / 1e6

* charge into the vtune pin of VCO2 over the step
let charge = 0
meas tran charge integ i(vstep2) from=195n to=395n
let cvtune_pf[0] = abs(charge) / 0.02 * 1e12

* supply current of VCO2
let isupply = 0
meas tran isupply avg i(vsup2) from=100n to=195n
let idd_ma[0] = abs(isupply) * 1e3

* gate oxide
* The SG13G2 Process Specification (Rev. 1.2), sections 2.1 and 2.2, rates
* the sg13_lv devices for VGS of at most 1.65 V. Each figure is the largest
* gate-to-source or gate-to-drain voltage of the cross-coupled pair, the fixed
* capacitors and the varactors of one oscillator over the settled run.

foreach k 1 2
  set tankp = tank{$k}p
  set tankn = tank{$k}n

  let dv = abs(v($tankp) - v($tankn))
  let peak = 0
  meas tran peak max dv from=100n to=400n
  let worst = peak

  foreach side $tankp $tankn
    foreach node tail vfix
      let dv = abs(v($side) - v(xvco{$k}.$node))
      let peak = 0
      meas tran peak max dv from=100n to=400n
      if peak > worst
        let worst = peak
      end
    end
  end

  foreach gate g1p g1n g2p g2n g3p g3n g4p g4n
    let dv = abs(v(xvco{$k}.$gate) - v(xvco{$k}.vvar))
    let peak = 0
    meas tran peak max dv from=100n to=400n
    if peak > worst
      let worst = peak
    end
  end

  if $k = 1
    let oxide1_v[0] = worst
  else
    let oxide2_v[0] = worst
  end
end

* ---------------------------------------------------------------------------
* Start-up run
* ---------------------------------------------------------------------------
* Supply ramp from 0 V in 10 ns, both oscillators at the lock point. The
* settled amplitude is taken at 150 to 200 ns.

alter rtune1 = 10k
alter rtune2 = 10k
alter @vsup1[pulse] = [ 0 $&vdd 0 10n 10n 1 2 ]
alter @vsup2[pulse] = [ 0 $&vdd 0 10n 10n 1 2 ]
alter @vsup3[pulse] = [ 0 $&vdd 0 10n 10n 1 2 ]
tran 10p 200n 0 10p

let vd1 = v(tank1p) - v(tank1n)
let vd2 = v(tank2p) - v(tank2n)

let top = 0
let bottom = 0
meas tran top max vd1 from=150n to=200n
meas tran bottom min vd1 from=150n to=200n
let level = 0.45 * (top - bottom)
let tup1 = 0
meas tran tup1 when vd1=level cross=1
let top = 0
let bottom = 0
meas tran top max vd2 from=150n to=200n
meas tran bottom min vd2 from=150n to=200n
let level = 0.45 * (top - bottom)
let tup2 = 0
meas tran tup2 when vd2=level cross=1
let startup_ns = tup1 * 1e9
if tup2 > tup1
  let startup_ns = tup2 * 1e9
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
echo "f_vdd_ghz = $&f_vdd_ghz"
echo "startup_ns = $&startup_ns"
echo "kvco_mhz_v = $&kvco_mhz_v"
echo "swing_vpk = $&swing_vpk"
echo "swing1_vpk = $&swing1_vpk"
echo "lock_v = $&lock_v"
echo "cvtune_pf = $&cvtune_pf"
echo "idd_ma = $&idd_ma"
echo "oxide1_v = $&oxide1_v"
echo "oxide2_v = $&oxide2_v"
.endc
.end
