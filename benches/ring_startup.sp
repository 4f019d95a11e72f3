ring start-up from the latched state

vsup vdd 0 {vdd}
xbias ictle idac iring vdd 0 bias
xctle cm cm outp outn ictle vdd 0 ctle
vcm cm 0 1.2
xdac vdd vdd vdd vdd vdd dacout idac vdd 0 dac
xfilter dacout vctrl 0 filter
xring vctrl vdd vdd iring rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 cka ckb ckl vdd 0 ring

* sampler clock, retimer and logic clock loads
cload0 ph0 0 10f
cload1 ph1 0 10f
cload2 ph2 0 10f
cload3 ph3 0 10f
cload4 ph4 0 10f
cload5 ph5 0 10f
cload6 ph6 0 10f
cload7 ph7 0 10f
cload8 ph8 0 10f
cload9 ph9 0 10f
cload10 ph10 0 10f
cload11 ph11 0 10f
cload12 ph12 0 10f
cload13 ph13 0 10f
cload14 ph14 0 10f
cload15 ph15 0 10f
cload16 ph16 0 10f
cload17 ph17 0 10f
cload18 ph18 0 10f
cload19 ph19 0 10f
cloada cka 0 40f
cloadb ckb 0 40f
cloadl ckl 0 30f

* band 3 at code 31 is the hardest case for the reset pull-up
vrst rst 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)

* latched state: both outputs of a stage equal, successive stages alternating
.ic v(xring.a0)={vdd} v(xring.b0)={vdd} v(xring.a1)=0 v(xring.b1)=0 v(xring.a2)={vdd} v(xring.b2)={vdd} v(xring.a3)=0 v(xring.b3)=0 v(xring.a4)={vdd} v(xring.b4)={vdd}
.ic v(xring.a5)=0 v(xring.b5)=0 v(xring.a6)={vdd} v(xring.b6)={vdd} v(xring.a7)=0 v(xring.b7)=0 v(xring.a8)={vdd} v(xring.b8)={vdd} v(xring.a9)=0 v(xring.b9)=0

.control
set num_threads=1
tran 5p 20n 0 20p
meas tran first when v(ph0)={vdd/2} rise=1 td=3.05n
meas tran fifth when v(ph0)={vdd/2} rise=5 td=3.05n
let startup_ns = (first - 3.05e-9) * 1e9
let period_ns = (fifth - first) / 4 * 1e9
print startup_ns period_ns
.endc
.end
