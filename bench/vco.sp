vco tuning range, start-up, Kvco, swing and vtune load of both loadings
* ---------------------------------------------------------------------------
* vco.sp    tuning range and lock-point run of VCO1 and VCO2
* ---------------------------------------------------------------------------

.include ../cells/coil.sp
.csparam vdd={vdd}

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
* Each oscillator has its own supply so that idd is one VCO's current. The
* bias and the blocks on the tanks share a third. The control block sets the
* pulses to a step from 0 V for the start-up run, to a 10 us ramp with iref
* ramping beside them for the slow start-up run, and to a constant vdd for
* the other runs, which then start from the operating point.

vsup1   vsrc1  0      pulse(0 {vdd} 0 10n 10n 1 2)
rsup1   vsrc1  vddl1  0.5
lsup1   vddl1  vdd1   1n

vsup2   vsrc2  0      pulse(0 {vdd} 0 10n 10n 1 2)
rsup2   vsrc2  vddl2  0.5
lsup2   vddl2  vdd2   1n

vsup3   vsrc3  0      pulse(0 {vdd} 0 10n 10n 1 2)
rsup3   vsrc3  vddl3  0.5
lsup3   vddl3  vdd3   1n

iref    vdd3   iref   pwl(0 100u 1 100u)
rref    vdd3   iref   1meg
cref    vdd3   iref   1p

* ib_pump is left open
xbias   vdd3   0      iref   ib_vco1 ib_vco2 ib_mixer ib_limiter ib_pump
+                     ib_combiner bias

* ---------------------------------------------------------------------------
* Control voltages
* ---------------------------------------------------------------------------
* Both through 10 kohm, the pin's source resistance. vstep adds 20 mV to VCO2
* at 150 ns of the lock-point run, for Kvco and the charge drawn by the vtune
* pin. The start-up runs hold it at 0.

vtune1  vtsrc1 0      0.6
rtune1  vtsrc1 vtune1 10k

vtune2  vtsrc2 0      0.6
vstep2  vtstep vtsrc2 pwl(0 0 150n 0 151n 20m)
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

* ---------------------------------------------------------------------------
* Step pacer
* ---------------------------------------------------------------------------
* Two 4.5 GHz sources in quadrature, each across its own capacitor and tied
* to nothing else. Once they start, their truncation error holds the step
* under 10 ps (9.6 ps at most and 6.5 ps on average in the slow start-up run
* at typ), so a run can take large steps until then. One tran has one max
* step, and the slow start-up run needs 10 ps only from the end of its ramp.
* A start from the operating point under the pacer crossed its level within
* 0.02 ns of one at a 10 ps max step (typ). Both sit at 0 V in the other runs.

vpace1  pace1  0      sin(0 1 4.5g 1)
cpace1  pace1  0      1p
vpace2  pace2  0      sin(0 1 4.5g 1 0 90)
cpace2  pace2  0      1p

.control
set num_threads=1
save tank1p tank1n tank2p tank2n vstep2#branch vsup2#branch
save xvco1.tail xvco1.vfix xvco1.vvar xvco2.tail xvco2.vfix xvco2.vvar
save xvco1.g1p xvco1.g1n xvco1.g2p xvco1.g2n xvco1.g3p xvco1.g3n xvco1.g4p xvco1.g4n
save xvco2.g1p xvco2.g1n xvco2.g2p xvco2.g2n xvco2.g3p xvco2.g3n xvco2.g4p xvco2.g4n

* ---------------------------------------------------------------------------
* Range points
* ---------------------------------------------------------------------------
* Both ends of the window 0.25 V to vdd - 0.25 V, its middle and vdd, each
* from the operating point at full supply. The oscillation draws about
* 0.1 pC out of the varactor channels as it starts, which through 10 kohm
* would hold vtune some 25 mV high for 300 ns, so these runs and the
* lock-point run drive vtune through 10 ohm. The tuning curve has no DC
* current to depend on the source resistance. Each frequency is counted over
* 20 cycles from 80 ns. The bank bias taps are still settling from the start
* there, and the count reads up to 0.35 MHz above that over 30 cycles from
* 110 ns (bench tuning, middle of the window, at the four corners). A tank
* under 0.1 V peak has not started, gets no count and reads 0 GHz.

alter rtune1 = 10
alter rtune2 = 10
alter @vsup1[pulse] = [ $&vdd $&vdd 0 10n 10n 1 2 ]
alter @vsup2[pulse] = [ $&vdd $&vdd 0 10n 10n 1 2 ]
alter @vsup3[pulse] = [ $&vdd $&vdd 0 10n 10n 1 2 ]

let npoint = 4
let vpoint = vector(npoint)
let vpoint[0] = 0.25
let vpoint[1] = vdd / 2
let vpoint[2] = vdd - 0.25
let vpoint[3] = vdd
let fpoint1 = vector(npoint) * 0
let fpoint2 = vector(npoint) * 0

* figures of the later runs, kept in the constant plot
let lock_v = 0
let kvco_mhz_v = 0
let swing_vpk = 0
let swing1_vpk = 0
let cvtune_pf = 0
let idd_ma = 0
let oxide1_v = 0
let oxide2_v = 0
let startup_ns = 1e6
let startup_ramp_ns = 1e6

let k = 0
while k < npoint
  let vnow = vpoint[k]
  alter vtune1 dc = vnow
  alter vtune2 dc = vnow
  tran 10p 105n 70n 10p

  let vd1 = v(tank1p) - v(tank1n)
  let vd2 = v(tank2p) - v(tank2n)
  let fnow1 = 0
  let top = 0
  meas tran top max vd1 from=80n to=105n
  if top > 0.1
    let ta = 0
    let tb = 0
    meas tran ta when vd1=0 rise=1 td=80n
    meas tran tb when vd1=0 rise=21 td=80n
    let fnow1 = 20 / (tb - ta) / 1e9
  end
  let fnow2 = 0
  let top = 0
  meas tran top max vd2 from=80n to=105n
  if top > 0.1
    let ta = 0
    let tb = 0
    meas tran ta when vd2=0 rise=1 td=80n
    meas tran tb when vd2=0 rise=21 td=80n
    let fnow2 = 20 / (tb - ta) / 1e9
  end

  let fpoint1[k] = fnow1
  let fpoint2[k] = fnow2
  echo "point vtune $&vnow V  vco1 $&fnow1 GHz  vco2 $&fnow2 GHz"
  destroy all
  let k = k + 1
end

* ---------------------------------------------------------------------------
* Range figures
* ---------------------------------------------------------------------------
* Lowest and highest of the three points inside the window, worse of the two
* loadings

let fmin1 = fpoint1[0]
let fmin2 = fpoint2[0]
let fmax1 = fpoint1[0]
let fmax2 = fpoint2[0]
let k = 1
while k < npoint - 1
  if fpoint1[k] < fmin1
    let fmin1 = fpoint1[k]
  end
  if fpoint2[k] < fmin2
    let fmin2 = fpoint2[k]
  end
  if fpoint1[k] > fmax1
    let fmax1 = fpoint1[k]
  end
  if fpoint2[k] > fmax2
    let fmax2 = fpoint2[k]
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
let f_vdd_ghz = fpoint1[npoint - 1]
if fpoint2[npoint - 1] > f_vdd_ghz
  let f_vdd_ghz = fpoint2[npoint - 1]
end

* ---------------------------------------------------------------------------
* Lock point
* ---------------------------------------------------------------------------
* vtune of each oscillator at its tone in the loop, VCO1 at 0.99 GHz and VCO2
* at 1.00 GHz, by bisection on the cubic through the four points. Where the
* tone lies outside the window the nearer end is taken.

let v0 = vpoint[0]
let v1 = vpoint[1]
let v2 = vpoint[2]
let v3 = vpoint[3]
let vlock1 = 0
let vlock = 0
foreach osc 1 2
  if $osc = 1
    let fp = fpoint1
    let target = 0.99
  else
    let fp = fpoint2
    let target = 1
  end
  let w0 = fp[0] / ((v0 - v1) * (v0 - v2) * (v0 - v3))
  let w1 = fp[1] / ((v1 - v0) * (v1 - v2) * (v1 - v3))
  let w2 = fp[2] / ((v2 - v0) * (v2 - v1) * (v2 - v3))
  let w3 = fp[3] / ((v3 - v0) * (v3 - v1) * (v3 - v2))
  let lo = v0
  let hi = v2
  let x = lo
  if fp[0] < target
    let x = hi
    if fp[2] > target
      let k = 0
      while k < 24
        let x = (lo + hi) / 2
        let px = w0 * (x - v1) * (x - v2) * (x - v3) + w1 * (x - v0) * (x - v2) * (x - v3) + w2 * (x - v0) * (x - v1) * (x - v3) + w3 * (x - v0) * (x - v1) * (x - v2)
        if px < target
          let lo = x
        else
          let hi = x
        end
        let k = k + 1
      end
    end
  end
  if $osc = 1
    let vlock1 = x
  else
    let vlock = x
  end
end
echo "lock point vtune1 $&vlock1 V  vtune2 $&vlock V"

* ---------------------------------------------------------------------------
* Lock-point run
* ---------------------------------------------------------------------------
* Both oscillators at their lock points, 10 MHz apart as in the loop, from
* the operating point. VCO2 gets the 20 mV step at 150 ns. Each frequency is
* counted over 50 cycles, half a period of the beat, over which the pulling
* between the tanks moves it by about 0.02 MHz. Both tanks drift down alike,
* by about 0.4 MHz between 100 and 300 ns, as their bank bias taps settle from
* the start, so VCO1, which takes no step, gives the drift that Kvco leaves
* out. Read without it, Kvco came out 226 MHz/V at typ with 100-cycle windows
* at 95 and 290 ns, and 219 to 231 with other windows.

alter vtune1 dc = vlock1
alter vtune2 dc = vlock
tran 10p 275n 0 10p

let vd1 = v(tank1p) - v(tank1n)
let vd2 = v(tank2p) - v(tank2n)

let top = 0
let bottom = 0
meas tran top max vd2 from=100n to=145n
meas tran bottom min vd2 from=100n to=145n
let swing_vpk[0] = (top - bottom) / 2
let top = 0
let bottom = 0
meas tran top max vd1 from=100n to=145n
meas tran bottom min vd1 from=100n to=145n
let swing1_vpk[0] = (top - bottom) / 2

* Kvco and the lock point's correction, with both tanks running
let lock_v[0] = vlock
let running = 1
if swing_vpk < 0.1
  let running = 0
end
if swing1_vpk < 0.1
  let running = 0
end
if running = 1

  * Kvco from the frequencies before and 70 ns after the step
  let ta = 0
  let tb = 0
  meas tran ta when vd2=0 rise=1 td=95n
  meas tran tb when vd2=0 rise=51 td=95n
  let f2before = 50 / (tb - ta)
  let ta = 0
  let tb = 0
  meas tran ta when vd2=0 rise=1 td=220n
  meas tran tb when vd2=0 rise=51 td=220n
  let f2after = 50 / (tb - ta)
  let ta = 0
  let tb = 0
  meas tran ta when vd1=0 rise=1 td=95n
  meas tran tb when vd1=0 rise=51 td=95n
  let f1before = 50 / (tb - ta)
  let ta = 0
  let tb = 0
  meas tran ta when vd1=0 rise=1 td=220n
  meas tran tb when vd1=0 rise=51 td=220n
  let f1after = 50 / (tb - ta)
  let kvco_mhz_v[0] = ((f2after - f2before) - (f1after - f1before)) / 0.02 / 1e6

  * VCO2's lock point, moved by its frequency before the step where it lies
  * inside the window. The cubic places it within 15 mV (against the
  * nine-point sweep of bench tuning at the four corners), and this within
  * 2 mV.
  if vlock > v0
    if vlock < v2
      let lock_v[0] = vlock + (1e9 - f2before) / (kvco_mhz_v * 1e6)
    end
  end
end

* charge into the vtune pin of VCO2 over 125 ns after the step
let charge = 0
meas tran charge integ i(vstep2) from=145n to=275n
let cvtune_pf[0] = abs(charge) / 0.02 * 1e12

* supply current of VCO2
let isupply = 0
meas tran isupply avg i(vsup2) from=100n to=145n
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
  meas tran peak max dv from=100n to=275n
  let worst = peak

  foreach side $tankp $tankn
    foreach node tail vfix
      let dv = abs(v($side) - v(xvco{$k}.$node))
      let peak = 0
      meas tran peak max dv from=100n to=275n
      if peak > worst
        let worst = peak
      end
    end
  end

  foreach gate g1p g1n g2p g2n g3p g3n g4p g4n
    let dv = abs(v(xvco{$k}.$gate) - v(xvco{$k}.vvar))
    let peak = 0
    meas tran peak max dv from=100n to=275n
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
* Start-up runs
* ---------------------------------------------------------------------------
* Run 0: supply ramp from 0 V in 10 ns, both oscillators at the lock point.
* Each tank must reach 90% of its amplitude in the lock-point run, a level
* that a tank which never starts cannot lower. A tank under 0.1 V peak in the
* lock-point run has not started. The start-up time is the failing value of
* 1e6 ns when a tank has not started or misses its level by 200 ns, the
* row's limit. The crossing is measured only once the tank is known to reach
* the level, since signoff voids the whole run on a failed meas.
*
* Run 1: supplies and iref ramp from 0 in 10 us, as a real supply comes up,
* and the kick comes at the end of the ramp. The tanks could ring up from
* about 0.5 V (a kick decayed at 0.48 V and grew at 0.54 V in constant-supply
* runs at typ, iref scaled alike), but the 5 ns step damps them, so they wait
* at the bias that the ramp leaves and start from the kick. Following the
* ring-up at 10 ps from 0.5 V on would take some 20 CPU minutes a corner
* (5.8 us at 2.2 ms a point, typ). The run judges the bias and the start from
* it, and reads later than a tank that rings up with the ramp would.
* The run ends 50 ns after the ramp, some 2.5 times the 15 to 20 ns that a
* start from the kick took at the four corners (this run). Both tanks must
* reach the same levels by then, or the start-up time is the failing value
* too.

alter rtune1 = 10k
alter rtune2 = 10k
alter @vstep2[pwl] = [ 0 0 1 0 ]

foreach run 0 1
  if $run = 0
    alter @vsup1[pulse] = [ 0 $&vdd 0 10n 10n 1 2 ]
    alter @vsup2[pulse] = [ 0 $&vdd 0 10n 10n 1 2 ]
    alter @vsup3[pulse] = [ 0 $&vdd 0 10n 10n 1 2 ]
    tran 10p 200n 0 10p
  else
    alter @vsup1[pulse] = [ 0 $&vdd 0 10u 10n 1 2 ]
    alter @vsup2[pulse] = [ 0 $&vdd 0 10u 10n 1 2 ]
    alter @vsup3[pulse] = [ 0 $&vdd 0 10u 10n 1 2 ]
    alter @iref[pwl] = [ 0 0 10u 100u ]
    alter @vkick[pulse] = [ 0 1 10u 1n 1n 5n 1 ]
    alter @vpace1[sin] = [ 0 1 4.5g 9.99u ]
    alter @vpace2[sin] = [ 0 1 4.5g 9.99u 0 90 ]
    tran 5n 10.05u 0 5n
  end

  let missed = 0
  let latest = 0
  foreach k 1 2
    set tankp = tank{$k}p
    set tankn = tank{$k}n
    let vd = v($tankp) - v($tankn)
    let swing = swing1_vpk
    if $k = 2
      let swing = swing_vpk
    end
    let level = 0.9 * swing
    let top = 0
    meas tran top max vd
    if swing < 0.1
      let missed = 1
    end
    if top < level
      let missed = 1
    end
    if missed = 0
      let tup = 0
      meas tran tup when vd=level cross=1
      if tup > latest
        let latest = tup
      end
    end
  end

  if missed = 0
    if $run = 0
      let startup_ns[0] = latest * 1e9
    else
      let startup_ramp_ns[0] = (latest - 10u) * 1e9
    end
  else
    let startup_ns[0] = 1e6
  end
end
rusage time

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
echo "f_vdd_ghz = $&f_vdd_ghz"
echo "startup_ns = $&startup_ns"
echo "startup_ramp_ns = $&startup_ramp_ns"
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
