* ---------------------------------------------------------------------------
* bias.sp    reference current splitter for every block
* ---------------------------------------------------------------------------
* ibias takes 100 uA from the pin. Each output sources 25 uA into the diode
* at the ibias pin of one block.

.subckt bias vdd vss ibias ib_vco1 ib_vco2 ib_mixer ib_limiter ib_pump ib_combiner

* input diode, four units of 25 uA
xn_in   ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 m=4    ; long L for matching and rout

* one unit into the pmos reference
xn_ref  pref  ibias vss vss sg13_lv_nmos w=4u l=1u ng=1
xp_ref  pref  pref  vdd vdd sg13_lv_pmos w=8u l=1u ng=2    ; |vgs| near 0.7 V at 25 uA

* pmos outputs, 25 uA each
xp_vco1 ib_vco1     pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xp_vco2 ib_vco2     pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xp_mix  ib_mixer    pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xp_lim  ib_limiter  pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xp_pump ib_pump     pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xp_comb ib_combiner pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* gate decoupling against supply bounce
xc_pref pref vdd cap_cmim w=10u l=10u

* routing to the blocks, 200 um each
cw_vco1 ib_vco1     vss 20f
cw_vco2 ib_vco2     vss 20f
cw_mix  ib_mixer    vss 20f
cw_lim  ib_limiter  vss 20f
cw_pump ib_pump     vss 20f
cw_comb ib_combiner vss 20f

.ends bias
