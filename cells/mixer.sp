* ---------------------------------------------------------------------------
* mixer.sp    single-balanced beat mixer with RC ladder
* ---------------------------------------------------------------------------
* The LO pair xmla/xmlb switches the transconductor current. The cross-connected
* pair xmca/xmcb carries an equal DC current with no RF on its tail, so the f1
* term of both pairs cancels at mixp/mixn and only the beat and sum remain.

.subckt mixer vdd vss ibias lop lon rf ifp ifn

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* reference and tail gate filter
xmref  ibias ibias vss   vss  sg13_lv_nmos w=2u  l=0.5u  ng=1
xrbias ibias ntail vss        rppd         w=0.5u l=38u  b=0
xcbias ntail vss              cap_cmim     w=18u  l=18u

* LO gate bias
* xmrep copies one LO switch at the same current density, so the tail drains
* sit near the 0.2 V drop of xrrep and the tails stay saturated at 1.08 V.
xmsink pbias ibias vss   vss  sg13_lv_nmos w=2u  l=0.5u  ng=1
xmpdio pbias pbias vdd   vdd  sg13_lv_pmos w=8u  l=0.3u  ng=2
xmpout vblo  pbias vdd   vdd  sg13_lv_pmos w=8u  l=0.3u  ng=2
xmrep  vblo  vblo  vrep  vss  sg13_lv_nmos w=2u  l=0.13u ng=1
xrrep  vrep  vss   vss        rppd         w=0.5u l=15u  b=0
xcblo  vblo  vss              cap_cmim     w=18u  l=18u

* ---------------------------------------------------------------------------
* Taps
* ---------------------------------------------------------------------------
* The taps attenuate the tank swing and keep the tank nets away from the core.

* LO taps, half the tank swing
xclop  lop   glp              cap_cmim     w=5.5u l=5.5u
xclon  lon   gln              cap_cmim     w=5.5u l=5.5u
xrglp  vblo  glp   vss        rppd         w=0.5u l=38u  b=0
xrgln  vblo  gln   vss        rppd         w=0.5u l=38u  b=0

* RF tap, 0.22 of the tank swing
xcrf   rf    grf              cap_cmim     w=5u   l=5u
xcgrf  grf   vss              cap_cmim     w=4u   l=4u
xrgrf  ntail grf   vss        rppd         w=0.5u l=38u  b=0

* tap routes to the core, 150 um each
cwglp  glp   vss   15f
cwgln  gln   vss   15f
cwgrf  grf   vss   15f

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------

* tails, 10 units of xmref for 250 uA each
xmrf   src1  grf   vss   vss  sg13_lv_nmos w=20u l=0.5u  ng=10
xmcx   src2  ntail vss   vss  sg13_lv_nmos w=20u l=0.5u  ng=10

* LO pair, 12.5 uA/um at balance
xmla   mixp  glp   src1  vss  sg13_lv_nmos w=10u l=0.13u ng=4
xmlb   mixn  gln   src1  vss  sg13_lv_nmos w=10u l=0.13u ng=4

* cross-connected LO pair
xmca   mixn  glp   src2  vss  sg13_lv_nmos w=10u l=0.13u ng=4
xmcb   mixp  gln   src2  vss  sg13_lv_nmos w=10u l=0.13u ng=4

* loads, 0.3 V drop at 250 uA, first pole near 500 MHz
xrlp   vdd   mixp  vss        rppd         w=1u   l=5.2u b=0
xrln   vdd   mixn  vss        rppd         w=1u   l=5.2u b=0
xclp   mixp  vss              cap_cmim     w=12u  l=12u
xcln   mixn  vss              cap_cmim     w=12u  l=12u

* ---------------------------------------------------------------------------
* Ladder
* ---------------------------------------------------------------------------
* Sections near 280 and 200 MHz follow the load pole. The second runs at
* higher impedance so that it barely loads the first.

xr1p   mixp  ladp  vss        rppd         w=1u   l=5.2u b=0
xr1n   mixn  ladn  vss        rppd         w=1u   l=5.2u b=0
xc1p   ladp  vss              cap_cmim     w=12.5u l=12.5u
xc1n   ladn  vss              cap_cmim     w=12.5u l=12.5u

xr2p   ladp  ifp   vss        rppd         w=0.5u l=15u  b=0
xr2n   ladn  ifn   vss        rppd         w=0.5u l=15u  b=0
xc2p   ifp   vss              cap_cmim     w=5u   l=5u
xc2n   ifn   vss              cap_cmim     w=5u   l=5u

* route to the limiter, 200 um each
cwifp  ifp   vss   20f
cwifn  ifn   vss   20f

.ends mixer
