mirror substrate bench
.include $header

* EACH BLOCK
.include $file
Xdut_${s} $nodes $cell
Vdd_${s} vdd_${s} 0 $vdd
Vdd_dut_${s} vdd_${s} vdd_dut_${s} 0
Iin_${s} vdd_${s} nin_${s} 50u
Viin_${s} nin_${s} iin_${s} 0
* IBIAS FROM THE DIE'S REFERENCE
* a pfet_01v8 mirror output on VDD, its diode side fed by the reference current
Iref_${s} nref_${s} 0 $ibias
Xref_in_${s} nref_${s} nref_${s} vdd_${s} vdd_${s} sky130_fd_pr__pfet_01v8 $reference
Xref_out_${s} nbias_${s} nref_${s} vdd_${s} vdd_${s} sky130_fd_pr__pfet_01v8 $reference
Vibias_${s} nbias_${s} ibias_${s} 0
Vout_${s} iout_${s} 0 0.9
Cin_${s} iin_${s} 0 50f

* SUBSTRATE
* ring to VSS, block B's deep n-well's ps2dn junction at VDD, and 1 V ac on the substrate
Rring_${s} sub_${s} 0 $ring
*@tied Cdnw_${s} sub_${s} vdd_dut_${s} $cdnw
Vsub_${s} sub_${s} 0 dc 0 ac 1

.control
set num_threads=1

* EACH BLOCK
op
let vcas_${s}_v = v($vcas)
$junction
print vcas_${s}_v

* IOUT PER VOLT OF SUBSTRATE
ac dec 20 100k 2g
let iout_us = 1e6*abs(i(vout_${s}))
meas ac at_1meg find iout_us at=1meg
meas ac at_10meg find iout_us at=10meg
meas ac at_100meg find iout_us at=100meg
meas ac at_1g find iout_us at=1g
let sub_1meg_${s}_us = at_1meg
let sub_10meg_${s}_us = at_10meg
let sub_100meg_${s}_us = at_100meg
let sub_1g_${s}_us = at_1g
print sub_1meg_${s}_us sub_10meg_${s}_us sub_100meg_${s}_us sub_1g_${s}_us
.endc
.end
