# Bent rhigh extracts at another length

## Failure

The delay resistor xrdelay (rhigh 0.5u x 224u) was first to be drawn bent once, so that both its ends would sit beside the delay capacitor. A cell with one straight and one bent rhigh PCell, each with l=224u, failed the match in `signoff extract`: "xr2 is rhigh W=0.5 L=224 in the schematic and W=0.5 L=449.18 in the layout".

## Cause

The kit's rhigh PCell takes l as the length of each leg, so b=1 with l=224u draws two legs of 224 um. With l=112u and b=1 the match passes, and Magic writes the resistor as l=112u b=1 ps=0.18u. The kit's model then takes an effective length of (b + 1) l + (2 w_eff / kappa + ps) b, which is 224.68 um, 0.3% longer than the schematic's straight resistor.

## Fix

The resistor is drawn straight, as a rotated PCell along the bottom of the block, and rtop returns from its left end in Metal3 over the body. Magic writes it as rhigh l=0.224m w=0.5u b=0, the schematic's device. Magic also extracts the resistor body as a floating net with about 31 fF to vss, which the simulation carries but which touches no node of the circuit.
