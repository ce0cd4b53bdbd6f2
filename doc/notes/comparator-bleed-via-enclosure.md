# Via1 at the corner of the bleeds' source bar (V1.c1)

## Failure

In the same first draw, `signoff run signoff/comparator.toml --only drc -v` reported V1.c1 once, on the vdd via of the bleeds' sources: "Min. Metal1 endcap enclosure of Via1".

## Cause

The Metal1 bar that joined the two sources was drawn to the outer edges of the contact strips, 0.26 um tall, and the via sat over the left strip. Metal1 then enclosed the via by 0.035 um on its left and top sides, and V1.c1 wants 0.05 um on two opposite sides.

## Fix

The bar is 0.5 um tall and reaches 0.28 um past each strip, and the via sits on the strap between the fingers, where it is enclosed by at least 0.15 um. DRC is clean from f7f1f3e on.
