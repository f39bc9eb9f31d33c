mirror ac bench
.include $header

* EACH BLOCK
.include $file
Xdut_${s} $nodes $cell
Vdd_${s} vdd_${s} 0 $vdd
Vdd_dut_${s} vdd_${s} vdd_dut_${s} 0
Iin_${s} vdd_${s} nin_${s} 50u ac 1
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
* CURRENT GAIN
ac dec 100 1 100g

* EACH BLOCK
let gain = abs(i(vout_${s})/i(viin_${s}))
let relative = gain/gain[0]
meas ac corner when relative=0.70710678 cross=1
let bw_${s}_mhz = corner/1e6
print bw_${s}_mhz
.endc
.end
