comparator fastest decision: logic clock edge to above, large overdrive

* The logic samples above on the rising edge of clk_logic, and the same edge reaches the comparator
* as strobe through the clock generator's strobe gate. So we measure from clk_logic to above, and
* the strobe gate's delay counts. Both inputs come from ideal sources, because the kickback of the
* real sense and reference networks only slows a decision.

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* clock generator at 2 MHz
* The counter starts in state 00, as in the clock bench, so clk_logic rises at about
* 146 ns + k * 500 ns and falls at about 396 ns + k * 500 ns.
vclock clock_source 0 pulse(0 {vdd} 20n 2n 2n 60.5n 125n)
rclock clock_source clk_in 100
xclock clk_in 0 0 vdd vdd vdd vdd 0 ph3 ph2 ph1 ph0 clk_logic strobe run clock_generator
.ic v(xclock.xfa.s1)={vdd} v(xclock.xfb.s1)={vdd}

* logic inputs, as in the calibration netlist
xclock_load clk_logic 0 0 vdd vdd clock_buffered sky130_fd_sc_hd__buf_1
xabove_load above 0 0 vdd vdd above_buffered sky130_fd_sc_hd__buf_1

* comparator inputs
* inp moves while clk_logic is low, so edges 2 to 5 decide +100, -100, +500 and -500 mV.
* Edges 0 and 1 see -100 mV and are not measured. The operating point leaves the clear timer's
* stack charged, so clear_b still falls once just before edge 1 and would hold back that decision.
vinn inn 0 0.6
vinp inp 0 pwl(0 0.5 920n 0.5 921n 0.7 1420n 0.7 1421n 0.5 1920n 0.5 1921n 1.1 2420n 1.1 2421n 0.1)
xcomparator inp inn strobe vdd 0 above comparator

.option reltol=1e-4
.option klu
* The largest step is 20 ps over the whole run, so the decision is resolved to a few ps.
.tran 20p 2.9u 0 20p
.save v(clk_logic) v(strobe) v(above)

.control
run
let half = @vsupply[dc] / 2

* clk_logic edges 2 to 5
compose rising values 1 0 1 0
let delays = vector(4)
let lags = vector(4)
let edge_index = 0
while edge_index < 4
  let window = 1100n + edge_index * 500n
  meas tran clock_edge when v(clk_logic)=$&half rise=1 td=$&window > /dev/null
  meas tran strobe_edge when v(strobe)=$&half rise=1 td=$&clock_edge > /dev/null
  if rising[edge_index] = 1
    meas tran above_edge when v(above)=$&half rise=1 td=$&clock_edge > /dev/null
  else
    meas tran above_edge when v(above)=$&half fall=1 td=$&clock_edge > /dev/null
  end
  let delays[edge_index] = (above_edge - clock_edge) * 1e9
  let lags[edge_index] = (strobe_edge - clock_edge) * 1e9
  let edge_index = edge_index + 1
end

* above must move within the strobe's high half
if vecmax(delays) > 200
  echo Error: above did not follow an edge
end

let rise_100mv_ns = delays[0]
let fall_100mv_ns = delays[1]
let rise_500mv_ns = delays[2]
let fall_500mv_ns = delays[3]
let fastest_decision_ns = vecmin(delays)
let strobe_lag_ns = vecmin(lags)
echo "rise_100mv_ns = $&rise_100mv_ns"
echo "fall_100mv_ns = $&fall_100mv_ns"
echo "rise_500mv_ns = $&rise_500mv_ns"
echo "fall_500mv_ns = $&fall_500mv_ns"
echo "fastest_decision_ns = $&fastest_decision_ns"
echo "strobe_lag_ns = $&strobe_lag_ns"
.endc

.end
