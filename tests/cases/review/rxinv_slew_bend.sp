* wg_rxinv_1 delay against input ramp time
vdd vpwr 0 {vdd}

* one copy for each ramp time, 10 ps, 200 ps and 500 ps
va1 a1 0 pwl(0 0 1n 0 1.01n {vddl} 6n {vddl} 6.01n 0)
va2 a2 0 pwl(0 0 1n 0 1.2n {vddl} 6n {vddl} 6.2n 0)
va3 a3 0 pwl(0 0 1n 0 1.5n {vddl} 6n {vddl} 6.5n 0)
x1 a1 0 0 vpwr vpwr y1 wg_rxinv_1
x2 a2 0 0 vpwr vpwr y2 wg_rxinv_1
x3 a3 0 0 vpwr vpwr y3 wg_rxinv_1
c1 y1 0 2.3f
c2 y2 0 2.3f
c3 y3 0 2.3f

* delays from half of VDDL to half of VDDH
.meas tran fall1 trig v(a1) val={vddl/2} rise=1 targ v(y1) val={vdd/2} fall=1
.meas tran fall2 trig v(a2) val={vddl/2} rise=1 targ v(y2) val={vdd/2} fall=1
.meas tran fall3 trig v(a3) val={vddl/2} rise=1 targ v(y3) val={vdd/2} fall=1
.meas tran rise1 trig v(a1) val={vddl/2} fall=1 targ v(y1) val={vdd/2} rise=1
.meas tran rise2 trig v(a2) val={vddl/2} fall=1 targ v(y2) val={vdd/2} rise=1
.meas tran rise3 trig v(a3) val={vddl/2} fall=1 targ v(y3) val={vdd/2} rise=1

* straight line through the 10 ps and 500 ps points, at 200 ps
.meas tran fall_200_ps param='fall2*1e12'
.meas tran fall_200_line_ps param='(fall1 + (fall3 - fall1) * 190 / 490) * 1e12'
.meas tran rise_200_ps param='rise2*1e12'
.meas tran rise_200_line_ps param='(rise1 + (rise3 - rise1) * 190 / 490) * 1e12'
.tran 1p 12n
.end
