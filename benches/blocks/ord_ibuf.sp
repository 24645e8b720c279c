ord_ibuf test
vdd vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 100p 50p 50p 1n 2n)
x1 a y vdd 0 ord_ibuf
c1 y 0 10f
.tran 1p 5n
.meas tran tpd trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.end
