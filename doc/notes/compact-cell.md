# The compact bit cell: DRC, coupling and the cold-corner stops of tile_rw

## 1 Design

The bit cell of `layout/tile16.tcl` is 4.99 um x 2.48 um (12.38 um²). The write access and
pull-down devices share one diffusion strip (WBL, WWL, q, VSS, qb, WWL, WBLB), the read
stack lies on a second strip beside it, and the pull-ups and the keeper form the n-well row.
The devices are painted with Magic's ndiff, pdiff and poly layers, because the kit's
generators cannot share a diffusion between devices of different widths. WWL and RWL run on
Metal2 across the cell, the bitlines and the VSS and VDDM straps on Metal3 along it. The
rules were taken from the kit's KLayout deck (`sg13g2_maximal.drc` and
`sg13g2_tech_default.json`). Each failure below was met in a run of
`signoff run signoff/tile.toml` or its `--only drc` part.

## 2 DRC failures

| Rule | Where | Cause | Fix |
|---|---|---|---|
| Gat.a (512, then 256) | joint of the pull-down gate (0.13 um) and the pull-up gate (0.5 um) | the two gates overlapped by 0.10 um, first with a 0.03 um sliver | the pull-ups were moved 0.03 um apart, so that the pull-up gate ends in line with the pull-down gate |
| V1.c, V1.c1 (1,078 and 274) | Via1 of qb to its Metal2 run | a 0.22 um pad on a 0.16 um line left 0.005 um ledges that count as the via's enclosure | the whole qb line is 0.22 um wide there |
| M1.c1, V1.c, V1.c1 (18 and more) | substrate tie and VSS via on the tile's outer edge | the Metal1 rail ended on the cell edge, where the tie's contact and via are centred | the VSS and VDDM rails run 0.2 um past both cell edges |

With these fixes the kit's deck finds no violation in the tile.

## 3 Coupling of qb to RWL

The first extraction gave 0.64 fF a cell between RWL and qb, because qb ran to the read
stack on Metal2 beside the RWL track. qb now runs on Metal2 over the pull-up row, and the
coupling is 0.37 fF a cell. The rest comes from the qb crossing of the two inverters, which
lies under the RWL track.

## 4 tile_rw stops at the cold corners (open)

On the extracted tile, tile_rw gives 0 bit errors at tt, ff_hot and fs_hot. At ss_cold and
sf_cold ngspice stops with "timestep too small; trouble with node vdd": at ss_cold at
1.388 us (20 ns into the read of row 0), at sf_cold at 3.132 us (read of row 7) with the
first layout and at 0.640 us and 0.390 us (writes) with the later ones. The bench feeds VDD
through 1 ohm and ties VNW to it.

Copies of the ss_cold and sf_cold decks (`save all`, stopped after the event) were run to find
the trigger. The results are given below.

| Change to the copy | Result |
|---|---|
| reltol 1e-4 in place of 5e-4 | runs through the ss_cold stop |
| method=trap | stops earlier (1.172 us) |
| 0.2 fF from every y node to VSS | same stop |
| 0.3 fF, 0.6 fF and 1 fF from every x node to VSS | 0.6 fF and 1 fF pass the ss_cold stop; at sf_cold 1 fF stops earlier (0.390 us) |
| 1 fF from every y node to VSS, at sf_cold | stops earlier |
| RWL to qb capacitors removed | same stop |
| VNW on an ideal source of its own | passes both stops |
| every capacitor on VNW removed | passes both stops |
| 1.5 pF from VNW to VSS, on the final layout | passes the ss_cold stop; the sf_cold one stays (0.390 us) |

The stops follow the capacitance between VNW and the switching nets, with VNW held at VDD
through the bench's 1 ohm. The first layout had 220 fF on VNW, from a Metal3 strap in every
column pair. The strap now runs only between the first two columns, and the n-well of each
row pair, which is one piece, reaches the other ties. VNW still carries about 170 fF (qb
52 fF, RWL 35 fF, q 30 fF, VDDM 28 fF), and the cold corners still stop. The strap was
not the main part. The rest was not traced to its shapes; the Metal1 and poly of the
pull-up row over the n-well are the likely part, as Magic extracts their capacitance to the
well. For comparison, the extraction of the first tile script (13.2 um x 5.61 um cell, which passed
tile_rw at all five corners) carries 1,809 fF on VNW, 791 fF of it to VDDM and 726 fF to VSS,
from its VNW Metal3 track beside the VDDM and VSS tracks in every row. That much capacitance
to quiet nets is out of reach in the compact cell, and 1.5 pF alone did not clear sf_cold.
The settings that pass (reltol 1e-4, VNW on its
own source) are in the bench and the tile's configuration, which this work does not change.
The cause inside ngspice is not found.
