* ==============================================================================
* access.inc -- read access of the column parts on transistors
* ==============================================================================
* Three reads at 4 MHz on the column parts of the read-margin bench: rows 0
* (1), 1 (0) and 2 (1). The strobe carries fifteen more output flip-flops, as
* in the macro, and bit 0 drives DOUT through the kit NOR2 into 10 fF.
*
* Against the whole-macro access bench this run keeps the kit clock buffer,
* the decoder's read path for the rows read, one column of four cells and
* sixty collapsed loads with its precharge, footer, read buffer and output
* flip-flop, the replica column with its strobe, and the DOUT gate. It leaves
* out the input flip-flops and the address path, the rest of the decoder,
* the control logic (trim held at the reset code, CAL low), the header and
* periphery switch (every block runs from VDD), the other fifteen columns
* and the drawn tile, and it times DOUT0 alone instead of the last of
* sixteen bits.

.include "../../netlists/column4.sp"

.options reltol=1e-4

Xcol rwl0 rwl1 rwl2 rwl3 wbl wblb rbl vgc vdd vdd 0 column4

.include "../read_column.inc"

* DOUT isolation, enabled
Voutenb outenb 0 0
Xdo     dout q outenb vdd 0 sg13g2_nor2_1
Cdout   dout 0 10f

* strobe load of the other fifteen output flip-flops
Xsl1  0 strobe sq1  vdd 0 outlatch
Xsl2  0 strobe sq2  vdd 0 outlatch
Xsl3  0 strobe sq3  vdd 0 outlatch
Xsl4  0 strobe sq4  vdd 0 outlatch
Xsl5  0 strobe sq5  vdd 0 outlatch
Xsl6  0 strobe sq6  vdd 0 outlatch
Xsl7  0 strobe sq7  vdd 0 outlatch
Xsl8  0 strobe sq8  vdd 0 outlatch
Xsl9  0 strobe sq9  vdd 0 outlatch
Xsl10 0 strobe sq10 vdd 0 outlatch
Xsl11 0 strobe sq11 vdd 0 outlatch
Xsl12 0 strobe sq12 vdd 0 outlatch
Xsl13 0 strobe sq13 vdd 0 outlatch
Xsl14 0 strobe sq14 vdd 0 outlatch
Xsl15 0 strobe sq15 vdd 0 outlatch

.save v(dout) v(xrep.det)

.csparam half_supply = {vdd/2}

.control
set num_threads=1
optran 1 1 1 0 10u 0
set half_volts = "$&half_supply"

* A step of at most 0.5 ns, because at fs_hot with 1 ns the run stopped at
* 150 ns with "timestep too small" at xcol.xr0.q, the node named in the
* note on the read-margin time-step stops.
tran 5n 760n 0 0.5n

* falling clock edges of the reads of rows 1 and 2
meas tran fall1_s when v(clk)=$half_volts fall=2
meas tran fall2_s when v(clk)=$half_volts fall=3
meas tran dout_fall_s when v(dout)=$half_volts fall=1 td=260n
meas tran dout_rise_s when v(dout)=$half_volts rise=1 td=510n
meas tran dout_start find v(dout) at=250n
let access_fall_ns = 1e9 * (dout_fall_s - fall1_s)
let access_rise_ns = 1e9 * (dout_rise_s - fall2_s)
let access_transistor_ns = max(access_fall_ns, access_rise_ns)
if dout_start < half_supply
  echo "Error: DOUT low after the read of row 0, which holds 1"
end
print access_fall_ns access_rise_ns access_transistor_ns

* stages of the read of row 1, from its falling clock edge
meas tran rwl_s when v(rwl1)=$half_volts rise=1
meas tran replica_wl_s when v(xrep.rwl)=$half_volts rise=2
meas tran detect_s when v(xrep.det)=$half_volts rise=2
meas tran strobe_s when v(strobe)=$half_volts rise=2
let stage_rwl_ns = 1e9 * (rwl_s - fall1_s)
let stage_replica_wl_ns = 1e9 * (replica_wl_s - fall1_s)
let stage_detect_ns = 1e9 * (detect_s - fall1_s)
let stage_strobe_ns = 1e9 * (strobe_s - fall1_s)
print stage_rwl_ns stage_replica_wl_ns stage_detect_ns stage_strobe_ns
rusage all
.endc
