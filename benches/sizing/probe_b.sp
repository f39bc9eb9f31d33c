* block B hand-sizing probe, lumped devices (m=) on the schematic level
.lib {models} {process}
.param wu=2 n1={n1} n2={n2} w3=5 nf3=16 l3=0.5 wb={wb} lb={lb} ib={ib} wf={wf} wg={wg} lf=0.5 kf=2
.temp {temp}

* BENCH
vdd vdd 0 {vdd} ac 0
iin vdd iin 50u ac 0
cin iin 0 50f
ibias vdd vg {{ib}}
vout out 0 0.9
vbody vcas pw 0
cpw vcas vdd 100f

* MIRROR
xm1 iin iin 0 0 sky130_fd_pr__nfet_01v8 w={{wu}} l=1 nf=1 m={{n1}} ad={{wu*0.29}} as={{wu*0.29}} pd={{2*(wu+0.29)}} ps={{2*(wu+0.29)}}
xm2 x iin 0 0 sky130_fd_pr__nfet_01v8 w={{wu}} l=1 nf=1 m={{n2}} ad={{wu*0.29}} as={{wu*0.29}} pd={{2*(wu+0.29)}} ps={{2*(wu+0.29)}}
xm3 out vcas x pw sky130_fd_pr__nfet_01v8_lvt w={{w3*nf3}} l={{l3}} nf={{nf3}} ad={{(nf3/2+1)*w3*0.29}} as={{nf3/2*w3*0.29}} pd={{(nf3+2)*(w3+0.29)}} ps={{nf3*(w3+0.29)}}

* BIAS
xb vb vb 0 0 sky130_fd_pr__nfet_01v8 w={{wb}} l={{lb}} nf=1 ad={{wb*0.29}} as={{wb*0.29}} pd={{2*(wb+0.29)}} ps={{2*(wb+0.29)}}
xs vcas vb 0 0 sky130_fd_pr__nfet_01v8 w={{wb}} l={{lb}} nf=1 m={{kf}} ad={{wb*0.29}} as={{wb*0.29}} pd={{2*(wb+0.29)}} ps={{2*(wb+0.29)}}
xg vg vg vb 0 sky130_fd_pr__nfet_01v8_lvt w={{wg}} l={{lf}} nf=1 ad={{wg*0.29}} as={{wg*0.29}} pd={{2*(wg+0.29)}} ps={{2*(wg+0.29)}}
xf vdd vg vcas 0 sky130_fd_pr__nfet_01v8_lvt w={{wf}} l={{lf}} nf=1 m={{kf}} ad={{wf*0.29}} as={{wf*0.29}} pd={{2*(wf+0.29)}} ps={{2*(wf+0.29)}}

.control
set num_threads=1
op
let gain = -i(vout)/50e-6
let vcas = v(vcas)
let vx = v(x)
let vg = v(vg)
print gain vcas vx vg
alter iin ac = 1
ac dec 20 1e3 5e9
let mag = abs(i(vout))
meas ac bw when mag=0.7071 fall=1
alter iin ac = 0
alter vdd ac = 1
ac dec 10 1 1e7
let ysup = abs(i(vout))*1e6
meas ac gsup max ysup
alter vdd ac = 0
dc vout 0.9 0.89 -0.01
let rout = 0.01/(i(vout)[1]-i(vout)[0])
print rout
dc vout 0.9 0.2 -0.005
let ratio = i(vout)/i(vout)[0]
meas dc vmin when ratio=0.99 fall=1
dc iin 250u 250u 1u
let gain250 = -i(vout)/250e-6
let ibody250 = i(vbody)*1e6
print gain250 ibody250
.endc
.end
