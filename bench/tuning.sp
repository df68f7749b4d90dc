tuning curves of VCO1 and VCO2 with both loadings
* ---------------------------------------------------------------------------
* tuning.sp    nine-point tuning sweep of VCO1 and VCO2
* ---------------------------------------------------------------------------

.include ../cells/coil.sp
.csparam vdd={vdd}

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
* As in bench vco, each oscillator on its own supply and the bias and the
* blocks on the tanks on a third, all at vdd from the operating point.

vsup1   vsrc1  0      {vdd}
rsup1   vsrc1  vddl1  0.5
lsup1   vddl1  vdd1   1n

vsup2   vsrc2  0      {vdd}
rsup2   vsrc2  vddl2  0.5
lsup2   vddl2  vdd2   1n

vsup3   vsrc3  0      {vdd}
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
* Through 10 ohm, as in the range runs of bench vco: the oscillation draws
* about 0.1 pC out of the varactor channels as it starts, which through the
* pin's 10 kohm would hold vtune some 25 mV high for 300 ns. The tuning curve
* has no DC current to depend on the source resistance.

vtune1  vtsrc1 0      0.6
rtune1  vtsrc1 vtune1 10

vtune2  vtsrc2 0      0.6
rtune2  vtsrc2 vtune2 10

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

vkick   kick   0      pulse(0 1 10n 1n 1n 5n 1)
ckick1  kick   tank1p 1f
ckick2  kick   tank2p 1f

.control
set num_threads=1
save tank1p tank1n tank2p tank2n

* ---------------------------------------------------------------------------
* Tuning sweep
* ---------------------------------------------------------------------------
* Nine points across the window 0.25 V to vdd - 0.25 V and one at vdd, each
* from the operating point, counted over 30 cycles from 110 ns.

let npoint = 10
let vsweep = vector(npoint) * 0
let fsweep1 = vector(npoint) * 0
let fsweep2 = vector(npoint) * 0
let vstep = (vdd - 0.5) / 8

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
* Range on the sweep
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
* Lock point on the sweep
* ---------------------------------------------------------------------------
* VCO1 at 0.99 GHz and VCO2 at 1.00 GHz, interpolated linearly. Where the
* tone lies outside the window the nearer end is taken.

let lock1_v = 0.25
let lock_v = 0.25
if fsweep1[npoint - 2] < 0.99
  let lock1_v = vsweep[npoint - 2]
end
if fsweep2[npoint - 2] < 1
  let lock_v = vsweep[npoint - 2]
end
let k = 0
while k < npoint - 2
  if fsweep1[k] <= 0.99
    if fsweep1[k + 1] > 0.99
      let lock1_v = vsweep[k] + (0.99 - fsweep1[k]) * vstep / (fsweep1[k + 1] - fsweep1[k])
    end
  end
  if fsweep2[k] <= 1
    if fsweep2[k + 1] > 1
      let lock_v = vsweep[k] + (1 - fsweep2[k]) * vstep / (fsweep2[k + 1] - fsweep2[k])
    end
  end
  let k = k + 1
end

echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
echo "f_vdd_ghz = $&f_vdd_ghz"
echo "lock1_v = $&lock1_v"
echo "lock_v = $&lock_v"
.endc
.end
