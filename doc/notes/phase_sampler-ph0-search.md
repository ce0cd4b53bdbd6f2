# Lost ph0 reference in the fine_code bench

## Failure

The fine_code bench measures each stop against the rising ph0 at the sampler's ph0 pin. Two early versions of the deck lost that reference, and the post script refused the run, as it must.

| Run | Symptom |
|---|---|
| `signoff sim signoff/severn_ramp.toml fine_code --corner tt --samples 2 -j 2` | the measure of the ph0 rise after the last stop found nothing, because it lay past the end of the transient |
| `signoff sim signoff/severn_ramp.toml fine_code --corner ss_cold --samples 2 -j 2` | in sample 2, stop 21 came 1.5 ps before a ph0 rise and was given a delay of -1.55 ps |

## Cause

The deck searched for ph0 rises from a point exactly two clock periods before the stop. When the stop lies within a few picoseconds of a ph0 rise, the search starts within those picoseconds of another rise, and `meas ... td=` skips a crossing that is already under way at its start. The search then found the rise after the stop instead of the one before it.

## Fix

The search now starts 15 ns before the stop, half a period away from every ph0 rise. The two rises it finds bracket the stop, so the deck writes the stop delay against the second one (between -5 ns and +5 ns) and the clock period between them. The post script folds the delay into one clock period and refuses any delay beyond half a period. The transient runs to 358 ns so that the rise after the last stop is inside it. Both corners then ran with every stop measured.
