mirror_b cross-check of the block B benches
.include header.spice
.include mirror_b_pocket.spice

* BENCH
Xdut iin iout ibias vddblock vss mirror_b
Vdd vdd 0 1.8
Vblock vdd vddblock 0
Vss vss 0 0
Iin vdd iin 50u
* IBIAS from the die's reference, a 4/1 um pfet mirror on VDD, each finger with whole strips
Iref nref 0 5u
Xref_in nref nref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xref_out ibias nref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vout iout 0 0.9
Cin iin 0 50f

* POCKET JUNCTION
* The kit diode sits alone on its own source, so its quantised DC current stays out of the mirror.
* Its .ac capacitance at the bias then sets the block's pocket capacitor.
Vjunction dnw 0 0.9 ac 1
Xjunction 0 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=300 perim=70

.control
set num_threads=1

* OPERATING POINT
op
let vcas = v(xdut.vcas)
let gain = -i(vout)/50u
* Bias current from the current balance at the block terminals
let ibias_ua = 1e6*(i(vss) - 50u + i(vout))
print vcas gain ibias_ua

* POCKET CAPACITANCE AT THE BIAS
let reverse = 1.8 - vcas
alter vjunction dc = $&reverse
ac lin 1 1meg 1meg
let cpocket_ff = -1e15*imag(i(vjunction))/(2*pi*1e6)
print cpocket_ff
let cpocket = 1e-15*cpocket_ff
alter c.xdut.cpocket = $&cpocket

* BODY CURRENT AT 250 UA FROM THE DEVICE JUNCTIONS
alter iin dc=250u
op
let ibody_250_ua = 0
let ibody_250_ua = ibody_250_ua + @m.xdut.xm3_0.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xm3_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
let ibody_250_ua = ibody_250_ua + @m.xdut.xm3_1.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xm3_1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let ibody_250_ua = ibody_250_ua + @m.xdut.xm3_2.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xm3_2.msky130_fd_pr__nfet_01v8_lvt[ibd]
let ibody_250_ua = ibody_250_ua + @m.xdut.xm3_3.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xm3_3.msky130_fd_pr__nfet_01v8_lvt[ibd]
let ibody_250_ua = ibody_250_ua + @m.xdut.xm3_4.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xm3_4.msky130_fd_pr__nfet_01v8_lvt[ibd]
let ibody_250_ua = ibody_250_ua + @m.xdut.xm3_5.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xm3_5.msky130_fd_pr__nfet_01v8_lvt[ibd]
let ibody_250_ua = ibody_250_ua + @m.xdut.xm3_6.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xm3_6.msky130_fd_pr__nfet_01v8_lvt[ibd]
let ibody_250_ua = ibody_250_ua + @m.xdut.xm3_7.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xm3_7.msky130_fd_pr__nfet_01v8_lvt[ibd]
let ibody_250_ua = ibody_250_ua + @m.xdut.xm3_8.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xm3_8.msky130_fd_pr__nfet_01v8_lvt[ibd]
let ibody_250_ua = ibody_250_ua + @m.xdut.xm3_9.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xm3_9.msky130_fd_pr__nfet_01v8_lvt[ibd]
let ibody_250_ua = ibody_250_ua + @m.xdut.xm3_10.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xm3_10.msky130_fd_pr__nfet_01v8_lvt[ibd]
let ibody_250_ua = ibody_250_ua + @m.xdut.xm3_11.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xm3_11.msky130_fd_pr__nfet_01v8_lvt[ibd]
let ibody_250_ua = ibody_250_ua + @m.xdut.xm3_12.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xm3_12.msky130_fd_pr__nfet_01v8_lvt[ibd]
let ibody_250_ua = ibody_250_ua + @m.xdut.xm3_13.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xm3_13.msky130_fd_pr__nfet_01v8_lvt[ibd]
let ibody_250_ua = ibody_250_ua + @m.xdut.xm3_14.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xm3_14.msky130_fd_pr__nfet_01v8_lvt[ibd]
let ibody_250_ua = ibody_250_ua + @m.xdut.xm3_15.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xm3_15.msky130_fd_pr__nfet_01v8_lvt[ibd]
let ibody_250_ua = 1e6*ibody_250_ua
let vcas_250 = v(xdut.vcas)
print ibody_250_ua vcas_250
alter iin dc=50u

* INPUT RANGE ON A QUARTER MICROAMP GRID
dc Iin 1u 250u 0.25u
let input = 1u + 0.25u*vector(length(i(vout)))
let ratio = -i(vout)/input
let flat_pct = 100*vecmax(abs(ratio - 1))
let gain_1 = ratio[0]
let gain_250 = ratio[length(ratio) - 1]
print flat_pct gain_1 gain_250

* OUTPUT ADMITTANCE AT 1 HZ
alter vout ac=1
ac lin 1 1 1
let rout_mohm = 1e-6/real(-i(vout))
print rout_mohm

* COMPLIANCE ON A 0.2 MV GRID
dc Vout 0.9 0.2 -0.2m
let drawn = -i(vout)
meas dc vmin_v when drawn=0.99*drawn[0] cross=1

* BANDWIDTH ON A 100 KHZ GRID
alter vout ac=0
alter iin ac=1
ac lin 1 1 1
let low = abs(i(vout))
set threshold = "$&low"
ac lin 4001 100meg 500meg
let gain = abs(i(vout))/$threshold
meas ac bw_hz when gain=0.70710678 cross=1

* SUPPLY AT 1 HZ AND 10 MHZ
alter iin ac=0
alter vdd ac=1
ac lin 1 1 1
let gsup_1hz_us = 1e6*abs(i(vout))
print gsup_1hz_us
ac lin 1 10meg 10meg
let gsup_10mhz_us = 1e6*abs(i(vout))
print gsup_10mhz_us
.endc
.end
