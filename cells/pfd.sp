* ---------------------------------------------------------------------------
* pfd.sp    tri-state PFD with cycle-slip flags and miss window
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Gates
* ---------------------------------------------------------------------------

.subckt pfd_inv vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends pfd_inv

.subckt pfd_nand2 vdd vss a b y
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xna y a m   vss sg13_lv_nmos w=1u l=0.13u ng=1
xnb m b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends pfd_nand2

* Rising edge, d tied high, cleared while rst is high. y is precharged while
* clk is low and q rises when clk rises with y still high. The clear pulls y
* low, so it must beat the precharge device when it lands with clk low.
.subckt pfd_tspc1 vdd vss clk rst q qb
xpy  y  clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    ; weak precharge, loses to the clear
xnr  y  rst vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
xpq  qb y   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xnc  qb clk m   vss sg13_lv_nmos w=1u   l=0.13u ng=1
xnq  m  y   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
xi   vdd vss qb q pfd_inv
.ends pfd_tspc1

* Rising edge with a d input, cleared while rst is high
.subckt pfd_tspc vdd vss clk d rst q
xp1  a  d   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xp2  x  clk a   vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xn1  x  d   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpy  y  clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    ; weak precharge, loses to the clear
xn2  y  x   b   vss sg13_lv_nmos w=1u   l=0.13u ng=1
xn3  b  clk vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
xnr  y  rst vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
xpq  qb y   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xnc  qb clk m   vss sg13_lv_nmos w=1u   l=0.13u ng=1
xnq  m  y   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
xi   vdd vss qb q pfd_inv
.ends pfd_tspc

* Rising-edge delay: the pull-down of the first inverter runs through an rppd
* into a MIM, and the pull-up is fast, so only rising inputs are delayed
.subckt pfd_rise_delay vdd vss a y rl=38u cs=14u
xp   s   a   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1   ; fast recharge
xn   r   a   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xr   s   r   vss rppd w=0.5u l={rl} b=0
xc   s   vss cap_cmim w={cs} l={cs}
xi   vdd vss s  y  pfd_inv
.ends pfd_rise_delay

* ---------------------------------------------------------------------------
* Phase-frequency detector
* ---------------------------------------------------------------------------

.subckt pfd vdd vss ref fb up upb dn dnb slipup slipdn miss

* input buffers, equal on both paths. One inversion each, so the loop
* compares falling edges of ref and fb.
xir  vdd vss ref  refi pfd_inv
xif  vdd vss fb   fbi  pfd_inv

* up and down flip-flops
xfup vdd vss refi rst qup  qupb pfd_tspc1
xfdn vdd vss fbi  rst qdn  qdnb pfd_tspc1

* reset with about 0.2 ns of delay against the dead zone
xand vdd vss qup qdn rstb pfd_nand2
xrd  vdd vss rstb rst pfd_inv
crd  rstb vss 10f

* outputs to the pump
xou1 vdd vss qupb up  pfd_inv
xou2 vdd vss up   upb pfd_inv
xod1 vdd vss qdnb dn  pfd_inv
xod2 vdd vss dn   dnb pfd_inv

* cycle slips: a second edge while its own output is still high. The d
* inputs are delayed so that the edge that sets up or dn is not a slip.
xsd1 vdd vss qdn   dnd1 pfd_inv
xsd2 vdd vss dnd1  dnd  pfd_inv
xsu1 vdd vss qup   upd1 pfd_inv
xsu2 vdd vss upd1  upd  pfd_inv
csd  dnd1 vss 5f
csu  upd1 vss 5f
xfsd vdd vss fbi  dnd clrdn slipdn pfd_tspc
xfsu vdd vss refi upd clrup slipup pfd_tspc

* one-shot: each slip flag clears itself after about 17 ns (40 kohm, 0.6 pF)
xosd vdd vss slipdn clrdn pfd_rise_delay rl=77u cs=20u
xosu vdd vss slipup clrup pfd_rise_delay rl=77u cs=20u

* miss: up or dn held longer than about 5.5 ns (23 kohm, 0.3 pF), as a level
* that lasts until that pulse ends. The window is 4.3 ns at fast_cold, where
* the phase swing after gear-off reached 2.7 ns against the 2.7 ns window of
* a 26 um resistor.
xor  vdd vss qupb qdnb busy pfd_nand2
xmd  vdd vss busy busyd pfd_rise_delay rl=44u
xma  vdd vss busy busyd missb pfd_nand2
xmo  vdd vss missb miss pfd_inv

* wiring to the pump, 100 um each
cw_up  up     vss 10f
cw_upb upb    vss 10f
cw_dn  dn     vss 10f
cw_dnb dnb    vss 10f
cw_su  slipup vss 10f
cw_sd  slipdn vss 10f

.ends pfd
