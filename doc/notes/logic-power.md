# Logic power of the first-cut control logic

## What was seen

The first whole-converter run at typical (`make typ`, tt, 0.30 V, the run recorded in the README's results table) gave a logic power of about 510 uW from OpenSTA, with the 30% clock-tree allowance, against an analog power of about 20 uW. The synthesised netlist has 63 registers (sg13g2_dfrbpq_1), and every one of them is clocked by ph0 in every cycle.

## Cause

The first cut has no clock gating, so each register pays its clock energy at 100 MHz. OpenSTA puts that at about 5.4 uW a register with the kit's typical Liberty (about 54 fJ a cycle, rising and falling clock edges together), close to twice the figure that the design review assumed. Even with the planned gating, the 12 registers that must see every edge (eight of the slot counter and four stop samplers) would take about 65 uW at that rate, above the 45 uW that the power budget gives the logic.

## Fix

Not done in the first cut, so the power row stays on the pending list with its figure. The capture, output and control registers are to be gated with sg13g2_lgcp_1, and the frame timing must move to a divided clock, so that only the four stop samplers and the least significant stage of the slot counter run at 100 MHz.
