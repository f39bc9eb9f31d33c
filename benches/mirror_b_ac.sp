mirror_b ac bench
.include $header
.include $netlist

* BENCH
Xdut $nodes mirror_b
Vdd vdd 0 $vdd
Vdd_dut vdd vdd_dut 0
Iin vdd nin 50u ac 1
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

* CURRENT GAIN
ac dec 100 1 100g
let gain = abs(i(vout)/i(viin))
let relative = gain/gain[0]
meas ac corner when relative=0.70710678 cross=1
let bw_b_mhz = corner/1e6
print bw_b_mhz
.endc
.end
