mirror supply bench
.include $header

* EACH BLOCK
.include $file
Xdut_${s} $nodes $cell
Vdd_${s} vdd_${s} 0 $vdd ac 1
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

.control
set num_threads=1
op

* EACH BLOCK
let vcas_${s}_v = v($vcas)
$junction
print vcas_${s}_v

* ALL BLOCKS
* SUPPLY TO OUTPUT
* every block has its own VDD source, so one analysis gives each block's coupling apart
ac dec 100 1 10meg

* EACH BLOCK
let coupling = abs(i(vout_${s}))
let gsup_${s}_us = 1e6*vecmax(coupling)
let gsup_dc_${s}_us = 1e6*coupling[0]
print gsup_${s}_us gsup_dc_${s}_us
.endc
.end
