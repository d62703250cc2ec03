* sg13g2_dfrbpq_1 clock to Q at one table point, measured with .meas only
{models}
.temp {temp}
.param vdd={vdd}
.option {options}
.include "{netlist}"

* A fast clock pulse stores 0, D rises, the first measured CLK edge raises Q, D falls and the second lowers it
vdd vdd 0 'vdd'
vreset reset_b 0 'vdd'
vclk clk 0 pwl(0 0 0.2n 0 0.22n 'vdd' 1.0n 'vdd' 1.02n 0 {rise_1}n 0 '{rise_1}n+{ramp}n' 'vdd' {clock_fall}n 'vdd' '{clock_fall}n+{ramp}n' 0 {rise_2}n 0 '{rise_2}n+{ramp}n' 'vdd')
vd d 0 pwl(0 0 1.5n 0 1.55n 'vdd' {data_fall}n 'vdd' '{data_fall}n+0.05n' 0)
x1 q clk d reset_b vdd 0 sg13g2_dfrbpq_1
cload q 0 {load}p

.control
tran {tmax}n {stop}n 0 {tmax}n
meas tran clock_rise_1 when v(clk)='vdd/2' rise=1 td={rise_1}n
meas tran q_rise when v(q)='vdd/2' rise=1 td={rise_1}n
meas tran q_rise_20 when v(q)='0.2*vdd' rise=1 td={rise_1}n
meas tran q_rise_80 when v(q)='0.8*vdd' rise=1 td={rise_1}n
meas tran clock_rise_2 when v(clk)='vdd/2' rise=1 td={rise_2}n
meas tran q_fall when v(q)='vdd/2' fall=1 td={rise_2}n
meas tran q_fall_80 when v(q)='0.8*vdd' fall=1 td={rise_2}n
meas tran q_fall_20 when v(q)='0.2*vdd' fall=1 td={rise_2}n
meas tran q_high find v(q) at={clock_fall}n
meas tran q_low find v(q) at={end}n
quit
.endc
.end
