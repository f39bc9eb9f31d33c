mirror_b rout bench
.include $header
.include $netlist

* BENCH
Xdut $nodes mirror_b
Vdd vdd 0 $vdd
Vdd_dut vdd vdd_dut 0
Iin vdd nin 50u
Viin nin iin 0
* IBIAS FROM THE DIE'S REFERENCE
* a pfet_01v8 mirror output on VDD, its diode side fed by the reference current
Iref nref 0 $ibias
Xref_in nref nref vdd vdd sky130_fd_pr__pfet_01v8 $reference
Xref_out nbias nref vdd vdd sky130_fd_pr__pfet_01v8 $reference
Vibias nbias ibias 0
Vout iout 0 0.9
Cin iin 0 50f

.control
set num_threads=1
op
let vcas_v = v(xdut.$pocket)
$junction
print vcas_v

* SLOPE AT 0.9 V
dc Vout 0.91 0.89 -10m
let rout_b_mohm = 1e-6*(v(iout)[0] - v(iout)[2])/(i(vout)[2] - i(vout)[0])
print rout_b_mohm

* COMPLIANCE
dc Vout 0.9 0 -1m
let drawn = -i(vout)
let deviation = abs(drawn/drawn[0] - 1)
meas dc knee when deviation=0.01 cross=1
let vmin_b_v = knee
print vmin_b_v
.endc
.end
