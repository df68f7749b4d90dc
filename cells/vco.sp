* ---------------------------------------------------------------------------
* vco.sp    cross-coupled NMOS LC oscillator with staggered varactor banks
* ---------------------------------------------------------------------------
* The tank sits at its supply vddt, a few mV below vdd, and swings about
* 0.4 V either side, so its peak is near 1.75 V at 1.32 V. No gate on the
* tank may see that against vss, because the SG13G2 Process Specification
* (Rev. 1.2, sections 2.1 and 2.2) rates the sg13_lv devices for VGS of at
* most 1.65 V. The fixed capacitors therefore return to vfix, two NMOS diode
* drops below vddt, and the varactor gates are AC coupled and biased at or
* below vddt.
*
* The banks are biased at fixed offsets below vddt from a 100 uA ladder, so
* the tuning curve follows vddt - vtune and Kvco does not scale with the
* supply.
* All of the fixed capacitance is inverted NMOS, because MIM and gate oxide
* move the same way at the crossings of process and passives. The vfix drop
* tracks twice the NMOS threshold, so at ff the fixed capacitors dip toward
* depletion at the trough of the swing, which cancels part of their thinner
* oxide.

.subckt vco vdd vss ibias vtune tankp tankn vddt

* ---------------------------------------------------------------------------
* Tank supply
* ---------------------------------------------------------------------------
* The coil's centre tap and every vdd-referenced node of the oscillator sit on
* vddt, fed from vdd through 5 ohm and held by 100 pF. The tank's common mode
* carries about 2 mA at twice the tone. On a shared vdd each tank then sees
* the other's second harmonic, which mixes with its own and moves both tanks
* at twice the beat: lines at 2f2-f1 and 2f1-f2 of -51 dBc at fast_cold with
* the 200 pF of the top level alone. The RC closes each tank's harmonic
* current locally (0.8 ohm at 2 GHz): vdd's ripple at 2 GHz falls from 1.0 to
* 0.14 mV, the other tank's harmonic on vddt to 27 uV, and the lines to -73
* to -77 dBc (tank fixture with an ideal 5 ohm and 100 pF, fast_cold). The
* 2 nH common-mode inductance of the coil resonates with the 100 pF near
* 360 MHz, well below the tone, damped by the 5 ohm; with 10 ohm and 20 pF
* (near 800 MHz) the swing fell by half.
* About 3 mA drops 15 mV across the resistor.

xrft    vdd    vddt   vss    rsil w=10u l=5.9u  b=0             ; 5.0 ohm, 4.1 in the body and 0.45 at each head
xcft    vddt   vss    cap_cmim w=258u l=258u                     ; 100 pF, 0.8 ohm at 2 GHz

* ---------------------------------------------------------------------------
* Tail
* ---------------------------------------------------------------------------
* Cascoded mirror with the reference drain held at the tail's own Vds. The
* tail then stays within 1% of 104 times the input over the corners, and the
* swing follows the input current alone. Short devices keep the gate charge
* small, because the 25 uA input must charge it at power-up.

xmrc    ibias  vcasc  ref    vss  sg13_lv_nmos w=4u    l=0.13u ng=1
xmref   ref    ibias  vss    vss  sg13_lv_nmos w=2u    l=0.5u  ng=2
xmtail  tailc  ibias  vss    vss  sg13_lv_nmos w=208u  l=0.5u  ng=208
xmcasc  tail   vcasc  tailc  vss  sg13_lv_nmos w=416u  l=0.13u ng=40

* cascode gate, 0.82 to 0.94 V at 10 uA
xrcb    vddt   vcasc  vss    rppd w=0.5u l=60u b=0
xmcb    vcasc  vcasc  vss    vss  sg13_lv_nmos w=0.5u  l=4u    ng=1
xccb    vcasc  vss    cap_cmim w=20u l=20u

* ---------------------------------------------------------------------------
* Cross-coupled pair
* ---------------------------------------------------------------------------

* wide for a start-up loop gain of 2.5 at slow_hot with gds and the
* varactor bias losses counted
xm1     tankp  tankn  tail   vss  sg13_lv_nmos w=132u  l=0.13u ng=60
xm2     tankn  tankp  tail   vss  sg13_lv_nmos w=132u  l=0.13u ng=60

* tank routes to the coil pads, 300 um each
cwtankp tankp  vss    30f
cwtankn tankn  vss    30f

* ---------------------------------------------------------------------------
* Fixed capacitance
* ---------------------------------------------------------------------------
* vfix is a virtual ground for the tank and carries only the second
* harmonic of the capacitors' charge.

* vfix 0.82 to 1.05 V below vddt, 75 uA
xmfd1   vddt   vddt   nfd    vss  sg13_lv_nmos w=15.9u l=0.5u  ng=3
xmfd2   nfd    nfd    vfix   vss  sg13_lv_nmos w=15.9u l=0.5u  ng=3
xmfs    vfix   ibias  vss    vss  sg13_lv_nmos w=6u    l=0.5u  ng=6
xcfix   vfix   vss    cap_cmim w=36u l=36u

* inverted NMOS, about 4.2 pF a side
xmcp    vfix   tankp  vfix   vss  sg13_lv_nmos w=675u  l=0.5u  ng=135
xmcn    vfix   tankn  vfix   vss  sg13_lv_nmos w=675u  l=0.5u  ng=135

* ---------------------------------------------------------------------------
* Varactor gate bias
* ---------------------------------------------------------------------------
* Taps 0.2, 0.39 and 0.61 V below vddt at 100 uA. Bank 1 returns to vddt.
* At power-up the tank's rising common mode lifts the gates, and through
* their resistors the taps, some 0.2 V above their level. The ladder's
* current and resistance set how fast the banks, and the tone, settle: at
* 100 uA through 6 kohm the taps are within 6 mV by 0.4 us after the ramp.

xrla    vddt   vbias2 vss    rppd w=2u   l=15.4u b=0
xrlb    vbias2 vbias3 vss    rppd w=2u   l=14.8u b=0
xrlc    vbias3 vbias4 vss    rppd w=2u   l=16.4u b=0
xmlad   vbias4 ibias  vss    vss  sg13_lv_nmos w=8u    l=0.5u  ng=8  ; four times xmref
xcb2    vbias2 vss    cap_cmim w=36u l=36u
xcb3    vbias3 vss    cap_cmim w=36u l=36u
xcb4    vbias4 vss    cap_cmim w=36u l=36u

* ---------------------------------------------------------------------------
* Varactor banks
* ---------------------------------------------------------------------------
* The source-drain node of each bank is a virtual ground for the tank, so
* xriso carries only the common-mode ripple and isolates the banks from vctrl.
* xcvar holds vvar still at twice the tone, where the banks' charge left it
* swinging by about 12 mV (typ). The integration error of that charge showed
* as a DC current out of the pin (54 nA at reltol 1e-4), which the pump
* replaced once a period and which set VCO2's reference lines. With 10 pF the
* swing falls to about 1 mV and the error to 19 nA, and xcvar with xriso
* filters the pump's ripple ahead of the banks (pole near 4.4 MHz, bench
* loop). The loop filter's C2 gives up the same capacitance.

xriso   vtune  vvar   vss    rppd w=0.5u l=4.8u b=0                 ; 2.5 kohm
xcvar   vvar   vss    cap_cmim w=81.5u l=81.5u                      ; 10 pF

* bank 1, gates at vddt
xcc1p   tankp  g1p    cap_cmim w=50u l=50u
xcc1n   tankn  g1n    cap_cmim w=50u l=50u
xrg1p   g1p    vddt   vss    rppd w=0.5u l=10u b=0
xrg1n   g1n    vddt   vss    rppd w=0.5u l=10u b=0
xmv1p   vvar   g1p    vvar   vss  sg13_lv_nmos w=200u  l=0.5u  ng=40
xmv1n   vvar   g1n    vvar   vss  sg13_lv_nmos w=200u  l=0.5u  ng=40

* bank 2, gates 0.2 V below vddt
xcc2p   tankp  g2p    cap_cmim w=50u l=50u
xcc2n   tankn  g2n    cap_cmim w=50u l=50u
xrg2p   g2p    vbias2 vss    rppd w=0.5u l=10u b=0
xrg2n   g2n    vbias2 vss    rppd w=0.5u l=10u b=0
xmv2p   vvar   g2p    vvar   vss  sg13_lv_nmos w=195u  l=0.5u  ng=39
xmv2n   vvar   g2n    vvar   vss  sg13_lv_nmos w=195u  l=0.5u  ng=39

* bank 3, gates 0.39 V below vddt
xcc3p   tankp  g3p    cap_cmim w=50u l=50u
xcc3n   tankn  g3n    cap_cmim w=50u l=50u
xrg3p   g3p    vbias3 vss    rppd w=0.5u l=10u b=0
xrg3n   g3n    vbias3 vss    rppd w=0.5u l=10u b=0
xmv3p   vvar   g3p    vvar   vss  sg13_lv_nmos w=175u  l=0.5u  ng=35
xmv3n   vvar   g3n    vvar   vss  sg13_lv_nmos w=175u  l=0.5u  ng=35

* bank 4, gates 0.61 V below vddt
xcc4p   tankp  g4p    cap_cmim w=50u l=50u
xcc4n   tankn  g4n    cap_cmim w=50u l=50u
xrg4p   g4p    vbias4 vss    rppd w=0.5u l=10u b=0
xrg4n   g4n    vbias4 vss    rppd w=0.5u l=10u b=0
xmv4p   vvar   g4p    vvar   vss  sg13_lv_nmos w=220u  l=0.5u  ng=44
xmv4n   vvar   g4n    vvar   vss  sg13_lv_nmos w=220u  l=0.5u  ng=44

.ends vco
