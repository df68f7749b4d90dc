* ---------------------------------------------------------------------------
* limiter.sp    beat limiter with hysteresis and CMOS output
* ---------------------------------------------------------------------------
* The feedback pair xmha/xmhb takes its gates from the CMOS output and steers
* its full 25 uA into the first-stage loads, so the first stage trips once its
* input pair outweighs that current, near +-25 uA/gm of the input pair. Gates
* taken from the second stage would leave a loop gain near one and almost no
* hysteresis.

.subckt limiter vdd vss ibias inp inn fb

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* reference, one 25 uA unit
xmref  ibias ibias vss   vss  sg13_lv_nmos w=2u  l=0.5u  ng=1

* tails
xmt1   tail1 ibias vss   vss  sg13_lv_nmos w=24u l=0.5u  ng=12
xmth   tailh ibias vss   vss  sg13_lv_nmos w=2u  l=0.5u  ng=1
xmt2   tail2 ibias vss   vss  sg13_lv_nmos w=12u l=0.5u  ng=6
xmt3   tail3 ibias vss   vss  sg13_lv_nmos w=8u  l=0.5u  ng=4

* ---------------------------------------------------------------------------
* First stage with hysteresis
* ---------------------------------------------------------------------------

* input pair, 5 uA/um for a high gm/Id at the 0.3 V lower input level
xmi1   s1n   inp   tail1 vss  sg13_lv_nmos w=30u l=0.13u ng=6
xmi2   s1p   inn   tail1 vss  sg13_lv_nmos w=30u l=0.13u ng=6

* loads, 0.26 V drop
xrs1p  vdd   s1p   vss        rppd         w=1u   l=6.9u b=0
xrs1n  vdd   s1n   vss        rppd         w=1u   l=6.9u b=0

* feedback pair from the output
xmha   s1n   fb    tailh vss  sg13_lv_nmos w=4u  l=0.13u ng=1
xmhb   s1p   inv4  tailh vss  sg13_lv_nmos w=4u  l=0.13u ng=1

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------

xma2   s2n   s1p   tail2 vss  sg13_lv_nmos w=10u l=0.13u ng=2
xmb2   s2p   s1n   tail2 vss  sg13_lv_nmos w=10u l=0.13u ng=2

* loads, 0.45 V swing
xrs2p  vdd   s2p   vss        rppd         w=1u   l=12.9u b=0
xrs2n  vdd   s2n   vss        rppd         w=1u   l=12.9u b=0

* ---------------------------------------------------------------------------
* Differential to CMOS
* ---------------------------------------------------------------------------

* pair with mirror load, output near the rails once switched
xma3   mir   s2p   tail3 vss  sg13_lv_nmos w=4u  l=0.13u ng=1
xmb3   out3  s2n   tail3 vss  sg13_lv_nmos w=4u  l=0.13u ng=1
xmpm   mir   mir   vdd   vdd  sg13_lv_pmos w=4u  l=0.13u ng=1
xmpo   out3  mir   vdd   vdd  sg13_lv_pmos w=4u  l=0.13u ng=1

* output inverters
xmn4   inv4  out3  vss   vss  sg13_lv_nmos w=1u  l=0.13u ng=1
xmp4   inv4  out3  vdd   vdd  sg13_lv_pmos w=2u  l=0.13u ng=1
xmn5   fb    inv4  vss   vss  sg13_lv_nmos w=2u  l=0.13u ng=1
xmp5   fb    inv4  vdd   vdd  sg13_lv_pmos w=4u  l=0.13u ng=1

.ends limiter
