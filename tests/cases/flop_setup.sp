* sg13g2_dfrbpq_1 setup of a stored 1, the data offset stepped in a control loop
{models}
.temp {temp}
.option {options}
.include "{netlist}"

* A fast clock pulse stores 0, then D's 50% point leads the measured CLK edge's by the offset
vdd vdd 0 {vdd}
vreset reset_b 0 {vdd}
vclk clk 0 pwl(0 0 0.2n 0 0.22n {vdd} 1.0n {vdd} 1.02n 0 {clock_start}n 0 {clock_end}n {vdd})
vd d 0 pwl(0 0 1.5n 0 1.6n {vdd})
x1 q clk d reset_b vdd 0 sg13g2_dfrbpq_1
cload q 0 {load}p

.control
foreach offset {offsets}
  let data_start = {data_latest}e-9 - $offset * 1e-9
  let data_end = data_start + {data_ramp}e-9
  alter @vd[pwl] = [ 0 0 $&data_start 0 $&data_end {vdd} ]
  tran {tmax}n {stop}n 0 {tmax}n
  echo "OFFSET $offset"
  meas tran clock_rise when v(clk)={half} rise=2
  meas tran q_rise when v(q)={half} rise=1 td={clock_start}n
  meas tran q_back when v(q)={half} fall=1 td={clock_start}n
  meas tran q_end find v(q) at={end}n
  destroy all
end
quit
.endc
.end
