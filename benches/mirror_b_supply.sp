mirror_b supply bench
.include $header
.include $netlist

* BENCH
Xdut $nodes mirror_b
Vdd vdd 0 $vdd ac 1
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

* SUPPLY TO OUTPUT
ac dec 100 1 10meg
let coupling = abs(i(vout))
let gsup_b_us = 1e6*vecmax(coupling)
let gsup_dc_b_us = 1e6*coupling[0]
print gsup_b_us gsup_dc_b_us
.endc
.end
