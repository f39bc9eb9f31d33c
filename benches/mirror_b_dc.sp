mirror_b dc bench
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

.control
set num_threads=1

* AT 50 UA
op
let vcas_v = v(xdut.$pocket)
$junction
let gain_b = -i(vout)/i(viin)
* The follower MF draws its current from VDD, so that is bias current too
let ibias_b_ua = 1e6*(i(vibias) + i(vdd_dut))
* the reference's output keeps this much from VDD
let ibias_pin_v = v(ibias)
let ibias_headroom_b_v = v(vdd) - v(ibias)
print vcas_v gain_b ibias_b_ua ibias_pin_v ibias_headroom_b_v

* INPUT RANGE
* The sweep runs downwards so that its first point is exactly 250 uA
dc Iin 250u 1u -1u
let error_pct = 100*abs(-i(vout)/i(viin) - 1)
let flat_b_pct = vecmax(error_pct)
let ratio = -i(vout)/i(viin)
let gain_250_b = ratio[0]
let gain_1_b = ratio[length(ratio) - 1]
let ibody_250_b_ua = 1e6*i(v.xdut.vbody)[0]
print flat_b_pct gain_1_b gain_250_b ibody_250_b_ua
.endc
.end
