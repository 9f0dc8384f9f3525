* bench: hold static noise margin on the retention rail
* ==============================================================================
* retain.sp -- bit cell butterfly curves at VRET
* ==============================================================================

* supplies
* Every n-well stays on VDD in sleep, so the pull-ups see the corner's VDD
* as body bias while their sources sit on VRET.
Vret vret 0 {vret}
Vnw  vnw  0 {vdd}

* sleep biasing
* Wordlines are clamped low. The bitlines float in sleep and settle near the
* rail, so they are tied to VRET here.
Vwwl wwl  0 0
Vrwl rwl  0 0
Vwbl wbl  0 {vret}
Vwbb wblb 0 {vret}
Vrbl rbl  0 {vret}
Vvgc vgc  0 {vret}

Xcell wwl wbl wblb rwl rbl vgc vret vnw 0 bitcell

* forcing sources
* Each cell node is reached through a resistor that is left open while the
* cell holds its state and closed to sweep one inverter at a time.
Rq_force  xcell.q  q_force  1e15
Rqb_force xcell.qb qb_force 1e15
Vq_force  q_force  0 0
Vqb_force qb_force 0 0

.ic v(xcell.q)={vret} v(xcell.qb)=0

.control
set num_threads=1

* no transient operating point
* It does not hold the .ic values, so a cell or flip-flop can start flipped.
* An operating point that fails must stop the run instead.
optran 1 1 1 0 10u 0

* state at measurement start
* The rail is kept as a string, because vectors belong to the plot that made
* them and the dc sweeps below start new plots.
tran 0.1n 50n
meas tran q_start  find v(xcell.q)  at=50n
meas tran qb_start find v(xcell.qb) at=50n
meas tran rail     find v(vret)     at=50n
let separation = abs(q_start - qb_start) / rail
set rail_volts = "$&rail"
print separation
if separation < 0.8
  echo "Error: storage pair xcell.q/xcell.qb is not set at measurement start"
end

* hold leakage of one cell
meas tran cell_leak_a avg i(vret) from=40n to=50n
let cell_leak_na = -cell_leak_a * 1e9
print cell_leak_na

* inverter A, QB swept
alter rqb_force = 1
dc vqb_force 0 $rail_volts 1m
wrdata butterfly_a.txt v(xcell.q)

* inverter B, Q swept
alter rqb_force = 1e15
alter rq_force = 1
dc vq_force 0 $rail_volts 1m
wrdata butterfly_b.txt v(xcell.qb)
.endc

.end
