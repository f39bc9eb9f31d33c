mirror_b supply ripple bench
.include $header
.include $netlist
.include $cells

* SUPPLY
* A 2 mm bond wire (about 1 nH/mm, 0.1 ohm) in series with a package lead and board trace (about 1 nH,
* 0.1 ohm) feeds the die's VDD, which 2 pF of other circuits' decoupling holds up.
Vsupply supply 0 $vdd
Rpackage supply package 0.3
Lpackage package vdd 3n
Cdie vdd 0 2p
Vdd_dut vdd vdd_dut 0

* LOGIC ON THE SAME VDD
* eight sky130_fd_sc_hd__inv_4 in a chain, each with 50 fF of wiring and fan-out, clocked at 100 MHz
Vclock clock 0 pulse(0 $clock 5n 100p 100p 4.9n 10n)
Xinv1 clock 0 0 vdd vdd n1 sky130_fd_sc_hd__inv_4
Xinv2 n1 0 0 vdd vdd n2 sky130_fd_sc_hd__inv_4
Xinv3 n2 0 0 vdd vdd n3 sky130_fd_sc_hd__inv_4
Xinv4 n3 0 0 vdd vdd n4 sky130_fd_sc_hd__inv_4
Xinv5 n4 0 0 vdd vdd n5 sky130_fd_sc_hd__inv_4
Xinv6 n5 0 0 vdd vdd n6 sky130_fd_sc_hd__inv_4
Xinv7 n6 0 0 vdd vdd n7 sky130_fd_sc_hd__inv_4
Xinv8 n7 0 0 vdd vdd n8 sky130_fd_sc_hd__inv_4
C1 n1 0 50f
C2 n2 0 50f
C3 n3 0 50f
C4 n4 0 50f
C5 n5 0 50f
C6 n6 0 50f
C7 n7 0 50f
C8 n8 0 50f

* BENCH
Xdut $nodes mirror_b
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
op
let vcas_v = v(xdut.$pocket)
$junction
print vcas_v

* RIPPLE
* the window holds eight clock edges, after the supply has settled from the first ones
tran 10p 65n 0 10p
let iout = -i(vout)
meas tran high max iout from=25n to=65n
meas tran low min iout from=25n to=65n
meas tran vdd_high max v(vdd) from=25n to=65n
meas tran vdd_low min v(vdd) from=25n to=65n
let ripple_b_ua = 1e6*(high - low)
let vdd_ripple_mv = 1e3*(vdd_high - vdd_low)
print ripple_b_ua vdd_ripple_mv
set wr_singlescale
wrdata ripple.txt iout
.endc
.end
