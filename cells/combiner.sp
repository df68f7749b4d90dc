* ---------------------------------------------------------------------------
* combiner.sp    two-tone summer and 50 ohm source-follower driver
* ---------------------------------------------------------------------------

.subckt combiner vdd vss ibias in1p in1n in2p in2n out

* ---------------------------------------------------------------------------
* Tone level
* ---------------------------------------------------------------------------
* The side of the series tap capacitors alone sets the tone level. It puts
* the tones at -30.05 and -30.08 dBm into 50 ohm with 0.8 V differential
* peak on both tanks (bench combiner, typ, extracted). The drawn wiring costs
* about 1 dB against the schematic, so the schematic alone reads near
* -29 dBm.

.param tapside=7.35u

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* reference diode, 25 uA
xmref   ibias  ibias  vss    vss  sg13_lv_nmos w=2u   l=0.26u ng=1

* tail sinks, 150 uA each, one a side so the degeneration carries no DC
xmt1p   s1p    vtail1 vss    vss  sg13_lv_nmos w=12u  l=0.26u ng=6
xmt1n   s1n    vtail1 vss    vss  sg13_lv_nmos w=12u  l=0.26u ng=6
xmt2p   s2p    vtail2 vss    vss  sg13_lv_nmos w=12u  l=0.26u ng=6
xmt2n   s2n    vtail2 vss    vss  sg13_lv_nmos w=12u  l=0.26u ng=6

* tail gate filters, one a pair
* Each pair's tails sit on their own 10 kohm and 0.6 pF. The sources follow
* the tank's common mode at twice its tone, and the tails' Cgd puts it on
* their gates. On one gate line for both pairs, each tank's second harmonic
* moved the other pair's tails and mixed with that pair's tone onto 2f1-f2
* and 2f2-f1 (-53.4 dBc at slow_cold, bench combiner_cm).
xrtail1 ibias  vtail1 vss  rppd w=0.5u l=20u b=0
xctail1 vtail1 vss  cap_cmim w=20u l=20u
xrtail2 ibias  vtail2 vss  rppd w=0.5u l=20u b=0
xctail2 vtail2 vss  cap_cmim w=20u l=20u

* follower sink gate
* Filter the follower sink's gate apart from the tails, so that the output
* swing coupled through its large Cgd does not modulate the pairs' tails.
xrsink  ibias  vsink  vss  rppd w=0.5u l=20u b=0
xcsink  vsink  vss  cap_cmim w=20u l=20u

* follower sink, 5.8 mA, same finger and density as the reference
xmsink  outs   vsink  vss    vss  sg13_lv_nmos w=464u l=0.26u ng=232

* input gate bias
* A replica of one input finger at its 25 uA stands on 7.8 kohm, so the tail
* sinks keep about 0.2 V across them (0.17 V at slow_cold).
xmpn    pbias  ibias  vss    vss  sg13_lv_nmos w=2u   l=0.26u ng=1
xmpd    pbias  pbias  vdd    vdd  sg13_lv_pmos w=4u   l=0.26u ng=2
xmpr    vgate  pbias  vdd    vdd  sg13_lv_pmos w=4u   l=0.26u ng=2
xmrep   vgate  vgate  vrep   vss  sg13_lv_nmos w=4u   l=0.13u ng=1
xrrep   vrep   vss    vss  rppd w=1u l=30u b=0
xcgate  vgate  vss  cap_cmim w=25u l=25u

* cascode gates at a filtered supply
xrcas   vdd    vcas   vss  rppd w=0.5u l=20u b=0
xccas   vcas   vss  cap_cmim w=25u l=25u

* ---------------------------------------------------------------------------
* Input taps
* ---------------------------------------------------------------------------
* An 81 fF into 170 fF divider passes about 0.3 of the tank swing (typ), so
* each pair sees about 0.24 V differential peak, and each tank side carries
* about 55 fF.
* The 20 kohm bias feeds keep the divider's high-pass corner near 30 MHz.

xcs1p   in1p   g1p  cap_cmim w={tapside} l={tapside}
xcs1n   in1n   g1n  cap_cmim w={tapside} l={tapside}
xcs2p   in2p   g2p  cap_cmim w={tapside} l={tapside}
xcs2n   in2n   g2n  cap_cmim w={tapside} l={tapside}
xcp1p   g1p    vss  cap_cmim w=10.3u l=10.3u
xcp1n   g1n    vss  cap_cmim w=10.3u l=10.3u
xcp2p   g2p    vss  cap_cmim w=10.3u l=10.3u
xcp2n   g2n    vss  cap_cmim w=10.3u l=10.3u

xrg1p   vgate  g1p    vss  rppd w=0.5u l=38u b=0
xrg1n   vgate  g1n    vss  rppd w=0.5u l=38u b=0
xrg2p   vgate  g2p    vss  rppd w=0.5u l=38u b=0
xrg2n   vgate  g2n    vss  rppd w=0.5u l=38u b=0

* ---------------------------------------------------------------------------
* Input pairs
* ---------------------------------------------------------------------------

* 3 kohm between the sources, 1.5 kohm a side
xmi1p   d1p    g1p    s1p    vss  sg13_lv_nmos w=24u  l=0.13u ng=6
xmi1n   d1n    g1n    s1n    vss  sg13_lv_nmos w=24u  l=0.13u ng=6
xrdeg1  s1p    s1n    vss  rppd w=1u l=11.3u b=0

xmi2p   d2p    g2p    s2p    vss  sg13_lv_nmos w=24u  l=0.13u ng=6
xmi2n   d2n    g2n    s2n    vss  sg13_lv_nmos w=24u  l=0.13u ng=6
xrdeg2  s2p    s2n    vss  rppd w=1u l=11.3u b=0

* cascodes, one side of each pair into the load
* The cascodes hold the pair drains still against the summed swing, which
* keeps each tank's signal off the other tank's gates.
xmc1p   sum    vcas   d1p    vss  sg13_lv_nmos w=24u  l=0.13u ng=6
xmc1n   vdd    vcas   d1n    vss  sg13_lv_nmos w=24u  l=0.13u ng=6
xmc2p   sum    vcas   d2p    vss  sg13_lv_nmos w=24u  l=0.13u ng=6
xmc2n   vdd    vcas   d2n    vss  sg13_lv_nmos w=24u  l=0.13u ng=6

* ---------------------------------------------------------------------------
* Load and follower
* ---------------------------------------------------------------------------

* load, 400 ohm
xrload  vdd    sum    vss  rppd w=2u l=2.8u b=0

* follower drain filter
* Feed the follower drain through 30 ohm onto a local 20 pF, so its RF
* current circulates on chip rather than in the shared supply line.
xrdrain vdd    vddf   vss  rppd w=20u l=2.2u b=0
xcdrain vddf   vss  cap_cmim w=115u l=115u

* follower, wide for a low Vgs at slow_cold
xmfol   vddf   sum    outs   vss  sg13_lv_nmos w=320u l=0.13u ng=64

* output coupling, 10 pF
xcout   outs   out  cap_cmim w=82u l=82u

.ends combiner
