mirror_b substrate bench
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

* SUBSTRATE
* ring to VSS, the deep n-well's ps2dn junction at VDD, and 1 V ac on the substrate
Rring sub 0 $ring
Cdnw sub vdd_dut $cdnw
Vsub sub 0 dc 0 ac 1

.control
set num_threads=1
op
let vcas_v = v(xdut.$pocket)
$junction
print vcas_v

* IOUT PER VOLT OF SUBSTRATE
ac dec 20 100k 2g
let iout_us = 1e6*abs(i(vout))
meas ac at_1meg find iout_us at=1meg
meas ac at_10meg find iout_us at=10meg
meas ac at_100meg find iout_us at=100meg
meas ac at_1g find iout_us at=1g
let sub_1meg_b_us = at_1meg
let sub_10meg_b_us = at_10meg
let sub_100meg_b_us = at_100meg
let sub_1g_b_us = at_1g
print sub_1meg_b_us sub_10meg_b_us sub_100meg_b_us sub_1g_b_us
.endc
.end
