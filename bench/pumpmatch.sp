pumpmatch: up and down current of the pump at the lock point, both gears
* ---------------------------------------------------------------------------
* pumpmatch.sp    pump current match and static phase offset
* ---------------------------------------------------------------------------

.csparam vdd={vdd}

* lock point of vctrl from bench loop, 0.6 V at typ and 0.46 V at slow_cold
.param vlock={vdd > 1.14 ? 0.6 : 0.46}

* ---------------------------------------------------------------------------
* Pump and filter under test
* ---------------------------------------------------------------------------

vsup    vdd     0       {vdd}

iref    vdd     ib      25u
rref    vdd     ib      1meg
cref    vdd     ib      1p

vup     up      0       0
vupb    upb     0       {vdd}
vdn     dn      0       0
vdnb    dnb     0       {vdd}
vsu     su      0       0
vsd     sd      0       0
vpre    pre     0       0

* acq is overdriven through 100 ohm, since the gear timer holds it low when
* no slip comes
vacq    acqs    0       0
racq    acqs    acq     100

xcp     vdd 0 ib up upb dn dnb su sd vctrl aid acq gear chargepump
xlf     vdd 0 pre vctrl aid acq gear loopfilter

vhold   hold    0       {vlock}
rhold   hold    vctrl   1

* ---------------------------------------------------------------------------
* Reset pulse
* ---------------------------------------------------------------------------
* A PFD of its own sees ref and fb edges that coincide, and drives the
* switch gates of a second pump, so the pulse carries the real load.

vrefs   refs    0       pulse(0 {vdd} 0.3n 1n 1n 49n 100n)
rrefs   refs    ref     50
vfbs    fbs     0       pulse(0 {vdd} 0.3n 1n 1n 49n 100n)
rfbs    fbs     fb      500

xpfd    vdd 0 ref fb pup pupb pdn pdnb psu psd miss pfd
cwmiss  miss    0       5f

irefl   vdd     ibl     25u
rrefl   vdd     ibl     1meg
crefl   vdd     ibl     1p
vholdl  holdl   0       {vlock}
rholdl  holdl   vctrll  1
vacql   acql    0       0
vprel   prel    0       0
xcpl    vdd 0 ibl pup pupb pdn pdnb psu psd vctrll aidl acql gearl chargepump
xlfl    vdd 0 prel vctrll aidl acql gearl loopfilter

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Reset pulse width
* ---------------------------------------------------------------------------
* Second aligned comparison, at 150.3 ns

save pup pdn vhold#branch
tran 10p 200n 0 10p
let half = vdd / 2
meas tran tur when v(pup)=half rise=1 td=148n
meas tran tuf when v(pup)=half fall=1 td=148n
meas tran tdr when v(pdn)=half rise=1 td=148n
meas tran tdf when v(pdn)=half fall=1 td=148n
let reset_ns = 1e9 * ((tuf - tur) + (tdf - tdr)) / 2
print reset_ns

* The width is kept as a variable because each op below opens a new plot
* that no longer sees the vectors of the transient.
set pulse = "$&reset_ns"

* ---------------------------------------------------------------------------
* Currents, quiet gear then 40 uA gear
* ---------------------------------------------------------------------------

foreach step 0 1
  if $step > 0
    alter vacq dc=$&vdd
  end

  alter vdn dc=0
  alter vdnb dc=$&vdd
  alter vup dc=$&vdd
  alter vupb dc=0
  op
  let iup = i(vhold)
  set source = "$&iup"

  alter vup dc=0
  alter vupb dc=$&vdd
  alter vdn dc=$&vdd
  alter vdnb dc=0
  op
  let iup = $source
  let idn = -i(vhold)
  let icp = (iup + idn) / 2
  let iup_ua = iup * 1e6
  let idn_ua = idn * 1e6
  let mismatch_pct = 100 * (iup - idn) / icp
  let offset_ns = (iup - idn) * $pulse / icp

  if $step > 0
    echo "gear_iup_ua = $&iup_ua"
    echo "gear_idn_ua = $&idn_ua"
    echo "gear_mismatch_pct = $&mismatch_pct"
    echo "gear_offset_ns = $&offset_ns"
  else
    echo "quiet_iup_ua = $&iup_ua"
    echo "quiet_idn_ua = $&idn_ua"
    echo "quiet_mismatch_pct = $&mismatch_pct"
    echo "quiet_offset_ns = $&offset_ns"
  end
end
.endc

.end
