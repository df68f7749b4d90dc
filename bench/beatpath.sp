beatpath: mixer, ladder and limiter driven by both tanks
* ---------------------------------------------------------------------------
* beatpath.sp    fb edges per beat cycle from tank to limiter
* ---------------------------------------------------------------------------

.param fone=0.99g fbeat=10meg tone=0.4
.param ftwo={fone+fbeat}

* ---------------------------------------------------------------------------
* Drive
* ---------------------------------------------------------------------------

vsupm  vddm  0     {vdd}
vsupl  vddl  0     {vdd}

* bias references
ibmix  0     ibmix 25u
rbmix  ibmix 0     1meg
cbmix  ibmix 0     1p
iblim  0     iblim 25u
rblim  iblim 0     1meg
cblim  iblim 0     1p

* tank sides, each behind its 250 ohm parallel resistance
* The AC magnitudes serve the coupling run only, which drives one tank side.
vlop   lopt  0     dc {vdd} ac 1 sin({vdd}  {tone} {fone})
vlon   lont  0     dc {vdd} ac 0 sin({vdd} {-tone} {fone})
vrf    rft   0     dc {vdd} ac 0 sin({vdd}  {tone} {ftwo})
rlop   lopt  lop   250
rlon   lont  lon   250
rrf    rft   rf    250

* ---------------------------------------------------------------------------
* Beat path
* ---------------------------------------------------------------------------

xmix   vddm  0     ibmix lop lon rf ifp ifn  mixer
xlim   vddl  0     iblim ifp ifn fb          limiter

* PFD input and a 100 um route, estimated
cwfb   fb    0     10f

* ---------------------------------------------------------------------------
* Hysteresis ramp
* ---------------------------------------------------------------------------
* A second limiter on its own supply sees a slow differential ramp around the
* mixer output level, through about the ladder's output resistance.

vsuph  vddh  0     {vdd}
iblimh 0     iblimh 25u
rblimh iblimh 0    1meg
cblimh iblimh 0    1p

vramp  ramp  0     pwl(0 -60m 2u 60m 4u -60m)
bhp    hps   0     v=(v(ifp)+v(ifn)+v(ramp))/2
bhn    hns   0     v=(v(ifp)+v(ifn)-v(ramp))/2
rhp    hps   hp    10k
rhn    hns   hn    10k

xlimh  vddh  0     iblimh hp hn fbh          limiter

* same estimated load as fb
cwfbh  fbh   0     10f

.control
set num_threads=1
save v(vddl) v(lop) v(lon) v(rf) v(ifp) v(ifn) v(fb) i(vsupm) i(vsupl) v(vddh) v(hp) v(hn) v(fbh)

* ---------------------------------------------------------------------------
* Tank-to-tank coupling
* ---------------------------------------------------------------------------
* One tank side is driven at a time, a bound for the antiphase tank.

ac lin 1 0.99g 0.99g
let coupling_lo_rf_db = db(mag(v(rf))/mag(v(lop)))
print coupling_lo_rf_db
alter vlop acmag=0
alter vrf acmag=1
ac lin 1 1g 1g
let coupling_rf_lo_db = db(mag(v(lop))/mag(v(rf)))
print coupling_rf_lo_db

* ---------------------------------------------------------------------------
* 10 MHz beat
* ---------------------------------------------------------------------------
* Every tone is a harmonic of the beat, so sums over whole beat periods of the
* uniform 5 ps record give exact spectral lines.

alterparam fbeat=10meg
reset
tran 5p 600n 0 10p
linearize
let dt    = time[1]-time[0]
let i0    = floor(100n/dt+0.5)
let i1    = i0+floor(500n/dt+0.5)-1
let nw    = i1-i0+1
let t     = time[$&i0,$&i1]
let vd    = v(ifp)[$&i0,$&i1]-v(ifn)[$&i0,$&i1]
let vrfw  = v(rf)[$&i0,$&i1]
let vlod  = v(lop)[$&i0,$&i1]-v(lon)[$&i0,$&i1]
let vloc  = v(lop)[$&i0,$&i1]+v(lon)[$&i0,$&i1]

* spectral lines
let w     = 2*pi*10e6
let beat  = sqrt((2*mean(vd*cos(w*t)))^2+(2*mean(vd*sin(w*t)))^2)
let w     = 2*pi*0.99e9
let lo    = sqrt((2*mean(vd*cos(w*t)))^2+(2*mean(vd*sin(w*t)))^2)
let w     = 2*pi*1.99e9
let sumline = sqrt((2*mean(vd*cos(w*t)))^2+(2*mean(vd*sin(w*t)))^2)
let w     = 2*pi*0.99e9
let rff1  = sqrt((2*mean(vrfw*cos(w*t)))^2+(2*mean(vrfw*sin(w*t)))^2)
let w     = 2*pi*0.98e9
let rfim  = sqrt((2*mean(vrfw*cos(w*t)))^2+(2*mean(vrfw*sin(w*t)))^2)
let w     = 2*pi*1.0e9
let lof2  = sqrt((2*mean(vlod*cos(w*t)))^2+(2*mean(vlod*sin(w*t)))^2)
let locm  = sqrt((2*mean(vloc*cos(w*t)))^2+(2*mean(vloc*sin(w*t)))^2)/2
let beat_mvpk_10mhz   = 1000*beat
let lo_feedthrough_db = db(lo/beat)
let sum_db            = db(sumline/beat)
let rf_f1_dbc         = db(rff1/0.4)
let rf_2f1_f2_dbc     = db(rfim/0.4)
let lo_f2_dbc         = db(lof2/0.8)
let lo_f2_cm_dbc      = db(locm/0.4)

* fb edges against beat cycles
let thr   = mean(v(vddl))/2
let hi    = v(fb)[$&i0,$&i1] gt thr
let nm1   = nw-1
let nm2   = nw-2
let rise  = (hi[1,$&nm1]-hi[0,$&nm2]) gt 0.5
let extra_edges_10mhz = mean(rise)*length(rise)-5

* LO residual over 4 ns up to the first rising beat crossing, linear trend
* removed. The window ends at the crossing because the limiter trips a little
* later and its kickback through the input pair would count as residual.
let k     = vector(nm1)
let up    = (vd[0,$&nm2] lt 0)*(vd[1,$&nm1] ge 0)
let ic    = vecmin(up*k+(1-up)*1e12)
let ia    = ic-floor(4n/dt)
let ib    = ic
let tr    = t[$&ia,$&ib]-t[$&ic]
let vr    = vd[$&ia,$&ib]
let slope = (mean(tr*vr)-mean(tr)*mean(vr))/(mean(tr*tr)-mean(tr)^2)
let res   = vr-mean(vr)-slope*(tr-mean(tr))
let lo_residual_mvpp = 1000*(vecmax(res)-vecmin(res))

let idd_mixer_ma   = -1000*mean(i(vsupm)[$&i0,$&i1])
let idd_limiter_ma = -1000*mean(i(vsupl)[$&i0,$&i1])
let idd_ma         = idd_mixer_ma+idd_limiter_ma
print extra_edges_10mhz beat_mvpk_10mhz lo_residual_mvpp
print idd_ma idd_mixer_ma idd_limiter_ma
print lo_feedthrough_db sum_db rf_f1_dbc rf_2f1_f2_dbc lo_f2_dbc lo_f2_cm_dbc

* ---------------------------------------------------------------------------
* 120 MHz beat
* ---------------------------------------------------------------------------

alterparam fbeat=120meg
reset
tran 5p 200n 0 10p
linearize
let dt    = time[1]-time[0]
let i0    = floor(100n/dt+0.5)
let i1    = i0+floor(100n/dt+0.5)-1
let nw    = i1-i0+1
let t     = time[$&i0,$&i1]
let vd    = v(ifp)[$&i0,$&i1]-v(ifn)[$&i0,$&i1]
let w     = 2*pi*120e6
let beat  = sqrt((2*mean(vd*cos(w*t)))^2+(2*mean(vd*sin(w*t)))^2)
let beat_mvpk_120mhz = 1000*beat
let thr   = mean(v(vddl))/2
let hi    = v(fb)[$&i0,$&i1] gt thr
let nm1   = nw-1
let nm2   = nw-2
let rise  = (hi[1,$&nm1]-hi[0,$&nm2]) gt 0.5
let extra_edges_120mhz = mean(rise)*length(rise)-12
print extra_edges_120mhz beat_mvpk_120mhz

* ---------------------------------------------------------------------------
* 2 MHz beat
* ---------------------------------------------------------------------------

alterparam fbeat=2meg
reset
tran 5p 2.1u 0 10p
linearize
let dt    = time[1]-time[0]
let i0    = floor(100n/dt+0.5)
let i1    = i0+floor(2u/dt+0.5)-1
let nw    = i1-i0+1
let thr   = mean(v(vddl))/2
let hi    = v(fb)[$&i0,$&i1] gt thr
let nm1   = nw-1
let nm2   = nw-2
let rise  = (hi[1,$&nm1]-hi[0,$&nm2]) gt 0.5
let extra_edges_2mhz = mean(rise)*length(rise)-4
print extra_edges_2mhz

* ---------------------------------------------------------------------------
* Hysteresis
* ---------------------------------------------------------------------------
* Tones off. fbh rises on the upward ramp near 1 us and falls on the way down.

alterparam tone=0
reset
tran 1n 4u 0 2n
linearize
let n     = length(time)
let nm1   = n-1
let nm2   = n-2
let k     = vector(nm1)
let hi    = v(fbh) gt mean(v(vddh))/2
let dhi   = hi[1,$&nm1]-hi[0,$&nm2]
let late  = time[0,$&nm2] gt 0.2u
let rup   = (dhi gt 0.5)*late
let rdn   = (dhi lt -0.5)*late
let iup   = vecmin(rup*k+(1-rup)*1e12)
let idn   = vecmin(rdn*k+(1-rdn)*1e12)
let vin   = v(hp)-v(hn)
let trip_up_mv    = 1000*vin[$&iup]
let trip_down_mv  = 1000*vin[$&idn]
let hysteresis_mv = trip_up_mv-trip_down_mv
print hysteresis_mv trip_up_mv trip_down_mv
.endc

.end
