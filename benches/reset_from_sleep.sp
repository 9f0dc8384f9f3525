* bench: reset from sleep keeps every retained word
* ==============================================================================
* reset_from_sleep.sp -- reset while asleep, start-up, all rows read
* ==============================================================================

.include "../netlists/slice.sp"
.include "../netlists/column.sp"
.include "../netlists/rowload.sp"
.include "../netlists/ctrl.sp"

* supplies through their source resistance
Vdd_src  vdd_src  0 {vdd}
Rdd      vdd_src  vdd 1
Vret_src vret_src 0 {vret}
Rret     vret_src vret 10

* clock, 4 MHz, rising edges at k * 250 ns
Vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
Rclk clk_src clk 2k

* sleep at edge 7, reset from edge 10 to edge 12, blocked writes, reads
.include "slice_reset_pins.inc"

Xmac clk rst_n sleep wen a0 a1 a2 a3 a4 a5 din0 dout0 ready vdd vret 0
+ vddp vddm vddpc vddmc pistil_slice

* column supply ammeters
Vcol_p vddp vddpc 0
Vcol_m vddm vddmc 0

* output loads
Cdout0 dout0 0 10f
Cready ready 0 10f

* data, inverse checkerboard
.include "../netlists/slice_ic.inc"

.save v(clk) v(vdd) v(rst_n) v(sleep) v(ready) v(dout0) v(vddm) v(vddp)
.save v(xmac.actb) v(xmac.perb) v(xmac.idle)
.save v(xmac.wwl50) v(xmac.wwl13) v(xmac.wwl44) v(xmac.wwl21) v(xmac.wwl63) v(xmac.wwl0)
.save v(xmac.wwl32) v(xmac.wwl7) v(xmac.wwl58) v(xmac.wwl26) v(xmac.wwl39)
.include "../netlists/slice_save.inc"

.control
set num_threads=1

* no transient operating point
* It does not hold the .ic values, so a cell or flip-flop can start flipped.
* An operating point that fails must stop the run instead.
optran 1 1 1 0 10u 0
tran 20n 20750n

* half supply, for the levels below
meas tran vdd_level find v(vdd) at=100n
let half = vdd_level / 2
set half_v = "$&half"

* sequence times, cell and read checks
.include "slice_reset_checks.inc"

* state before the sleep, after the first start-up
meas tran rail_vddm find v(vddm) at=$tcheck
meas tran rail_vddp find v(vddp) at=$tcheck
.include "../netlists/slice_state.inc"
if state_worst < 0.8
  let reset_errors = reset_errors + 1
end

* array rail from the reset to the header swap, and the blocked rows' write
* wordlines from the reset to the first read
let vddm_reset_max = -1
meas tran vddm_reset_max max v(vddm) from=$reset_assert to=$swap_edge
if vddm_reset_max < 0
  let reset_errors = reset_errors + 1
  echo "Error: no array rail level in the reset"
end
let wwl_reset_max = 0
foreach row 50 13 44 21 63 0 32 7 58 26 39
  let wwl_level = -1
  meas tran wwl_level max v(xmac.wwl$row) from=$reset_assert to=$cell_check
  if wwl_level < -0.5
    let reset_errors = reset_errors + 1
    echo "Error: no level of WWL$row in the reset"
  end
  if wwl_level > wwl_reset_max
    let wwl_reset_max = wwl_level
  end
end
let vddm_reset_max_v = vddm_reset_max
let wwl_reset_max_v = wwl_reset_max
print vddm_reset_max_v wwl_reset_max_v

* READY after the reset
let ready_reset_s = -1
meas tran ready_reset_s when v(ready)=$half_v rise=1 td=$reset_assert
if ready_reset_s < 0
  let reset_errors = reset_errors + 1
  echo "Error: READY did not rise after the reset"
end

print reset_errors
rusage all
.endc

.end
