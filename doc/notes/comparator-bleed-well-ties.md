# Upright bleeds too far from a well tie (LU.a)

## Failure

In the first draw of the comparator with its sleep devices, the two bleeds (xmbna, xmbnb, 0.15u x 40u) stood upright on one ntap1 under their sources. `signoff run signoff/comparator.toml --only drc -v` reported LU.a twice, near the top of each finger: "Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie = 20.00".

## Cause

A 40 um finger has 40.74 um of Activ, so its far end lay about 41 um from a tie at its foot. No tie at either end can reach the middle of the finger within 20 um.

## Fix

Two ntap1 ties sit between the two fingers, at a third and two thirds of their length, on a Metal2 strap that also joins the sources at the bottom. The fingers are 1.6 um apart, so the well is 2.82 um wide. It stays under the 3 um above which the kit's deck generates a buried n-layer under the well, which would then have to merge with the ties' own nBuLay. DRC is clean from f7f1f3e on.
