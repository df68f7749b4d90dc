gear hand-over of pump and filter around one slip
* ---------------------------------------------------------------------------
* gear.sp    pump and filter gearing in and out around a slip
* ---------------------------------------------------------------------------

.csparam vdd={vdd}

* ---------------------------------------------------------------------------
* Supply, bias and loop nodes
* ---------------------------------------------------------------------------

vsup    vsrc    0       {vdd}
rsup    vsrc    vddl    0.5
lsup    vddl    vdd     1n

iref    vdd     ib      25u
rref    vdd     ib      1meg
cref    vdd     ib      1p

* vctrl and aid start at 0.46 V, the slow_cold lock point, and are held there
* only through 10 Mohm so that the pump moves them freely
vhold   vh      0       0.46
rhold   vh      aid     10meg
cvar    vctrl   0       5.5p

* ---------------------------------------------------------------------------
* PFD outputs
* ---------------------------------------------------------------------------
* One slip flag of 17 ns at 50 ns, with dn held high for 100 ns, as when fb
* runs ahead after lock. Each line is driven through 500 ohm like a gate.

vdn     dns     0       pwl(0 0 50n 0 50.1n {vdd} 150n {vdd} 150.1n 0)
vdnb    dnbs    0       pwl(0 {vdd} 50n {vdd} 50.1n 0 150n 0 150.1n {vdd})
vsd     sds     0       pwl(0 0 60n 0 60.1n {vdd} 77n {vdd} 77.1n 0)
rdn     dns     dn      500
rdnb    dnbs    dnb     500
rsd     sds     sd      500
vup     up      0       0
vupb    upb     0       {vdd}
vsu     su      0       0
vpre    pre     0       0

xcp     vdd 0 ib up upb dn dnb su sd vctrl aid acq gear chargepump
xlf     vdd 0 pre vctrl aid acq gear loopfilter

.control
set num_threads=1
save sd vctrl aid acq gear xlf.gearb xcp.gearon vsup#branch
tran 50p 2.5u 0 50p

* gearing in
let hi = vdd - 0.08
meas tran t_flag  when v(sd)=0.6 rise=1
meas tran t_gate  when v(gear)=$&hi rise=1
meas tran t_gateb when v(xlf.gearb)=0.08 fall=1
meas tran t_pump  when v(xcp.gearon)=0.6 rise=1
let gate_on_ns = (t_gate - t_flag) * 1e9
let gateb_on_ns = (t_gateb - t_flag) * 1e9
let t_switch = t_gate
if t_gateb > t_gate
  let t_switch = t_gateb
end
let lead_in_ns = (t_pump - t_switch) * 1e9

* kick on vctrl during the slip
meas tran v_before find v(vctrl) at=49n
meas tran v_low min v(vctrl) from=50n to=200n
let kick_mv = (v_before - v_low) * 1e3

* gearing out
meas tran t_pump_off when v(xcp.gearon)=0.6 fall=1
meas tran t_gate_off when v(gear)=$&hi fall=1
meas tran t_acq_off when v(acq)=0.6 fall=1
let hold_us = (t_acq_off - t_flag) * 1e6
let lead_out_ns = (t_gate_off - t_pump_off) * 1e9

* charge of the gear switch left on vctrl as it turns off, as the area of
* vctrl's excursion over 300 ns and the step that remains
let t_a = t_acq_off - 10n
let t_b = t_acq_off + 300n
meas tran v_on find v(vctrl) at=$&t_a
meas tran v_end find v(vctrl) at=$&t_b
let excursion = v(vctrl) - v_on
meas tran area integ excursion from=$&t_a to=$&t_b
let kick_off_mvns = area * 1e12
let step_off_mv = (v_end - v_on) * 1e3

echo "gate_on_ns = $&gate_on_ns"
echo "gateb_on_ns = $&gateb_on_ns"
echo "lead_in_ns = $&lead_in_ns"
echo "kick_mv = $&kick_mv"
echo "hold_us = $&hold_us"
echo "lead_out_ns = $&lead_out_ns"
echo "kick_off_mvns = $&kick_off_mvns"
echo "step_off_mv = $&step_off_mv"
wrdata gear.txt v(vctrl) v(aid) v(acq) v(gear) v(xlf.gearb) v(xcp.gearon)
.endc

.end
