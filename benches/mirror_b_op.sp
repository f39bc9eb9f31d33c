mirror_b operating point
.include $header
.include $netlist

* BENCH
Xdut $nodes mirror_b
Vdd vdd 0 $vdd
Vdd_dut vdd vdd_dut 0
Iin vdd nin 50u
Viin nin iin 0
Ibias vdd nbias $ibias
Vibias nbias ibias 0
Vout iout 0 0.9
Cin iin 0 50f

.control
set num_threads=1
op
let vcas_v = v(xdut.$pocket)
print vcas_v
.endc
.end
