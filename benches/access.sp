* bench: read access at the slow corner
* ==============================================================================
* access.sp -- falling clock edge to DOUT
* ==============================================================================

.include "../netlists/macro.sp"
.include "../netlists/array.sp"
.include "../netlists/ctrl.sp"

* supplies through their source resistance
Vdd_src  vdd_src  0 {vdd}
Rdd      vdd_src  vdd 1
Vret_src vret_src 0 {vret}
Rret     vret_src vret 10

* clock, 4 MHz, rising edges at k * 250 ns
Vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
Rclk clk_src clk 2k

* reset released before edge 1, no sleep
Vrst   rst_src   0 pwl(0 0 150n 0 152n {vdd})
Rrst   rst_src   rst_n 2k
Vsleep sleep_src 0 0
Rsleep sleep_src sleep 2k

* address, write enable and data
.include "macro_access_pins.inc"

Xmac clk rst_n sleep wen a0 a1 a2 a3 a4 a5
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ ready vdd vret 0 pistil_macro

* output loads
Cdout0  dout0  0 10f
Cdout1  dout1  0 10f
Cdout2  dout2  0 10f
Cdout3  dout3  0 10f
Cdout4  dout4  0 10f
Cdout5  dout5  0 10f
Cdout6  dout6  0 10f
Cdout7  dout7  0 10f
Cdout8  dout8  0 10f
Cdout9  dout9  0 10f
Cdout10 dout10 0 10f
Cdout11 dout11 0 10f
Cdout12 dout12 0 10f
Cdout13 dout13 0 10f
Cdout14 dout14 0 10f
Cdout15 dout15 0 10f
Cready  ready  0 10f

* initial data, inverse checkerboard
.include "../netlists/macro_ic.inc"


.save v(clk) v(ready) v(vdd) v(xmac.vddm) v(xmac.vddp) v(xmac.sat)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save v(xmac.rwl63) v(xmac.rbl15) v(xmac.rout15) v(xmac.xrep.rwl) v(xmac.xrep.det) v(xmac.strobe) v(xmac.q15)
.include "../netlists/macro_save.inc"

.control
set num_threads=1

* no transient operating point
* It does not hold the .ic values, so a cell or flip-flop can start flipped.
* An operating point that fails must stop the run instead.
optran 1 1 1 0 10u 0
tran 20n 3000n

* start-up
meas tran trim_saturated find v(xmac.sat) at=1700n

* state at measurement start, the rising edge of the first write
set tcheck = 1740n
meas tran rail_vddm find v(xmac.vddm) at=1740n
meas tran rail_vddp find v(xmac.vddp) at=1740n
.include "../netlists/macro_state.inc"

* read data
meas tran vdd_level find v(vdd) at=1740n
let half_rail = vdd_level / 2
set half_v = "$&half_rail"

.include "macro_access_checks.inc"

* read access, falling clock edge to the last DOUT bit
* The idle cycles before the first write read row 0, so DOUT15 shows 0 and
* every other bit 1 when the reads start. Row 62 reads as ones and row 63
* (the far row, every bit a cell) as zeros, so the reads in cycles 10 and 11
* move every bit, down and then up, and set the access time. Every bit may
* move at most once a read. Each measure's vector is reset first, because a
* failed measure keeps its old value.
let tacc_worst = 0
let extra_transitions = 0
foreach cycle 9 10 11
  let fall_window = $cycle * 250e-9 + 100e-9
  let next_window = fall_window + 250e-9
  let clk_fall = -1
  meas tran clk_fall when v(clk)=$half_v fall=1 from=$&fall_window to=$&next_window
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let dout_low = -1
    let dout_high = -1
    meas tran dout_low min v(dout$bit) from=$&fall_window to=$&next_window
    meas tran dout_high max v(dout$bit) from=$&fall_window to=$&next_window
    let crossed = 0
    if dout_low < half_rail & dout_high > half_rail
      let crossed = 1
    end
    if clk_fall < 0 | dout_high < 0
      let extra_transitions = extra_transitions + 1
      echo "Error: no clock edge or no DOUT$bit level in cycle $cycle"
    end
    if crossed > 0
      let first_cross = -1
      let last_cross = -1
      meas tran first_cross when v(dout$bit)=$half_v cross=1 from=$&fall_window to=$&next_window
      meas tran last_cross when v(dout$bit)=$half_v cross=last from=$&fall_window to=$&next_window
      if last_cross - first_cross > 1e-12 | first_cross < 0
        let extra_transitions = extra_transitions + 1
        echo "DOUT$bit moved more than once in cycle $cycle"
      end
      if $cycle > 9 & last_cross - clk_fall > tacc_worst
        let tacc_worst = last_cross - clk_fall
      end
    else
      if $cycle > 9
        let extra_transitions = extra_transitions + 1
        echo "DOUT$bit did not move in cycle $cycle"
      end
    end
  end
end
let tacc_ns = 1e9 * tacc_worst
print extra_transitions
print tacc_ns

* stages of the read of row 63, bit 15, from the falling edge
let fall_window = 10 * 250e-9 + 100e-9
let next_window = fall_window + 250e-9
meas tran edge_s when v(clk)=$half_v fall=1 from=$&fall_window to=$&next_window
meas tran rwl_s when v(xmac.rwl63)=$half_v rise=1 from=$&fall_window to=$&next_window
meas tran rbl_s when v(xmac.rbl15)=$half_v fall=1 from=$&fall_window to=$&next_window
meas tran replica_wl_s when v(xmac.xrep.rwl)=$half_v rise=1 from=$&fall_window to=$&next_window
meas tran detector_s when v(xmac.xrep.det)=$half_v rise=1 from=$&fall_window to=$&next_window
meas tran strobe_s when v(xmac.strobe)=$half_v rise=1 from=$&fall_window to=$&next_window
meas tran buffer_s when v(xmac.rout15)=$half_v rise=1 from=$&fall_window to=$&next_window
meas tran q_s when v(xmac.q15)=$half_v rise=1 from=$&fall_window to=$&next_window
meas tran dout_s when v(dout15)=$half_v fall=1 from=$&fall_window to=$&next_window
let stage_rwl_ns = 1e9 * (rwl_s - edge_s)
let stage_rbl_half_ns = 1e9 * (rbl_s - edge_s)
let stage_buffer_ns = 1e9 * (buffer_s - edge_s)
let stage_replica_wl_ns = 1e9 * (replica_wl_s - edge_s)
let stage_detector_ns = 1e9 * (detector_s - edge_s)
let stage_strobe_ns = 1e9 * (strobe_s - edge_s)
let stage_q_ns = 1e9 * (q_s - edge_s)
let stage_dout_ns = 1e9 * (dout_s - edge_s)
print stage_rwl_ns stage_rbl_half_ns stage_buffer_ns stage_replica_wl_ns stage_detector_ns
print stage_strobe_ns stage_q_ns stage_dout_ns
rusage all
.endc

.end
