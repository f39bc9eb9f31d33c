mirror supply ripple bench
.include $header
.include $cells

* EACH BLOCK
.include $file
* SUPPLY
* A 2 mm bond wire (about 1 nH/mm, 0.1 ohm) in series with a package lead and board trace (about 1 nH,
* 0.1 ohm) feeds the die's VDD, which 2 pF of other circuits' decoupling holds up.
Vsupply_${s} supply_${s} 0 $vdd
Rpackage_${s} supply_${s} package_${s} 0.3
Lpackage_${s} package_${s} vdd_${s} 3n
Cdie_${s} vdd_${s} 0 2p
Vdd_dut_${s} vdd_${s} vdd_dut_${s} 0

* LOGIC ON THE SAME VDD
* eight sky130_fd_sc_hd__inv_4 in a chain, each with 50 fF of wiring and fan-out, clocked at 100 MHz
Vclock_${s} clock_${s} 0 pulse(0 $clock 5n 100p 100p 4.9n 10n)
Xinv1_${s} clock_${s} 0 0 vdd_${s} vdd_${s} n1_${s} sky130_fd_sc_hd__inv_4
Xinv2_${s} n1_${s} 0 0 vdd_${s} vdd_${s} n2_${s} sky130_fd_sc_hd__inv_4
Xinv3_${s} n2_${s} 0 0 vdd_${s} vdd_${s} n3_${s} sky130_fd_sc_hd__inv_4
Xinv4_${s} n3_${s} 0 0 vdd_${s} vdd_${s} n4_${s} sky130_fd_sc_hd__inv_4
Xinv5_${s} n4_${s} 0 0 vdd_${s} vdd_${s} n5_${s} sky130_fd_sc_hd__inv_4
Xinv6_${s} n5_${s} 0 0 vdd_${s} vdd_${s} n6_${s} sky130_fd_sc_hd__inv_4
Xinv7_${s} n6_${s} 0 0 vdd_${s} vdd_${s} n7_${s} sky130_fd_sc_hd__inv_4
Xinv8_${s} n7_${s} 0 0 vdd_${s} vdd_${s} n8_${s} sky130_fd_sc_hd__inv_4
C1_${s} n1_${s} 0 50f
C2_${s} n2_${s} 0 50f
C3_${s} n3_${s} 0 50f
C4_${s} n4_${s} 0 50f
C5_${s} n5_${s} 0 50f
C6_${s} n6_${s} 0 50f
C7_${s} n7_${s} 0 50f
C8_${s} n8_${s} 0 50f

* BENCH
Xdut_${s} $nodes $cell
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
* RIPPLE
* the window holds eight clock edges, after the supply has settled from the first ones
tran 10p 65n 0 10p

* EACH BLOCK
let iout = -i(vout_${s})
meas tran high max iout from=25n to=65n
meas tran low min iout from=25n to=65n
meas tran vdd_high max v(vdd_${s}) from=25n to=65n
meas tran vdd_low min v(vdd_${s}) from=25n to=65n
let ripple_${s}_ua = 1e6*(high - low)
let vdd_ripple_${s}_mv = 1e3*(vdd_high - vdd_low)
print ripple_${s}_ua vdd_ripple_${s}_mv
set wr_singlescale
wrdata ripple_${s}.txt iout
.endc
.end
