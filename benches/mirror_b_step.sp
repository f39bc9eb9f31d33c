mirror_b step bench
.include $header
.include $netlist

* BENCH
Xdut $nodes mirror_b
Vdd vdd 0 $vdd
Vdd_dut vdd vdd_dut 0
* op at 50 uA, as the pocket capacitance was set; tran starts from the pulse at 25 uA
Iin vdd nin dc 50u pulse(25u 175u $start 100p 100p 1 2)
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

* STEP
tran $step $stop 0 $step
let iout = -i(vout)
let final = iout[length(iout) - 1]
let error = abs(iout/final - 1)
meas tran settled when error=0.01 cross=LAST
let settle_b_ns = (settled - $start)/1n
let final_b_ua = 1e6*final
let initial_b_ua = 1e6*iout[0]
print settle_b_ns final_b_ua initial_b_ua
.endc
.end
