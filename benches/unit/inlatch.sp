* bench: input flip-flop hold, capture and clock-to-Q behind the macro clock buffer
* ==============================================================================
* inlatch.sp -- input flip-flop timing and set at one corner
* ==============================================================================

.include "$ROOT/cells/inlatch.sp"

.param period = 250n
.param start  = 20n
.param edge0  = {start + 1n}
.param setup  = 50n

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Vddp vddp 0 {vdd}
Vss  vss  0 0

* pin clock, rising edges cross half supply at edge0 + k*period
Vclk clk_src 0 pulse(0 {vdd} {start} 2n 2n 123n {period})
Rclk clk_src clk 2k

* macro clock path: kit buffer, decoder, 24 flip-flops and the local inverter
Xbuf  clki clk  vddp vss sg13g2_buf_2
Xinv  clkb clki vddp vss sg13g2_inv_1
Xnand rclk clkb vddp vddp vss sg13g2_nand2_1
* estimated wire, 250 um of Metal2 along the latch row to the decoder
Cclki clki vss 50f

* ------------------------------------------------------------------------------
* Data pins
* ------------------------------------------------------------------------------
* Values driven after edges 0 to 7: 1 0 1 1 0 0 1 0, 0 before edge 0. The
* hold pins change 5 ns after each pin edge, the setup pins 50 ns before the
* edge that captures them.

Vhold hold_src 0 pwl(0 0
+ {edge0 + 0*period + 4n} 0     {edge0 + 0*period + 6n} {vdd}
+ {edge0 + 1*period + 4n} {vdd} {edge0 + 1*period + 6n} 0
+ {edge0 + 2*period + 4n} 0     {edge0 + 2*period + 6n} {vdd}
+ {edge0 + 4*period + 4n} {vdd} {edge0 + 4*period + 6n} 0
+ {edge0 + 6*period + 4n} 0     {edge0 + 6*period + 6n} {vdd}
+ {edge0 + 7*period + 4n} {vdd} {edge0 + 7*period + 6n} 0)
Bholdb holdb_src 0 v={vdd} - v(hold_src)

Vsetup setup_src 0 pwl(0 0
+ {edge0 + 1*period - setup - 1n} 0     {edge0 + 1*period - setup + 1n} {vdd}
+ {edge0 + 2*period - setup - 1n} {vdd} {edge0 + 2*period - setup + 1n} 0
+ {edge0 + 3*period - setup - 1n} 0     {edge0 + 3*period - setup + 1n} {vdd}
+ {edge0 + 5*period - setup - 1n} {vdd} {edge0 + 5*period - setup + 1n} 0
+ {edge0 + 7*period - setup - 1n} 0     {edge0 + 7*period - setup + 1n} {vdd}
+ {edge0 + 8*period - setup - 1n} {vdd} {edge0 + 8*period - setup + 1n} 0)
Bsetupb setupb_src 0 v={vdd} - v(setup_src)

Rd1 hold_src   d1 2k
Rd2 holdb_src  d2 2k
Rd3 setup_src  d3 2k
Rd4 setupb_src d4 2k

* ------------------------------------------------------------------------------
* Flip-flops on clki
* ------------------------------------------------------------------------------

X1  d1  clki vss q1  vddp vss inlatch
X2  d2  clki vss q2  vddp vss inlatch
X3  d3  clki vss q3  vddp vss inlatch
X4  d4  clki vss q4  vddp vss inlatch
C1  q1  vss 10f
C2  q2  vss 10f
C3  q3  vss 10f
C4  q4  vss 10f

* the other twenty, holding 0
X5  vss clki vss q5  vddp vss inlatch
X6  vss clki vss q6  vddp vss inlatch
X7  vss clki vss q7  vddp vss inlatch
X8  vss clki vss q8  vddp vss inlatch
X9  vss clki vss q9  vddp vss inlatch
X10 vss clki vss q10 vddp vss inlatch
X11 vss clki vss q11 vddp vss inlatch
X12 vss clki vss q12 vddp vss inlatch
X13 vss clki vss q13 vddp vss inlatch
X14 vss clki vss q14 vddp vss inlatch
X15 vss clki vss q15 vddp vss inlatch
X16 vss clki vss q16 vddp vss inlatch
X17 vss clki vss q17 vddp vss inlatch
X18 vss clki vss q18 vddp vss inlatch
X19 vss clki vss q19 vddp vss inlatch
X20 vss clki vss q20 vddp vss inlatch
X21 vss clki vss q21 vddp vss inlatch
X22 vss clki vss q22 vddp vss inlatch
X23 vss clki vss q23 vddp vss inlatch
X24 vss clki vss q24 vddp vss inlatch

.ic v(x1.m)=0      v(x1.mb)={vdd} v(x1.s)=0      v(x1.sb)={vdd}
.ic v(x2.m)={vdd}  v(x2.mb)=0     v(x2.s)={vdd}  v(x2.sb)=0
.ic v(x3.m)=0      v(x3.mb)={vdd} v(x3.s)=0      v(x3.sb)={vdd}
.ic v(x4.m)={vdd}  v(x4.mb)=0     v(x4.s)={vdd}  v(x4.sb)=0
.ic v(x5.m)=0  v(x5.mb)={vdd}  v(x5.s)=0  v(x5.sb)={vdd}
.ic v(x6.m)=0  v(x6.mb)={vdd}  v(x6.s)=0  v(x6.sb)={vdd}
.ic v(x7.m)=0  v(x7.mb)={vdd}  v(x7.s)=0  v(x7.sb)={vdd}
.ic v(x8.m)=0  v(x8.mb)={vdd}  v(x8.s)=0  v(x8.sb)={vdd}
.ic v(x9.m)=0  v(x9.mb)={vdd}  v(x9.s)=0  v(x9.sb)={vdd}
.ic v(x10.m)=0 v(x10.mb)={vdd} v(x10.s)=0 v(x10.sb)={vdd}
.ic v(x11.m)=0 v(x11.mb)={vdd} v(x11.s)=0 v(x11.sb)={vdd}
.ic v(x12.m)=0 v(x12.mb)={vdd} v(x12.s)=0 v(x12.sb)={vdd}
.ic v(x13.m)=0 v(x13.mb)={vdd} v(x13.s)=0 v(x13.sb)={vdd}
.ic v(x14.m)=0 v(x14.mb)={vdd} v(x14.s)=0 v(x14.sb)={vdd}
.ic v(x15.m)=0 v(x15.mb)={vdd} v(x15.s)=0 v(x15.sb)={vdd}
.ic v(x16.m)=0 v(x16.mb)={vdd} v(x16.s)=0 v(x16.sb)={vdd}
.ic v(x17.m)=0 v(x17.mb)={vdd} v(x17.s)=0 v(x17.sb)={vdd}
.ic v(x18.m)=0 v(x18.mb)={vdd} v(x18.s)=0 v(x18.sb)={vdd}
.ic v(x19.m)=0 v(x19.mb)={vdd} v(x19.s)=0 v(x19.sb)={vdd}
.ic v(x20.m)=0 v(x20.mb)={vdd} v(x20.s)=0 v(x20.sb)={vdd}
.ic v(x21.m)=0 v(x21.mb)={vdd} v(x21.s)=0 v(x21.sb)={vdd}
.ic v(x22.m)=0 v(x22.mb)={vdd} v(x22.s)=0 v(x22.sb)={vdd}
.ic v(x23.m)=0 v(x23.mb)={vdd} v(x23.s)=0 v(x23.sb)={vdd}
.ic v(x24.m)=0 v(x24.mb)={vdd} v(x24.s)=0 v(x24.sb)={vdd}

* ------------------------------------------------------------------------------
* Row decoder clock input
* ------------------------------------------------------------------------------
* The decoder's two port-clock stages as drawn in the rowdec cell, each loaded
* by its eight low-line drivers collapsed into one wide gate.

.subckt decclk CLK RE WE VDDP VSS
Xrep  reb  RE   VDDP VDDP sg13_lv_pmos w=0.3u  l=0.18u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
Xren  reb  RE   VSS  VSS  sg13_lv_nmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
Xrcp1 rcx  reb  VDDP VDDP sg13_lv_pmos w=14u   l=0.18u as=4.2p   ad=4.2p   ps=28.6u pd=28.6u
Xrcp2 rclk CLK  rcx  VDDP sg13_lv_pmos w=14u   l=0.18u as=4.2p   ad=4.2p   ps=28.6u pd=28.6u
Xrcn1 rclk CLK  VSS  VSS  sg13_lv_nmos w=8u    l=0.25u as=2.4p   ad=2.4p   ps=16.6u pd=16.6u
Xrcn2 rclk reb  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.18u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
Xwep  web  WE   VDDP VDDP sg13_lv_pmos w=0.3u  l=0.18u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
Xwen  web  WE   VSS  VSS  sg13_lv_nmos w=0.15u l=0.18u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
Xwcp1 wcx  web  VDDP VDDP sg13_lv_pmos w=7u    l=0.18u as=2.1p   ad=2.1p   ps=14.6u pd=14.6u
Xwcp2 wclk CLK  wcx  VDDP sg13_lv_pmos w=7u    l=0.18u as=2.1p   ad=2.1p   ps=14.6u pd=14.6u
Xwcn1 wclk CLK  VSS  VSS  sg13_lv_nmos w=4u    l=0.25u as=1.2p   ad=1.2p   ps=8.6u  pd=8.6u
Xwcn2 wclk web  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.18u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
* eight 12u pull-ups and eight 3u pull-downs on rclk
Xrlp  VDDP rclk VDDP VDDP sg13_lv_pmos w=96u   l=0.18u as=28.8p  ad=28.8p  ps=192.6u pd=192.6u
Xrln  VSS  rclk VSS  VSS  sg13_lv_nmos w=24u   l=0.25u as=7.2p   ad=7.2p   ps=48.6u pd=48.6u
* eight 5u pull-ups and eight 1u pull-downs on wclk
Xwlp  VDDP wclk VDDP VDDP sg13_lv_pmos w=40u   l=0.18u as=12p    ad=12p    ps=80.6u pd=80.6u
Xwln  VSS  wclk VSS  VSS  sg13_lv_nmos w=8u    l=0.25u as=2.4p   ad=2.4p   ps=16.6u pd=16.6u
.ends

* read port enabled, as in a read cycle
Xdec clki vddp vss vddp vss decclk

* ------------------------------------------------------------------------------
* Set while the periphery rail ramps
* ------------------------------------------------------------------------------
* Own rail and clock buffer, D held low. SET falls after edge 4, and edge 5
* must then capture the 0.

Vramp vramp 0 pwl(0 0 100n 0 300n {vdd})
Vset  set   0 pwl(0 {vdd} {edge0 + 4*period + 100n} {vdd} {edge0 + 4*period + 102n} 0)
Xbufr clkr clk vramp vss sg13g2_buf_2
Xset  vss  clkr set qset vramp vss inlatch
Cset  qset vss 10f

.tran 1n {edge0 + 9*period}

.csparam supply = {vdd}
.csparam edge   = {edge0}
.csparam per    = {period}

.control
set num_threads=1

* no transient operating point
* It does not hold the .ic values, so a cell or flip-flop can start flipped.
* An operating point that fails must stop the run instead.
optran 1 1 1 0 10u 0
run
rusage all

* Q must settle within 60 ns of the edge, for the row decoder
let half   = supply/2
let settle = 60n
compose drive values 1 0 1 1 0 0 1 0

let errors = 0
let worst  = 0

* capture and hold at edges 1 to 8
let dut = 1
while dut le 4
  let k = 1
  while k le 8
    let t1 = edge + k*per
    let t2 = t1 + settle
    let t3 = t1 + per
    let first = 0
    let final = drive[k-1]
    if k ge 2
      let first = drive[k-2]
    end
    if (dut eq 2) or (dut eq 4)
      let final = 1 - final
      let first = 1 - first
    end
    let late = (time ge t2) * (time le t3)
    let early = (time ge t1) * (time le t2)
    let q = v(q$&dut)
    if final eq 1
      let bad = vecmin(q*late + supply*(1 - late)) lt 0.9*supply
    else
      let bad = vecmax(q*late) gt 0.1*supply
    end
    if first eq final
      if final eq 1
        let bad = bad + (vecmin(q*early + supply*(1 - early)) lt half)
      else
        let bad = bad + (vecmax(q*early) gt half)
      end
    else
      let tclk = -1
      let tq = -1
      let from = t1 - 20n
      meas tran tclk when v(clk)=$&half rise=1 from=$&from to=$&t2
      if final eq 1
        meas tran tq when v(q$&dut)=$&half rise=1 from=$&t1 to=$&t3
      else
        meas tran tq when v(q$&dut)=$&half fall=1 from=$&t1 to=$&t3
      end
      if (tclk lt 0) or (tq lt 0)
        let bad = bad + 1
      else
        let worst = max(worst, tq - tclk)
      end
    end
    if bad gt 0
      echo "wrong capture: flip-flop $&dut, edge $&k"
      let errors = errors + 1
    end
    let k = k + 1
  end
  let dut = dut + 1
end

* clock insertion, pin to clki and to the local clock
let tpin = -1
let tbuf = -1
let tck  = -1
meas tran tpin when v(clk)=$&half rise=2
meas tran tbuf when v(clki)=$&half rise=2
meas tran tck  when v(x1.ck)=$&half rise=2
let insert_buf_ns = 1e9*(tbuf - tpin)
let insert_ck_ns  = 1e9*(tck - tpin)

* set, Q high at the end of the ramp and through edges 1 to 4, low after edge 5
let keep = (time ge 320n) * (time le edge + 4*per + 100n)
let set_errors = vecmin(v(qset)*keep + supply*(1 - keep)) lt 0.9*supply
let after = (time ge edge + 5*per + settle) * (time le edge + 6*per)
let set_errors = set_errors + (vecmax(v(qset)*after) gt 0.1*supply)

let hold_errors = errors
print hold_errors
print set_errors
* no clock-to-Q is printed unless an edge gave one
if worst gt 0
  let tcq_ns = 1e9*worst
  print tcq_ns
end
print insert_buf_ns
print insert_ck_ns
quit
.endc

.end
