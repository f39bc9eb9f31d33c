mirror step bench
.include $header

* EACH BLOCK
.include $file
Xdut_${s} $nodes $cell
Vdd_${s} vdd_${s} 0 $vdd
Vdd_dut_${s} vdd_${s} vdd_dut_${s} 0
* op at 50 uA, as the pocket capacitance was set; tran starts from the pulse at 25 uA
Iin_${s} vdd_${s} nin_${s} dc 50u pulse(25u 175u $start 100p 100p 1 2)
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
* STEP
tran $step $stop 0 $step

* EACH BLOCK
let iout = -i(vout_${s})
let final = iout[length(iout) - 1]
let error = abs(iout/final - 1)
meas tran settled when error=0.01 cross=LAST
let settle_${s}_ns = (settled - $start)/1n
let final_${s}_ua = 1e6*final
let initial_${s}_ua = 1e6*iout[0]
print settle_${s}_ns final_${s}_ua initial_${s}_ua
.endc
.end
