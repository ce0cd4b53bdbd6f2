# Folding source switches shorting into the mirror row's drops

## Failure

The folding source switches (xmqsa, xmqsb, xmqda, xmqdb) are drawn flipped at the right end of row 5 and drop up into the channel of mirror row 4. Placed first right after the pair xm1/xm2 (x = 203.7 um), they put a drop of pfa within 0.41 um of a drop of nfb. The drawing script's drop check stopped `make build/gds/comparator.gds` with "drops of pfa and nfb meet at x = 215.41 um". Drawn, the two Metal2 lines would have merged into one shape, which DRC does not report and which would have shorted pfa to nfb.

## Cause

A channel fed from both sides has drops from above that end on their tracks and drops from below that end on theirs. A drop from above whose track is low crosses the track of a drop from below at nearly the same x. Row 4 drops pfa, pfb, nfa and nfb from above, and the switches drop the same nets and fa, fb and sleep from below, so no track order keeps every pair apart.

## Fix

The switches are drawn once into a scratch cell to learn the span of their drops, and then placed in the first gap between row 4's drops from above that holds that span with 0.41 um to spare on each side (`gap_for` in layout/comparator.py). Only ibias, which has the first track, may drop from above inside that gap. The first gap wide enough is under the dummy at the right end of row 4, where no drop comes down at all, and the switches take x = 240.9 um to 254.8 um. `check_drops` refuses any two drops of different nets whose Metal2 would touch in any channel.
