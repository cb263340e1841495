# First DRC of the lone slice

The first drawing of `tdc_slice` gave 75 violations in Magic's full rules and 38 in the kit's KLayout deck. The causes, and the fixes:

- Gate contacts joined to their gate columns by a 0.15 um poly bar left notches under 0.21 um between bar, pad and column (poly.2). The bar now has the pad's full 0.27 um height.
- The ntap row under the vdd rail sat 0.23 um from the 0.64 um pFETs of the output latch (diff/tap.3). The rail and ntap row moved up and the rail narrowed to 0.40 um, so that the vcp rail keeps its 0.14 um spacing.
- mcon pads (0.29 um square) on met1 tracks 0.40 um apart came 0.11 um from the next track (met1.2). An mcon on a track now has no pad of its own, and a via1 pad is 0.26 um tall.
- The gate contact of the e input sat 0.13 um from the clock transistor's poly end (poly.2). The sense amplifier's rows moved up 0.2 um, and that contact moved right.
- Contact centres at half the 5 nm grid gave a licon 0.165 um wide (licon.1). Centres are snapped to the grid first.
