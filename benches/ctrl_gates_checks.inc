* ==============================================================================
* ctrl_gates_checks.inc -- checks of the control gate benches against the RTL's
* vectors; the deck that includes it places Xctrl and ctrl_stimulus.inc
* ==============================================================================

* Vectors below are printed by tools/gen_ctrl_gates.py --expect, and the test
* of the generator compares them with this file.
.control
set num_threads=1

* no transient operating point
* It does not hold the .ic values, so a cell or flip-flop can start flipped.
* An operating point that fails must stop the run instead.
optran 1 1 1 0 10u 0
tran 2n 5250n 0 10n

* expected outputs after rising edges 0 to 19, from the RTL in Icarus
compose expect_trim0  values 0 0 0 1 1 1 1 1 1 0 0 0 0 0 0 1 1 1 1 1
compose expect_trim1  values 0 0 1 1 1 1 1 1 1 0 0 0 0 0 1 1 1 1 1 1
compose expect_trim2  values 1 1 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1
compose expect_cal    values 0 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 0 0 0
compose expect_actb   values 0 0 0 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 0 0
compose expect_retb   values 1 1 1 1 1 1 1 1 0 0 0 0 1 1 1 1 1 1 1 1
compose expect_perb   values 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0
compose expect_ready  values 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 1 1 1
compose expect_outen  values 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 1 1
compose expect_sat    values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1

meas tran vdd_level find v(vdd) at=100n
let half = vdd_level / 2

* every output 10 ns before the next rising edge
* An unreadable level or vector counts as an error, because only matches are counted.
let checks = 0
let matches = 0
let k = 0
while k < 20
  let tsample = 250n * (k + 1) + 240n
  foreach out trim0 trim1 trim2 cal actb retb perb ready outen sat
    let want = expect_$out
    meas tran level find v($out) at=$&tsample
    let got = level gt half
    if got eq want[k]
      let matches = matches + 1
    end
    let checks = checks + 1
  end
  let k = k + 1
end
let errors = checks - matches
print checks
print errors

* slowest rising clock edge to any output change, both at half the supply
* A delay that cannot be measured keeps its 1 s start value and fails the row.
let clk_to_out_ns = 0
let k = 1
while k < 20
  let tstart = 250n * (k + 1) - 5n
  foreach out trim0 trim1 trim2 cal actb retb perb ready outen sat
    let want = expect_$out
    if want[k] ne want[k - 1]
      let delay = 1
      meas tran delay trig v(clk) val=$&half rise=1 td=$&tstart targ v($out) val=$&half cross=1 td=$&tstart
      if delay * 1e9 gt clk_to_out_ns
        let clk_to_out_ns = delay * 1e9
      end
    end
  end
  let k = k + 1
end
print clk_to_out_ns
rusage all
.endc
