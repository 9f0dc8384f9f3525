# ==============================================================================
# tile16.tcl -- 10-T bit cell and its 16 x 16 tile
# ==============================================================================

set out [lindex $argv end]
drc off
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vertical wire with room for the end caps of its vias
proc wire {layer x y1 y2} {
    set low  [expr {min($y1, $y2) - 0.145}]
    set high [expr {max($y1, $y2) + 0.145}]
    if {$high - $low < 0.8} {set high [expr {$low + 0.8}]}
    rect $layer [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
}

proc track {layer y x1 x2} {
    rect $layer [expr {$x1 - 0.145}] [expr {$y - 0.1}] [expr {$x2 + 0.145}] [expr {$y + 0.1}]
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# One row of devices, pad contacts on y = 0 and gate contacts above them.
# Metal3 tracks below the row carry the pad nets, those above the gate nets,
# and Metal2 runs the columns, the supply straps and every stub between them.

set width  13.2
set bottom -2.85
set top     2.76
set height [expr {$top - $bottom}]

array set level {
    WWL 1.25  RWL 1.67  q.g 2.09  qb.g 2.51
    q   -0.75  qb -1.17  x  -1.59  VDDM -2.01  VNW -2.43  VSS -2.85
}
set pad_via  -0.30
set gate_via  0.80
set well_edge 8.75

# generator geometry of each size: pad half pitch, pad centre y, gate contact y
array set geometry {
    nmos/0.3/0.13  {0.255 -0.095 0.275}
    nmos/0.2/0.18  {0.31  -0.12  0.25}
    nmos/0.5/0.25  {0.315 -0.095 0.375}
    pmos/0.15/0.5  {0.47  -0.1   0.205}
    pmos/0.15/0.25 {0.345 -0.135 0.235}
}

# Each strip is one diffusion whose neighbouring devices share their pad, so
# the pull-downs share VSS, the pull-ups VDDM and the read stack x and y.
# name, type, W, L, x of the first pad, nets along the strip
set strips {
    wa_q  nmos 0.2  0.18  0.95 {WBL WWL q}
    pd    nmos 0.3  0.13  2.47 {q qb VSS q qb}
    wa_qb nmos 0.2  0.18  4.39 {qb WWL WBLB}
    read  nmos 0.5  0.25  6.40 {RBL RWL x qb y RWL VGC}
    rk    pmos 0.15 0.25  9.25 {x RWL VDDM}
    pu    pmos 0.15 0.5  10.45 {q qb VDDM q qb}
}
set columns {WBL 0.5 WBLB 5.46 RBL 5.95 VGC 8.74}
set links   {q 2.02 qb 3.94}
set straps  [list VSS 0 VDDM 11.39 VNW $width]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

array set span {}
proc reach {net x} {
    global span
    if {![info exists span($net)]} {set span($net) [list $x $x]}
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# The generator puts a device's corner, not its origin, on the box, so each
# size is made once in a scratch cell and then placed by its origin.
load devices -silent
array set made {}
foreach {name type w l first nets} $strips {
    if {[info exists made($type/$w/$l)]} continue
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
    set made($type/$w/$l) [instance list celldef $name]
}

load bitcell -silent
set pads  {}
set gates {}
foreach {name type w l first nets} $strips {
    lassign $geometry($type/$w/$l) half pad_y gate_y
    set pitch [expr {2 * $half}]
    set count [expr {[llength $nets] / 2}]
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$first + $index * $pitch + $half}]
        getcell $made($type/$w/$l) child 0 0 parent ${x}um [expr {-$pad_y}]um
        identify ${name}$index
        lappend gates [list [lindex $nets [expr {2 * $index + 1}]] $x [expr {$gate_y - $pad_y}]]
    }
    for {set index 0} {$index <= $count} {incr index} {
        lappend pads [list [lindex $nets [expr {2 * $index}]] [expr {$first + $index * $pitch}]]
    }
}

# substrate and well ties on the cell edges, shared with the mirrored neighbour
foreach {diffusion contact x} [list psd psc 0 nsd nsc $width] {
    square $diffusion $x $pad_via 0.25
    square $contact   $x $pad_via 0.08
    square metal1     $x $pad_via 0.16
    square via1       $x $pad_via 0.1
}
rect nwell $well_edge $bottom [expr {$width + 0.5}] $top

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

# pads: a bar to the column line, or a via below and a stub to the net's track
array set column $columns
foreach pad $pads {
    lassign $pad net x
    if {$net eq "y"} continue
    if {[info exists column($net)]} {
        set line $column($net)
        rect metal1 [expr {min($x, $line - 0.145)}] -0.145 [expr {max($x, $line + 0.145)}] 0.145
        square via1 $line 0 0.1
        continue
    }
    rect metal1 [expr {$x - 0.13}] $pad_via [expr {$x + 0.13}] 0
    square metal1 $x $pad_via 0.145
    square via1 $x $pad_via 0.1
    if {[dict exists $straps $net] && [dict get $straps $net] == $x} continue
    wire metal2 $x $pad_via $level($net)
    square via2 $x $level($net) 0.1
    reach $net $x
}

# gates: Metal1 up to a via, a stub to the gate track
foreach gate $gates {
    lassign $gate net x y
    if {$net in {q qb}} {set net $net.g}
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $gate_via
    square metal1 $x $gate_via 0.145
    square via1 $x $gate_via 0.1
    wire metal2 $x $gate_via $level($net)
    square via2 $x $level($net) 0.1
    reach $net $x
}

# q and qb cross from the pad band to the gate band
foreach {net x} $links {
    wire metal2 $x $level($net) $level($net.g)
    square via2 $x $level($net) 0.1
    square via2 $x $level($net.g) 0.1
    reach $net $x
    reach $net.g $x
}

foreach net {q qb q.g qb.g x} {
    track metal3 $level($net) {*}$span($net)
}

# Rails run past both edges, so that a via on the edge keeps its end cap.
foreach net {WWL RWL VDDM VNW VSS} {
    track metal3 $level($net) 0 $width
}

# vertical lines, the full height of the cell
foreach {net x} [concat $columns $straps] {
    rect metal2 [expr {$x - 0.1}] [expr {$bottom - 0.145}] [expr {$x + 0.1}] $top
}
foreach {net x} $straps {
    square via2 $x $level($net) 0.1
}

# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------
# Odd columns are mirrored in x, so that neighbours share the n-well and the
# ties on the edge; odd rows are mirrored in y, so that pairs share VSS.

load tile16 -silent
for {set row 0} {$row < 16} {incr row} {
    for {set col 0} {$col < 16} {incr col} {
        set orient [lindex {0 h v 180} [expr {$col % 2 + 2 * ($row % 2)}]]
        set x [expr {($col + $col % 2) * $width}]
        set y [expr {($row + $row % 2) * $height}]
        getcell bitcell $orient child 0 ${bottom}um parent ${x}um ${y}um
        identify xr${row}c${col}
    }
}

# ports, each on a small piece of its own metal in the top cell
proc pin {name layer x y index} {
    square $layer $x $y 0.1
    box values ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
}

proc row_level {row y} {
    global bottom height
    set offset [expr {$y - $bottom}]
    if {$row % 2} {set offset [expr {$height - $offset}]}
    return [expr {$row * $height + $offset}]
}

set index 0
foreach net {VDDM VNW VSS} {
    pin $net metal3 0.3 [row_level 0 $level($net)] [incr index]
}
foreach net {WWL RWL} {
    for {set row 0} {$row < 16} {incr row} {
        pin $net$row metal3 0.3 [row_level $row $level($net)] [incr index]
    }
}
set tile_height [expr {16 * $height}]
foreach net {WBL WBLB RBL VGC} {
    for {set col 0} {$col < 16} {incr col} {
        set x [expr {$col % 2 ? ($col + 1) * $width - $column($net) : $col * $width + $column($net)}]
        pin $net$col metal2 $x [expr {$tile_height - 0.3}] [incr index]
    }
}

select top cell
puts [format "tile16 %.3f x %.3f um" [expr {16 * $width}] $tile_height]
gds write $out
quit -noprompt
