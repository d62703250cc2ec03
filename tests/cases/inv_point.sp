* sg13g2_inv_1 at one table point, measured with .meas only
{models}
.temp {temp}
.param vdd={vdd}
.option {options}
.include "{netlist}"

vdd vdd 0 'vdd'
vin a 0 pwl(0 0 {rise_at}n 0 '{rise_at}n+{ramp}n' 'vdd' {fall_at}n 'vdd' '{fall_at}n+{ramp}n' 0)
x1 y a vdd 0 sg13g2_inv_1
cload y 0 {load}p

vdc adc 0 0 ac 1
vddc vddc 0 'vdd'
x2 ydc adc vddc 0 sg13g2_inv_1

.control
tran {tmax}n {stop}n 0 {tmax}n
meas tran in_rise when v(a)='vdd/2' rise=1
meas tran out_fall when v(y)='vdd/2' fall=1
meas tran in_fall when v(a)='vdd/2' fall=1
meas tran out_rise when v(y)='vdd/2' rise=1
meas tran fall_80 when v(y)='0.8*vdd' fall=1
meas tran fall_20 when v(y)='0.2*vdd' fall=1
meas tran rise_20 when v(y)='0.2*vdd' rise=1
meas tran rise_80 when v(y)='0.8*vdd' rise=1
meas tran charge_first integ i(vdd) from={rise_at}n to={fall_at}n
meas tran charge_second integ i(vdd) from={fall_at}n to={stop}n
meas tran pin_first integ i(vin) from={rise_at}n to={fall_at}n
print in_rise out_fall in_fall out_rise fall_80 fall_20 rise_20 rise_80 charge_first charge_second pin_first
ac lin 1 1meg 1meg
let cin = -imag(i(vdc)) / (2 * pi * 1e6)
print cin
quit
.endc
.end
