* sg13g2_inv_1 at {vdd} V stepped as the low-voltage bench steps it, measured with .meas only
{models}
.temp {temp}
.option {options}
.include "{netlist}"

vdd vdd 0 {vdd}
va a 0 pwl(0 0 180n 0 180.1n {vdd} 360n {vdd} 360.1n 0)
x1 y a vdd 0 sg13g2_inv_1
cy y 0 10f

.control
tran 0.36n 540n 0 0.36n
meas tran fall_delay trig v(a) val={vdd}/2 rise=1 targ v(y) val={vdd}/2 fall=1
meas tran rise_delay trig v(a) val={vdd}/2 fall=1 targ v(y) val={vdd}/2 rise=1
print fall_delay rise_delay
.endc
.end
