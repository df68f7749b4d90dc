* ---------------------------------------------------------------------------
* chargepump.sp    steered main pump, slip-gated aid pump, gear timer
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Gates
* ---------------------------------------------------------------------------

.subckt cp_inv vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends cp_inv

* high threshold, near vdd less the pmos threshold
.subckt cp_high vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.15u l=1u    ng=1
.ends cp_high

.subckt cp_nor2 vdd vss a b y
xpa m a vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xpb y b m   vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends cp_nor2

* ---------------------------------------------------------------------------
* Charge pump
* ---------------------------------------------------------------------------
* Main pump 5 uA, 70 uA in the gear. The current is steered between out and
* a dump node, never stopped, so the cascodes stay in saturation.
*
* The pump gears up only once the filter's switch gate (gear) has risen, and
* gears down as soon as acq falls, before that gate starts its slow fall. It
* runs 70 uA only while the filter's resistor is low. The geared loop then
* crosses over near 1.6 MHz with its integrator (R C1) near 0.28 us, so
* that it has settled by the hand-over.

.subckt chargepump vdd vss ibias up upb dn dnb slipup slipdn out aid acq gear

* references from the 25 uA input
* Low-voltage cascode mirrors. The input current sets the cascode gate
* (ibias) and, 0.26 V lower through xrn, the mirror gate nb, so every
* reference drain sits at the mirrors' own Vds of about 0.16 V. The pmos
* reference does the same through xrp. A diode at Vgs left the quiet
* mirrors 6 to 11% low against it.
xrn   ibias nb    vss rppd w=0.5u l=20u b=0                 ; 10 kohm, mirror Vds near 0.16 V
xnd   nr    nb    vss vss sg13_lv_nmos w=80u l=4u   ng=5    ; five 5 uA fingers
xndc  nb    ibias nr  vss sg13_lv_nmos w=20u l=0.5u ng=5    ; five times xnca
xnp   np    nb    vss vss sg13_lv_nmos w=80u l=4u   ng=5    ; 25 uA into the pmos reference
xnpc  nc    ibias np  vss sg13_lv_nmos w=20u l=0.5u ng=5
xrp   pd    nc    vss rppd w=0.5u l=15u b=0                 ; 7.8 kohm, mirror Vsd near 0.2 V
xppd  pr    pd    vdd vdd sg13_lv_pmos w=80u l=2u   ng=5    ; five 5 uA fingers
xppc  pd    nc    pr  vdd sg13_lv_pmos w=40u l=0.5u ng=5    ; five times xpca

* aid and hold gates
* Diodes of the former 0.8 and 1.6 um fingers at 5 uA, so the aid pump and
* the hold bleed keep their currents. The capacitors hold these gates while
* the aid's drains jump at a slip flag. Without them each flag carried 30%
* more charge.
xnf   nf    nb    vss vss sg13_lv_nmos w=16u l=4u   ng=1
xnfc  pag   ibias nf  vss sg13_lv_nmos w=4u  l=0.5u ng=1
xpag  pag   pag   vdd vdd sg13_lv_pmos w=1.6u l=1u  ng=1
xpf   pf    pd    vdd vdd sg13_lv_pmos w=16u l=2u   ng=1
xpfc  nag   nc    pf  vdd sg13_lv_pmos w=8u  l=0.5u ng=1
xnag  nag   nag   vss vss sg13_lv_nmos w=0.8u l=1u  ng=1
xcna  nag   vss   cap_cmim w=57u l=57u                       ; 4.9 pF
xcpa  pag   vdd   cap_cmim w=57u l=57u                       ; 4.9 pF

* sink, 5 uA always and 65 uA more in the gear
* Out of the gear the extra 65 uA of source and sink meet in the dump node,
* so the supply current does not step at the hand-over. The banks sit below
* vddt while vtune1 comes from outside, so a 35 uV step of vdd through the
* package moves tone1 by about 8 kHz.
* The gear current joins below the cascode. Through the 5 uA cascode it
* pushed both mirrors into triode and gave 31 uA at slow_cold, and its output
* resistance matters only in the quiet gear.
xnm   ns    nb    vss vss sg13_lv_nmos w=16u l=4u   ng=1    ; one finger, 64 um2 for matching
xna1  na    nb    vss vss sg13_lv_nmos w=208u l=4u  ng=13   ; thirteen fingers at a higher Vds
xnae  nsc   gearon na  vss sg13_lv_nmos w=4u    l=0.13u ng=1
xnad  dump  gearoff na vss sg13_lv_nmos w=4u    l=0.13u ng=1    ; the sink takes its gear current from the dump while quiet
xnca  nsc   ibias ns  vss sg13_lv_nmos w=4u    l=0.5u ng=1  ; small, its drain is charged at each steering edge
xndo  out   dn    nsc vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xndd  dump  dnb   nsc vss sg13_lv_nmos w=0.5u  l=0.13u ng=1

* source, matched to the sink
xpm   ps    pd    vdd vdd sg13_lv_pmos w=16u l=2u   ng=1    ; one finger
xpa1  pa    pd    vdd vdd sg13_lv_pmos w=208u l=2u  ng=13   ; thirteen fingers
xpae  psc   gearoff pa vdd sg13_lv_pmos w=8u    l=0.13u ng=1
xpad  dump  gearon pa  vdd sg13_lv_pmos w=8u    l=0.13u ng=1    ; and the source gives it to the dump
xpca  psc   nc    ps  vdd sg13_lv_pmos w=8u    l=0.5u ng=1
xpuo  out   upb   psc vdd sg13_lv_pmos w=1u    l=0.13u ng=1
xpud  dump  up    psc vdd sg13_lv_pmos w=1u    l=0.13u ng=1

* dump node held near mid-rail by two diodes
xdmp  dump  dump  vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xdmn  dump  dump  vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* aid pump, 770 uA for each 17 ns slip flag, about 15 pC into C1
xnaid nai   nag   vss vss sg13_lv_nmos w=123.2u l=1u ng=154 ; 154 fingers, 770 uA
xnaw  aid   slipdn nai vss sg13_lv_nmos w=16u l=0.13u ng=4
xpaid pai   pag   vdd vdd sg13_lv_pmos w=246.4u l=1u ng=154
xpaw  aid   slipupb pai vdd sg13_lv_pmos w=32u l=0.13u ng=8
xisu  vdd vss slipup slipupb cp_inv

* gear timer: any slip charges hold, 1 uA bleeds it, and acq falls 1.26
* to 1.67 us after a lone slip flag (bench gear, fast_cold to slow_cold).
* The hold is sized at fast_cold, where it is shortest: there the loop model
* hands over after the geared loop has rung down at every release phase,
* since the quiet loop removes what is left only through R C1.
xslp  vdd vss slipup slipdn anyb cp_nor2
xph   hold  anyb  vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1     ; a lone 17 ns flag fills xch to within 15 mV of vdd at slow_hot
xnh   hold  nag   vss vss sg13_lv_nmos w=0.3u l=2u ng=1     ; about 1 uA
xch   hold  vss   cap_cmim w=48u l=48u                       ; 3.5 pF
xia   vdd vss hold  acqb0 cp_inv
xib   vdd vss acqb0 acq   cp_inv

* gear enable: acq and the filter's switch gate both high
xgi   vdd vss acq     acqn    cp_inv
xgt   vdd vss gear    gearlow cp_high
xgn   vdd vss acqn    gearlow gearon cp_nor2
xgu   vdd vss gearon  gearoff cp_inv

* wiring, 100 um to the filter
cw_out out vss 10f
cw_aid aid vss 10f

.ends chargepump
