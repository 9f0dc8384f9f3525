* bench: routed control block against the co-simulated RTL
* ==============================================================================
* ctrl_routed.sp -- routed control against d_cosim, cycle by cycle
* ==============================================================================

* The flow's final netlist without wire RC: its clock tree and hold buffers.
.include "../netlists/ctrl_routed.sp"
.include "../netlists/ctrl.sp"

* supply, clock, inputs and loads of the routed block's pins
.include "ctrl_stimulus.inc"

* routed block and its reference, on the same pins
Xctrl clk rst_n sleep cmp trim0 trim1 trim2 cal actb retb perb ready outen sat vdd 0 ctrl_routed
Xref  clk rst_n sleep cmp ref_trim0 ref_trim1 ref_trim2 ref_cal ref_actb ref_retb ref_perb
+     ref_ready ref_outen ref_sat vdd 0 ctrl

* the reference's output loads, 10 fF a pin
Cref_trim0 ref_trim0 0 10f
Cref_trim1 ref_trim1 0 10f
Cref_trim2 ref_trim2 0 10f
Cref_cal   ref_cal   0 10f
Cref_actb  ref_actb  0 10f
Cref_retb  ref_retb  0 10f
Cref_perb  ref_perb  0 10f
Cref_ready ref_ready 0 10f
Cref_outen ref_outen 0 10f
Cref_sat   ref_sat   0 10f

.save v(ref_trim0) v(ref_trim1) v(ref_trim2) v(ref_cal) v(ref_actb) v(ref_retb) v(ref_perb)
.save v(ref_ready) v(ref_outen) v(ref_sat)

.control
set num_threads=1
optran 1 1 1 0 10u 0
tran 2n 5250n 0 10n

meas tran vdd_level find v(vdd) at=100n
let half = vdd_level / 2
let edges = 20

* both blocks, every output 10 ns before the next rising edge
* A level that cannot be read stays at -1 V and counts as an error, as does a
* reference output that never moves, since it would compare nothing. A low
* output can read a microvolt below ground, so the test is against -0.5 V.
let checks = 0
let errors = 0
let still = 0
foreach out trim0 trim1 trim2 cal actb retb perb ready outen sat
  let seen = vector(edges)
  let moves = 0
  let k = 0
  while k lt edges
    let tsample = 250n * (k + 1) + 240n
    let level = -1
    meas tran level find v(ref_{$out}) at=$&tsample
    let reference = level
    let level = -1
    meas tran level find v({$out}) at=$&tsample
    let routed = level
    let seen[k] = reference gt half
    let checks = checks + 1
    if reference lt -0.5 | routed lt -0.5
      let errors = errors + 1
    else
      if (reference gt half) ne (routed gt half)
        let errors = errors + 1
      end
    end
    if k gt 0
      if seen[k] ne seen[k - 1]
        let moves = moves + 1
      end
    end
    let k = k + 1
  end
  let seen_{$out} = seen
  if moves eq 0
    echo "Error: reference output $out never moves"
    let still = still + 1
  end
end
let errors = errors + still
print checks
print still
print errors

* slowest rising clock edge to each output's change, both at half the supply
* Only edges where the reference moved count. A delay that cannot be measured
* keeps its 1 s start value and fails the row.
let clk_to_out_ns = 0
foreach out trim0 trim1 trim2 cal actb retb perb ready outen sat
  let seen = seen_{$out}
  let slowest = 0
  let k = 1
  while k lt edges
    if seen[k] ne seen[k - 1]
      let tstart = 250n * (k + 1) - 5n
      let delay = 1
      meas tran delay trig v(clk) val=$&half rise=1 td=$&tstart targ v({$out}) val=$&half cross=1 td=$&tstart
      if delay * 1e9 gt slowest
        let slowest = delay * 1e9
      end
    end
    let k = k + 1
  end
  let clk_to_out_{$out}_ns = slowest
  print clk_to_out_{$out}_ns
  if slowest gt clk_to_out_ns
    let clk_to_out_ns = slowest
  end
end
print clk_to_out_ns
rusage all
.endc

.end
