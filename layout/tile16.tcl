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

proc paint_all {layer shapes} {
    foreach shape $shapes {rect $layer {*}$shape}
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Wordlines run across the cell on Metal2, bitlines and supply straps along it
# on Metal3. Rows are mirrored in y, so pairs share the VSS rail with its
# substrate tie (y = 0) and the n-well with the VDDM rail (y = height); columns
# are mirrored in x, so pairs share the VSS strap (x = 0) and the well tie
# (x = width). The n-well of each row pair is one piece, so VNW reaches it
# through the ties of the first column pair only.

set width  4.99
set height 2.48

# Metal3 columns
set columns {VSS 0 WBL 0.60 VDDM 1.40 WBLB 2.10 RBL 3.50 VGC 4.20}
set well_tie {4.99 2.00}

# Metal2 tracks, centre y
array set track {WWL 0.43 RWL 1.29}

load bitcell -silent

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The device generators draw every device on a diffusion of its own, with
# contact rows as wide as the device. The strips below share their diffusion
# between devices of different widths, so the devices are painted with Magic's
# own ndiff, pdiff and poly layers, and Magic extracts them as sg13_lv_nmos and
# sg13_lv_pmos. A 0.3 um contact landing on a narrower device keeps 0.07 um
# from its gate (Gat.d), so those contacts sit 0.14 um from the gate.

rect nwell -0.25 1.40 [expr {$width + 0.25}] $height

# write access, pull-down, pull-down, write access: WBL WWL q qb VSS q qb WWL WBLB
paint_all ndiff {
    {0.12 0.65 0.42 0.95}  {0.42 0.70 0.74 0.90}  {0.74 0.65 2.06 0.95}
    {2.06 0.70 2.38 0.90}  {2.38 0.65 2.68 0.95}
}
# read stack: RBL RWL x qb y RWL VGC
rect ndiff 2.89 0.55 4.88 1.05

# pull-ups q VDDM qb, keeper VDDM x
paint_all pdiff {
    {0.34 1.93 0.64 2.23}  {0.64 2.005 1.28 2.155}  {1.28 1.93 1.58 2.23}
    {1.58 2.005 2.22 2.155}  {2.22 1.93 2.52 2.23}
    {2.86 1.93 3.16 2.23}  {3.16 2.005 3.55 2.155}  {3.55 1.93 3.85 2.23}
}

# gates with their contact pads
paint_all poly {
    {0.49 0.52 0.67 1.08}  {0.48 0.28 0.78 0.58}
    {1.08 0.47 1.21 1.825}  {1.08 1.14 1.39 1.44}  {0.71 1.825 1.21 2.335}
    {1.59 0.47 1.72 1.86}  {1.59 1.56 1.89 1.86}  {1.65 1.825 2.15 2.335}
    {2.13 0.52 2.31 1.08}  {2.01 0.28 2.31 0.58}
    {3.23 0.37 3.48 2.335}  {3.11 1.14 3.41 1.44}
    {3.86 0.37 4.11 1.86}  {3.92 1.56 4.22 1.86}
    {4.29 0.37 4.54 1.30}  {4.29 1.12 4.80 1.30}  {4.50 1.14 4.80 1.44}
}

# ------------------------------------------------------------------------------
# Contacts and ties
# ------------------------------------------------------------------------------

foreach x {0.19 0.81 1.32 1.83 2.45 2.96 3.59 4.65} {
    rect ndc $x 0.72 [expr {$x + 0.16}] 0.88
}
foreach x {0.41 1.35 2.29 2.93 3.62} {
    rect pdc $x 2.00 [expr {$x + 0.16}] 2.16
}
paint_all pc {
    {0.55 0.35 0.71 0.51}  {2.08 0.35 2.24 0.51}
    {1.16 1.21 1.32 1.37}  {1.66 1.63 1.82 1.79}
    {3.18 1.21 3.34 1.37}  {3.99 1.63 4.15 1.79}  {4.57 1.21 4.73 1.37}
}

# substrate tie in the corner, shared by four cells, well tie shared by two
square psd 0 0 0.25
square psc 0 0 0.08
rect nsd [expr {$width - 0.25}] 1.75 [expr {$width + 0.25}] 2.25
square nsc $width 2.00 0.08

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------

# rails, half in each of the two rows that share them
rect metal1 -0.2 -0.14 [expr {$width + 0.2}] 0.14
rect metal1 -0.2 [expr {$height - 0.14}] [expr {$width + 0.2}] [expr {$height + 0.14}]

paint_all metal1 {
    {1.32 0 1.48 0.93}
    {1.30 2.00 1.56 2.48}  {2.88 2.00 3.14 2.48}
    {0.50 0.325 0.95 0.535}  {1.85 0.325 2.29 0.535}
    {0.16 0.67 0.38 1.10}  {2.42 0.67 2.64 1.10}
    {2.93 0.58 3.15 1.005}  {4.62 0.58 4.84 1.005}
    {2.95 1.185 3.39 1.395}  {4.38 1.185 4.83 1.395}
    {3.96 1.58 4.32 1.84}
    {4.83 1.85 5.15 2.15}
}

# q: drains to the gates of the other inverter and up to its pull-up
paint_all metal1 {
    {0.76 0.72 1.02 0.88}  {0.81 0.72 0.97 2.16}  {0.81 1.63 1.87 1.79}
    {0.36 2.00 0.97 2.16}
}
# qb: crosses q one level lower, and on Metal2 over the pull-up row to the read
# stack, because a run beside the RWL track would kick qb on every read
paint_all metal1 {
    {1.78 0.72 2.04 0.88}  {1.83 0.72 1.99 1.37}  {1.16 1.21 2.24 1.37}
    {1.16 1.16 1.32 1.42}  {2.05 1.21 2.27 2.16}
    {2.05 2.00 2.50 2.16}
}
# x: read stack to keeper
paint_all metal1 {{3.59 0.67 3.78 2.16}  {3.57 2.00 3.83 2.16}}

# ------------------------------------------------------------------------------
# Metal2, Metal3 and vias
# ------------------------------------------------------------------------------

foreach {x y} {
    0.80 0.43  2.00 0.43  3.10 1.29  4.55 1.29
    0.27 0.855  2.53 0.855  3.04 0.855  4.73 0.855
    2.16 2.01  4.12 1.71
    0 0  1.40 2.48
} {square via1 $x $y 0.1}

foreach name {WWL RWL} {
    rect metal2 0 [expr {$track($name) - 0.105}] $width [expr {$track($name) + 0.105}]
}
paint_all metal2 {
    {0.12 0.745 0.80 0.965}  {1.95 0.745 2.68 0.965}
    {2.89 0.745 3.70 0.965}  {4.05 0.745 4.88 0.965}
    {2.01 1.905 4.27 2.115}  {3.97 1.605 4.27 2.115}
    {-0.315 -0.115 0.315 0.115}  {1.085 2.365 1.715 2.595}
}

foreach {x y} {0.60 0.855  2.10 0.855  3.50 0.855  4.20 0.855  0 0  1.40 2.48} {
    square via2 $x $y 0.1
}
foreach {net x} $columns {
    rect metal3 [expr {$x - 0.1}] -0.15 [expr {$x + 0.1}] [expr {$height + 0.15}]
}

# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------
# Odd columns are mirrored in x and odd rows in y, each cell placed by its
# own origin on the step grid.

load tile16 -silent
for {set row 0} {$row < 16} {incr row} {
    for {set col 0} {$col < 16} {incr col} {
        set orient [lindex {0 h v 180} [expr {$col % 2 + 2 * ($row % 2)}]]
        set x [expr {($col + $col % 2) * $width}]
        set y [expr {($row + $row % 2) * $height}]
        getcell bitcell $orient child 0 0 parent ${x}um ${y}um
        identify xr${row}c${col}
    }
}

# VNW strap between the first two columns, with a via stack on the well tie of
# every row. A strap in every column pair coupled each row's lines to VDD,
# which stopped the tile bench at the cold corners (doc/notes/compact-cell.md).
lassign $well_tie tie_x tie_y
for {set row 0} {$row < 16} {incr row} {
    set y [expr {$row * $height + ($row % 2 ? $height - $tie_y : $tie_y)}]
    square via1 $tie_x $y 0.1
    rect metal2 [expr {$tie_x - 0.315}] [expr {$y - 0.115}] [expr {$tie_x + 0.315}] [expr {$y + 0.115}]
    square via2 $tie_x $y 0.1
}
rect metal3 [expr {$tie_x - 0.1}] -0.15 [expr {$tie_x + 0.1}] [expr {16 * $height + 0.15}]

# ports, each on a small piece of its own metal in the top cell
proc pin {name layer x y index} {
    square $layer $x $y 0.1
    box values ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
}

array set column $columns
set tile_height [expr {16 * $height}]
set index 0
set column(VNW) $tie_x
foreach net {VDDM VNW VSS} {
    pin $net metal3 $column($net) [expr {$tile_height - 0.3}] [incr index]
}
foreach net {WWL RWL} {
    for {set row 0} {$row < 16} {incr row} {
        set offset [expr {$row % 2 ? $height - $track($net) : $track($net)}]
        pin $net$row metal2 0.3 [expr {$row * $height + $offset}] [incr index]
    }
}
foreach net {WBL WBLB RBL VGC} {
    for {set col 0} {$col < 16} {incr col} {
        set x [expr {$col % 2 ? ($col + 1) * $width - $column($net) : $col * $width + $column($net)}]
        pin $net$col metal3 $x [expr {$tile_height - 0.3}] [incr index]
    }
}

select top cell
puts [format "tile16 %.3f x %.3f um" [expr {16 * $width}] $tile_height]
gds write $out
quit -noprompt
