mirror body bench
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

.control
set num_threads=1

* EACH BLOCK
* AT 50 UA
op
let vcas_${s}_v = v($vcas)
$junction
let vx_${s}_v = v(xdut_${s}.$source)
let ibody_${s}_ua = 1e6*i(v.xdut_${s}.vbody)
print vcas_${s}_v vx_${s}_v ibody_${s}_ua

* AT 250 UA
alter Iin_${s} dc=250u
op
let vcas_250_${s}_v = v($vcas)
let vx_250_${s}_v = v(xdut_${s}.$source)
let ibody_250_${s}_ua = 1e6*i(v.xdut_${s}.vbody)
print vcas_250_${s}_v vx_250_${s}_v ibody_250_${s}_ua
.endc
.end
