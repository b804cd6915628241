Vsup vdd 0 {vdd}
Vhyst hyst 0 {vdd}
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vin src_p src_n 0
Rcp inp src_p 1.5
Rcn src_n inn 1.5
Xafe inp inn itrimp itrimn hyst out outb vdd 0 rx_afe
Xdac c5 c4 c3 c2 c1 c0 itrimp itrimn vdd 0 rx_trim_dac
.option rshunt=1e12
.control
op
let idd = -i(vsup)
let rail = v(xafe.vr)
let vm = v(xafe.vm)
let header_gate = v(xafe.hg)
let servo_error = v(xafe.s1) - v(xafe.s2)
let replica_step = v(xafe.ob) - v(xafe.oa)
let first_stage_ua = @n.xafe.xm1an.nsg13_lv_nmos[ids] * 1e6
let gm1_ms = (@n.xafe.xm1an.nsg13_lv_nmos[gm] + @n.xafe.xm1ap.nsg13_lv_pmos[gm]) * 1e3
let gate_cm = (v(xafe.ca) + v(xafe.cb)) / 2
let gate_threshold = v(xafe.cb) - v(xafe.ca)
let detp = v(xafe.detp)
let detn = v(xafe.detn)
print idd rail vm header_gate servo_error replica_step first_stage_ua gm1_ms gate_cm gate_threshold detp detn
.endc
