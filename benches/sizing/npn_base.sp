vertical npn of M3 what-if, prints base and collector current (nA) at fs_85
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.temp 85

* BENCH
vc vdd 0 1.8
vb vcas 0 0.79
ve x 0 0.36

* NPN
xnpn vdd vcas x 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=12

.control
set num_threads=1
op
let ib_na = -1e9*i(vb)
let ic_na = -1e9*i(vc)
let ie_na = 1e9*i(ve)
print ib_na ic_na ie_na
.endc
.end
