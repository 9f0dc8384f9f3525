# The first tile script was neither clean nor in place

## 1 Failure

The first Magic script for the tile drew all ten devices of the bit cell in one row on
Metal3 and Metal4 tracks. Magic's own check found 70 errors in the bit cell alone, and the
kit's KLayout deck found 14 rules broken across the tile, among them Metal1 enclosure and end
caps of Via1 (about 12,500 places), Metal3 and Metal4 end caps, the least Metal1 area, and
the least Activ and pSD area of the ties. The cells were also not where the script meant:
the bit cell's bounding box reached 2,700 um.

## 2 Cause

The vias were painted 0.2 um square with no metal around them, so Magic wrote each cut with
only 0.005 um of metal beyond it. The ties were 0.32 um squares. The cells were stepped with
a fixed bounding box written at 200 units a micron, which is not Magic's internal grid for
this kit. The device generator also places a device by the corner of its bounding box,
not by its origin, so every device was off by half its size.

## 3 Fix

The script was rewritten. Every via gets 0.05 um of metal on all sides or lies on a line
that runs on past it, every stub is at least 0.8 um long, and the ties are 0.5 um squares
with 0.32 um of Metal1. Each device size is generated once in a scratch cell and placed by
its origin, and the cells are stepped by their reference points in microns. Two more
errors came out of the first run of the new script and were mended in the same way. A
Metal1 bar 0.16 um high left a 0.175 um notch beside the taller pads of the read stack, so
the bars are now as high as the via pad. The gate stubs of mirrored rows ended 0.13 um
apart across the shared top edge, so the top edge was moved up by 0.04 um. The tile then
has no error in the kit's deck.
