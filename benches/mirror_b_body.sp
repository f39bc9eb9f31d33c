mirror_b body current bench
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

* AT 50 UA
op
let vcas_v = v(xdut.$pocket)
$junction
let vx_v = v(xdut.$source)
let ibody_b_ua = 1e6*i(v.xdut.vbody)
print vcas_v vx_v ibody_b_ua

* AT 250 UA
alter Iin dc=250u
op
let vcas_250_v = v(xdut.$pocket)
let vx_250_v = v(xdut.$source)
let ibody_250_b_ua = 1e6*i(v.xdut.vbody)
print vcas_250_v vx_250_v ibody_250_b_ua
.endc
.end
