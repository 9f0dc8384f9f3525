* ==============================================================================
* dc.inc -- bitline currents, capacitances, trip points and leakage
* ==============================================================================

.include "../../netlists/column4.sp"

Vdd  vdd  0 {vdd}
Vret vret 0 {vret}
Vhalf vhalf 0 {vret/2}

* ------------------------------------------------------------------------------
* Column read path
* ------------------------------------------------------------------------------
* Precharge off and footer on. RBL is held by Vforce, row 1 (holding 0) is
* read when Vrwl1 is raised, and the buffer's code comes from Vt0 to Vt2.

Xcol rwl0 rwl1 rwl2 rwl3 wbl wblb rbl vgc vdd vdd 0 column4
Vrwl0 rwl0 0 0
Vrwl1 rwl1 0 0
Vrwl2 rwl2 0 0
Vrwl3 rwl3 0 0
Xwbl wbl  0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xwbb wblb 0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xpre vdd vdd rbl vgc vdd 0 precharge
Xrb  rbl trim0 trim1 trim2 rout vdd 0 readbuf
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vforce rbl 0 dc {vdd} ac 1

* The cells are held at the inverse checkerboard, because a DC sweep keeps
* no stored state. Rows 1 and 3 hold 0.
Vq0  xcol.xr0.q  0 {vdd}
Vqb0 xcol.xr0.qb 0 0
Vq1  xcol.xr1.q  0 0
Vqb1 xcol.xr1.qb 0 {vdd}
Vq2  xcol.xr2.q  0 {vdd}
Vqb2 xcol.xr2.qb 0 0
Vq3  xcol.xr3.q  0 0
Vqb3 xcol.xr3.qb 0 {vdd}

* ------------------------------------------------------------------------------
* Replica bitline
* ------------------------------------------------------------------------------
* The clock is held low, so the replica wordline is high and its precharge
* off, and the replica bitline is held by Vreplica.

Vrclk rclk 0 0
Vcal  cal  0 0
Xrep cal rclk 0 0 vdd strobe cmp vdd 0 replica
Vreplica xrep.rbl 0 dc {vdd} ac 1

* ------------------------------------------------------------------------------
* Sleep
* ------------------------------------------------------------------------------
* One cell holding 0 on VRET, read port at the array rail so that only the
* core and the write access leak, and its write bitlines at half VRET.
Xcell 0 vhalf vhalf 0 vret vret vcell vdd 0 bitcell
Vcell vcell vret 0
Vcq  xcell.q  0 0
Vcqb xcell.qb vret 0

* A column on VRET, its footer off and its bitline precharged to the
* unpowered periphery rail. Its four cells hold the inverse checkerboard.
Xcs 0 0 0 0 vhalf vhalf rbls vgcs vstack vdd 0 column4
Vstack vstack vret 0
Xps 0 0 rbls vgcs vdeadp 0 precharge
Vdeadp vdeadp 0 0
.nodeset v(xcs.xr0.q)={vret} v(xcs.xr0.qb)=0
.nodeset v(xcs.xr1.q)=0      v(xcs.xr1.qb)={vret}
.nodeset v(xcs.xr2.q)={vret} v(xcs.xr2.qb)=0
.nodeset v(xcs.xr3.q)=0      v(xcs.xr3.qb)={vret}

* The header with the array on VRET and the periphery off, VDDM held at VRET
* and VDDP at ground.
Vactb actb 0 {vdd}
Vretb retb 0 0
Vperb perb 0 {vdd}
Vhdd  vddh vdd 0
Vhret vreth vret 0
Vhm   vddmh vret 0
Vhp   vddph 0 0
Xhdr actb retb perb vddh vreth vddmh vddph 0 header

.csparam supply = {vdd}
.csparam half_supply = {vdd/2}

.control
set num_threads=1
set half_volts = "$&half_supply"
set supply_volts = "$&supply"

* leakage at the operating point
op
let cell_leak_na = 1e9 * (abs(i(vcell)) + abs(i(vcqb)))
* the column less its four cells' own leakage
let column_leak_na = 1e9 * abs(i(vstack)) - 4 * cell_leak_na
let periphery_leak_na = 1e9 * abs(i(vhdd))
print cell_leak_na column_leak_na periphery_leak_na

* bitline capacitances at half supply, wordlines low
alter vforce dc = $&half_supply
alter vreplica dc = $&half_supply
ac lin 1 1meg 1meg
let rbl_cap_ff = 1e15 * abs(imag(i(vforce))) / (2 * pi * 1e6)
let replica_cap_ff = 1e15 * abs(imag(i(vreplica))) / (2 * pi * 1e6)
print rbl_cap_ff replica_cap_ff

* replica read current against its bitline level
dc vreplica 0 $supply_volts 5m
wrdata replica_iv.txt i(vreplica)

* cell read current against the bitline level, row 1 read
alter vreplica dc = $supply_volts
alter vrwl1 dc = $supply_volts
dc vforce 0 $supply_volts 5m
wrdata cell_iv.txt i(vforce)
alter vrwl1 dc = 0

* trip point at every code, wordlines low
foreach code 0 1 2 3 4 5 6 7
  let level2 = supply * floor($code / 4)
  let level1 = supply * (floor($code / 2) % 2)
  let level0 = supply * ($code % 2)
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  let trip = -1
  dc vforce 0 $supply_volts 2m
  meas dc trip find v(rbl) when v(rout)=$half_volts fall=1
  let trip_mv_$code = 1000 * trip
  print trip_mv_$code
end
rusage all
.endc
