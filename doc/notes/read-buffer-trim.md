# A series footer did not move the read buffer's trip point

## 1 Failure

The first read buffer put the 3-bit trim in series with the inverter's NMOS, as three
binary-weighted footer devices with their gates on T0 to T2. A DC sweep at all five
corners gave trip points that moved by less than 4 mV over the eight codes.

## 2 Cause

At the trip point both inverter devices conduct only a few tens of nanoamperes, so a
footer whose gate sits at VDDP drops about 3 mV and limits nothing.

## 3 Fix

The trim adds pull-down legs in parallel with the inverter's NMOS: each leg is an NMOS
on RBL with an enable switch at its foot, one for T0, two for T1 and four for T2, all of
one unit size so that the trip point falls monotonically with the code. Binary-weighted
widths were tried first and gave a non-monotonic step between codes 3 and 4 at ff_hot,
because narrow devices carry more current per micrometre. The range at tt is about
40 mV; see the read-margin figures for how far it reaches at the skewed corners.
