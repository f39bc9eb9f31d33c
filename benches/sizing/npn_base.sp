vertical npn of M3 what-if, prints base and collector current (nA) at fs_85, and M3's body current beside it
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.temp 85

* BENCH
vc vdd 0 1.8
vb base 0 0.79
ve emitter 0 0.36
vcas vcas 0 0.79
vx x 0 0.36
vout out 0 0.9
vbody vcas pw 0

* NPN
xnpn vdd base emitter 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=12

* TIED CASCODE
* inner source strips only, as the layout draws them
xm3 out vcas x pw sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=16 ad=13.05 as=11.6 pd=95.22 ps=84.64

.control
set num_threads=1
op
let ib_na = -1e9*i(vb)
let ic_na = -1e9*i(vc)
let ie_na = 1e9*i(ve)
let ibody_na = 1e9*i(vbody)
print ib_na ic_na ie_na ibody_na
.endc
.end
