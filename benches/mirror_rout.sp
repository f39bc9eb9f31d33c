mirror rout bench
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
op
let vcas_${s}_v = v($vcas)
$junction
print vcas_${s}_v

* SLOPE AT 0.9 V
dc Vout_${s} 0.91 0.89 -10m
let rout_${s}_mohm = 1e-6*(v(iout_${s})[0] - v(iout_${s})[2])/(i(vout_${s})[2] - i(vout_${s})[0])
print rout_${s}_mohm

* COMPLIANCE
dc Vout_${s} 0.9 0 -1m
let drawn = -i(vout_${s})
let deviation = abs(drawn/drawn[0] - 1)
meas dc knee when deviation=0.01 cross=1
let vmin_${s}_v = knee
print vmin_${s}_v
.endc
.end
