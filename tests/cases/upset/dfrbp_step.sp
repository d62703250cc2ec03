* sg13g2_dfrbp_1 struck on net6 at 0 with CLK high, Q = 1 and D = 0, charge stepped by 5 fC

{models}
.option seed=1 method=gear reltol=1e-4 trtol=1
.temp 25
.param supply=1.2
.param charge=5
.include "{netlist}"

vsupply vdd 0 'supply'
vreset reset_b 0 'supply'
vclk clk 0 pwl(0 0 {rise}n 0 {rise_top}n 'supply' {fall}n 'supply' {fall_bottom}n 0
+ {capture}n 0 {capture_top}n 'supply')
vd d 0 pwl(0 'supply' {data}n 'supply' {data_bottom}n 0)
xdut q q_n clk d reset_b vdd 0 sg13g2_dfrbp_1
cq q 0 1f
cqn q_n 0 1f

* I(t) = Q / (tf - tr) (exp(-t/tf) - exp(-t/tr)) with tr = 10 ps and tf = 200 ps, pushed from VDD into net6
bstrike vdd xdut.net6 i = {charge * 1e-15 / 190e-12}
+ * (exp(-max(time - {strike}e-9, 0) / 200e-12) - exp(-max(time - {strike}e-9, 0) / 10e-12))

* ngspice sets no breakpoint for a behavioural source, so this idle source cuts the steps at the strike
vcut cut 0 pwl(0 0 {strike}n 0 {strike_5}n 0 {strike_20}n 0 {strike_50}n 0 {strike_100}n 0 {strike_300}n 0)

.control
let step_fc = 5
while step_fc le 100
  alterparam charge = $&step_fc
  reset
  tran 10p {stop}n 0 0.3n
  meas tran q_end find v(q) at={end_check}n
  meas tran q_after find v(q) at={after_check}n
  echo "step $&step_fc $&q_end $&q_after"
  if q_end < 1.08 or q_after > 0.12
    break
  end
  let step_fc = step_fc + 5
end
quit
.endc
.end
