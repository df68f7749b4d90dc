* ---------------------------------------------------------------------------
* amatone.sp    two-tone offset-PLL stimulus, top level
* ---------------------------------------------------------------------------

.subckt amatone vdd vss ibias ref vtune1 preset rfout valid

* bias
xbias vdd vss ibias ib_vco1 ib_vco2 ib_mixer ib_limiter ib_pump ib_combiner bias

* fixed tone
xcoil1 tank1p tank1n vddt1 coil
xvco1  vdd vss ib_vco1 vtune1 tank1p tank1n vddt1 vco

* in-loop tone
xcoil2 tank2p tank2n vddt2 coil
xvco2  vdd vss ib_vco2 vctrl tank2p tank2n vddt2 vco

* beat path
xmix   vdd vss ib_mixer tank1p tank1n tank2p ifp ifn mixer
xlim   vdd vss ib_limiter ifp ifn fb limiter

* loop
xpfd   vdd vss ref fb up upb dn dnb slipup slipdn miss pfd
xcp    vdd vss ib_pump up upb dn dnb slipup slipdn vctrl aid acq gear chargepump
xlf    vdd vss preset vctrl aid acq gear loopfilter

* output
xcomb  vdd vss ib_combiner tank1p tank1n tank2p tank2n rfout combiner

* tank lines to the combiner, 200 um each, and the route to the rfout pad,
* 300 um, at 0.1 fF/um
cw_t1p tank1p vss 20f
cw_t1n tank1n vss 20f
cw_t2p tank2p vss 20f
cw_t2n tank2n vss 20f
cw_out rfout  vss 30f

* lock detector, logic in sg13g2_stdcell
* The bench supplies subcircuit lockdet: the mapped netlist co-simulated, or
* the kit's transistor-level cells.
xlockdet ref miss preset valid vdd vss lockdet

* supply decoupling, 200 pF
xdec1  vdd vss cap_cmim w=258u l=258u
xdec2  vdd vss cap_cmim w=258u l=258u

.ends amatone
