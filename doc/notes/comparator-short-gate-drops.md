# Gate drops of 0.13 um fingers touching their strips' drops

## Failure

With the switches placed, the drop check stopped `make build/gds/comparator.gds` again with "drops of nfa and sleep meet at x = 216.50 um": the gate drop of xmqda sat between two of its strips, each with a drop of its own.

## Cause

The row helper drops a gate bar at the centre of one of its fingers. The centre of a 0.13 um finger lies 0.255 um from the strips beside it, and two Metal2 drops 0.2 um wide need 0.41 um between centres. The strip drops pass the gate bar on their way down, so the lines would touch. Every 0.13 um device of the redraw has the same geometry, from xmqsa/xmqsb to the inverter of the wake delay.

## Fix

A gate drop that would touch a drop of its own unit's strips moves under a strip of the same unit that is on the bus and drops nowhere, and the gate bar is drawn out to it. Units whose strips all drop (xmqda, xmqdb, xmqdo, xmqup) name a side, and their drop goes one strip pitch past that end, under a neighbour's bus strip. xmrp and xmi3p, which shared one two-finger PCell, are drawn as two single fingers, each with its own vdd strip for its gate drop.
