* ---------------------------------------------------------------------------
* vco.sp    cross-coupled NMOS LC oscillator with staggered varactor banks
* ---------------------------------------------------------------------------
* The varactor gates are AC coupled to the tank and biased below vdd, in three
* banks spaced 0.2 to 0.25 V apart. Each bank's C-V step then falls at its own
* vtune, so the tuning curve is close to linear across the window and flat
* above it. With the gates straight on the tank the step would sit at the top
* of the window and VCO2 would run far above f1 at vctrl = vdd.
*
* The fixed capacitance is part MIM and part inverted NMOS. The two move in
* opposite directions between the slow and fast corners, so the top of the
* tuning curve holds still (bench vco with the real loads, f_vdd_ghz 1.080 to
* 1.085 over typ, slow_hot, slow_cold and fast_cold).

.subckt vco vdd vss ibias vtune tankp tankn

* ---------------------------------------------------------------------------
* Tail
* ---------------------------------------------------------------------------

* 25 uA reference, 104 units to the tail for 2.6 mA
xmref   ibias  ibias  vss    vss  sg13_lv_nmos w=2u   l=1u    ng=2
xmtail  tail   ibias  vss    vss  sg13_lv_nmos w=208u l=1u    ng=208

* ---------------------------------------------------------------------------
* Cross-coupled pair
* ---------------------------------------------------------------------------

* wide for a start-up loop gain of 2.5 at slow_hot with gds counted
xm1     tankp  tankn  tail   vss  sg13_lv_nmos w=120u l=0.13u ng=60
xm2     tankn  tankp  tail   vss  sg13_lv_nmos w=120u l=0.13u ng=60

* tank routes to the coil pads, 300 um each
cwtankp tankp  vss    30f
cwtankn tankn  vss    30f

* ---------------------------------------------------------------------------
* Fixed capacitance
* ---------------------------------------------------------------------------

* MIM, 1.5 pF a side
xcfp    tankp  vss    cap_cmim w=32u l=32u
xcfn    tankn  vss    cap_cmim w=32u l=32u

* inverted NMOS, 2.7 pF a side
xmcp    vss    tankp  vss    vss  sg13_lv_nmos w=420u l=0.5u  ng=84
xmcn    vss    tankn  vss    vss  sg13_lv_nmos w=420u l=0.5u  ng=84

* ---------------------------------------------------------------------------
* Varactor gate bias
* ---------------------------------------------------------------------------
* Ladder taps at 0.83 and 0.63 of vdd, 100 uA. Bank 1 returns to vdd itself.

xrla    vdd    vbias2 vss    rppd w=0.5u l=3.85u b=0
xrlb    vbias2 vbias3 vss    rppd w=0.5u l=4.8u  b=0
xrlc    vbias3 vss    vss    rppd w=0.5u l=14.4u b=0
xcb2    vbias2 vss    cap_cmim w=36u l=36u
xcb3    vbias3 vss    cap_cmim w=36u l=36u

* ---------------------------------------------------------------------------
* Varactor banks
* ---------------------------------------------------------------------------
* The source-drain node of each bank is a virtual ground for the tank, so
* xriso carries only the common-mode ripple and isolates the banks from vctrl.

xriso   vtune  vvar   vss    rppd w=0.5u l=4.8u b=0

* bank 1, gates at vdd
xcc1p   tankp  g1p    cap_cmim w=42u l=42u
xcc1n   tankn  g1n    cap_cmim w=42u l=42u
xrg1p   g1p    vdd    vss    rppd w=0.5u l=10u b=0
xrg1n   g1n    vdd    vss    rppd w=0.5u l=10u b=0
xmv1p   vvar   g1p    vvar   vss  sg13_lv_nmos w=220u l=0.5u  ng=44
xmv1n   vvar   g1n    vvar   vss  sg13_lv_nmos w=220u l=0.5u  ng=44

* bank 2, gates 0.2 V below vdd
xcc2p   tankp  g2p    cap_cmim w=42u l=42u
xcc2n   tankn  g2n    cap_cmim w=42u l=42u
xrg2p   g2p    vbias2 vss    rppd w=0.5u l=10u b=0
xrg2n   g2n    vbias2 vss    rppd w=0.5u l=10u b=0
xmv2p   vvar   g2p    vvar   vss  sg13_lv_nmos w=220u l=0.5u  ng=44
xmv2n   vvar   g2n    vvar   vss  sg13_lv_nmos w=220u l=0.5u  ng=44

* bank 3, gates 0.45 V below vdd
xcc3p   tankp  g3p    cap_cmim w=42u l=42u
xcc3n   tankn  g3n    cap_cmim w=42u l=42u
xrg3p   g3p    vbias3 vss    rppd w=0.5u l=10u b=0
xrg3n   g3n    vbias3 vss    rppd w=0.5u l=10u b=0
xmv3p   vvar   g3p    vvar   vss  sg13_lv_nmos w=220u l=0.5u  ng=44
xmv3n   vvar   g3n    vvar   vss  sg13_lv_nmos w=220u l=0.5u  ng=44

.ends vco
