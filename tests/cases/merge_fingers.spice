* merge_fingers.spice    extracted fingers for tests/test_merge.py
* Written for the test: the four tail fingers of one pair (two edge fingers
* with larger sources, one drawn with drain and source swapped), a dummy on
* vss alone, a finger of another width on the same nets, and a resistor.
.subckt pair vdd vss tail out
X1 out g tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.26u pre_layout=0
X2 out g tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X3 tail g out vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X4 out g tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.26u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.2039n ps=1.3183m w=3u l=0.13u pre_layout=0
X6 out g tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.26u pre_layout=0
X7 g vdd vss rppd l=10u w=0.5u
.ends pair
