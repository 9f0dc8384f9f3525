* bench: input flip-flop clock-to-Q, hold and setup
* ==============================================================================
* inlatch.sp -- input flip-flop timing at one corner
* ==============================================================================

.include "$ROOT/cells/inlatch.sp"

.param period = 250n
.param start  = 20n
.param edge0  = {start + 1n}

* supplies
Vddp vddp 0 {vdd}
Vss  vss  0 0

* clock, rising edges cross half supply at edge0 + k*period
Vclk clk_src 0 pulse(0 {vdd} {start} 2n 2n 123n {period})
Rclk clk_src clk 2k

* clock-to-Q, D changes 5 ns after every edge, so Q rises at edge 1 and falls at edge 2
Vd1  d1_src 0 pwl(0 0
+ {edge0 + 4n}            0      {edge0 + 6n}            {vdd}
+ {edge0 + period + 4n}   {vdd}  {edge0 + period + 6n}   0
+ {edge0 + 2*period + 4n} 0      {edge0 + 2*period + 6n} {vdd}
+ {edge0 + 3*period + 4n} {vdd}  {edge0 + 3*period + 6n} 0)
Rd1  d1_src d1 2k
X1   d1 clk q1 vddp vss inlatch
C1   q1 0 10f

* hold, D rises 3 ns after edge 1 and falls 3 ns after edge 2
Vd2  d2_src 0 pwl(0 0
+ {edge0 + period + 2n}   0      {edge0 + period + 4n}   {vdd}
+ {edge0 + 2*period + 2n} {vdd}  {edge0 + 2*period + 4n} 0)
Rd2  d2_src d2 2k
X2   d2 clk q2 vddp vss inlatch
C2   q2 0 10f

* setup, D rises 30 ns before edge 1 and falls 30 ns before edge 2
Vd3  d3_src 0 pwl(0 0
+ {edge0 + period - 31n}   0     {edge0 + period - 29n}   {vdd}
+ {edge0 + 2*period - 31n} {vdd} {edge0 + 2*period - 29n} 0)
Rd3  d3_src d3 2k
X3   d3 clk q3 vddp vss inlatch
C3   q3 0 10f

* every flip-flop starts holding 0
.ic v(x1.m)=0 v(x1.mb)={vdd} v(x1.s)=0 v(x1.sb)={vdd}
.ic v(x2.m)=0 v(x2.mb)={vdd} v(x2.s)=0 v(x2.sb)={vdd}
.ic v(x3.m)=0 v(x3.mb)={vdd} v(x3.s)=0 v(x3.sb)={vdd}

.tran 0.05n 900n

* clock-to-Q, worse of the two edges
.meas tran tcq_rise trig v(clk) val={vdd/2} rise=2 targ v(q1) val={vdd/2} rise=1
.meas tran tcq_fall trig v(clk) val={vdd/2} rise=3 targ v(q1) val={vdd/2} fall=1
.meas tran tcq_ns   param='1e9*max(tcq_rise, tcq_fall)'

* neither late change may reach Q before the following edge
.meas tran q2_max_e1 max v(q2) from={edge0 + period}          to={edge0 + 2*period}
.meas tran q2_min_e2 min v(q2) from={edge0 + 2*period + 20n} to={edge0 + 3*period}
.meas tran hold_ok   param='(q2_max_e1 < 0.1*vdd) && (q2_min_e2 > 0.9*vdd) ? 1 : 0'

* both early changes must be captured
.meas tran q3_e1    find v(q3) at={edge0 + period + 100n}
.meas tran q3_e2    find v(q3) at={edge0 + 2*period + 100n}
.meas tran setup_ok param='(q3_e1 > 0.9*vdd) && (q3_e2 < 0.1*vdd) ? 1 : 0'

.control
set num_threads=1
.endc

.end
