mirror dc bench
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
let gain_${s} = -i(vout_${s})/i(viin_${s})
* A follower draws its current from VDD, so that is bias current too
let ibias_${s}_ua = 1e6*(i(vibias_${s}) + i(vdd_dut_${s}))
* the reference's output keeps this much from VDD
let ibias_pin_${s}_v = v(ibias_${s})
let ibias_headroom_${s}_v = v(vdd_${s}) - v(ibias_${s})
print vcas_${s}_v gain_${s} ibias_${s}_ua ibias_pin_${s}_v ibias_headroom_${s}_v

* INPUT RANGE
* The sweep runs downwards so that its first point is exactly 250 uA
dc Iin_${s} 250u 1u -1u
let error_pct = 100*abs(-i(vout_${s})/i(viin_${s}) - 1)
let flat_${s}_pct = vecmax(error_pct)
let ratio = -i(vout_${s})/i(viin_${s})
let gain_250_${s} = ratio[0]
let gain_1_${s} = ratio[length(ratio) - 1]
print flat_${s}_pct gain_1_${s} gain_250_${s}
*@tied let ibody_250_${s}_ua = 1e6*i(v.xdut_${s}.vbody)[0]
*@tied print ibody_250_${s}_ua
.endc
.end
