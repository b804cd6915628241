.param rs_l=6u hw=60u wp=8u wn=4u r1l=6u
.subckt chainbias vdd vss vr vm vw pb
* constant-gm reference
XMr1 nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1
XMr2 pb nb rs vss sg13_lv_nmos w=8u l=1u ng=4
XRs rs vss vss rppd w=0.5u l={rs_l}
XMr3 nb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMr4 pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* start-up
XMs1 su su vdd vdd sg13_lv_pmos w=0.2u l=4u ng=1
XMs2 su nb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMs3 pb su nb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* header
XMh vr pb vdd vdd sg13_lv_pmos w={hw} l=1u ng=8
XCr vr vss cap_cmim w=20u l=20u
* well
XRw1 vdd vw vss rppd w=0.5u l=40u
XRw2 vw vss vss rppd w=0.5u l=80u
* replica
XMvp vm vm vr vw sg13_lv_pmos w={2*wp} l=0.13u ng=4
XMvn vm vm vss vss sg13_lv_nmos w={2*wn} l=0.13u ng=4
XCm vm vss cap_cmim w=12u l=12u
.ends
Vdd vdd 0 {vdd}
Xb vdd 0 vr vm vw pb chainbias
* one chain inverter into R1 load to vm, input at vm + ac
Vin in vm dc 0 ac 1
XMp x in vr vw sg13_lv_pmos w={wp} l=0.13u ng=2
XMn x in 0 0 sg13_lv_nmos w={wn} l=0.13u ng=2
XR1 x vm 0 rppd w=0.5u l={r1l}
XMp2 x2 in vr vw sg13_lv_pmos w={wp} l=0.13u ng=2
XMn2 x2 in 0 0 sg13_lv_nmos w={wn} l=0.13u ng=2
XR2 x2 vm 0 rppd w=0.5u l={r1l}
XMp3 x3 in vr vw sg13_lv_pmos w={wp} l=0.13u ng=2
XMn3 x3 in 0 0 sg13_lv_nmos w={wn} l=0.13u ng=2
XR3 x3 vm 0 rppd w=0.5u l={r1l}
XMp4 x4 in vr vw sg13_lv_pmos w={wp} l=0.13u ng=2
XMn4 x4 in 0 0 sg13_lv_nmos w={wn} l=0.13u ng=2
XR4 x4 vm 0 rppd w=0.5u l={r1l}
Cl x 0 8f
.control
op
let iref = -i(vdd)
print v(vr) v(vm) v(vw) v(x) v(pb) v(xb.nb) v(xb.su) v(xb.rs) @n.xb.xmr1.nsg13_lv_nmos[ids] @n.xb.xmr2.nsg13_lv_nmos[ids]
print @n.xmn.nsg13_lv_nmos[ids] @n.xmn.nsg13_lv_nmos[gm] @n.xmp.nsg13_lv_pmos[gm]
echo "idd = $&iref"
ac dec 40 1e7 1e12
let g = abs(v(x))
meas ac gdc find g at=1e7
let g3 = gdc/sqrt(2)
meas ac f3 when g=g3 fall=1
.endc
