# Ramp reset switch leakage

## Failure

The first reset switch was an NMOS of 4 um by 0.3 um. Held off with its gate at vss, it leaked 78 nA out of vramp at ff, 125 C and 0.35 V on vramp, which is 3.9% of the 2 uA ramp current. At tt and 125 C it still leaked 22 nA. The gain trim is found at 27 C, where the same switch leaks under 2 nA, so the span would have grown by up to 4% at 125 C against a gain-error limit of 0.5%.

The run that showed it was an operating point of the switch alone, with vds at 0.125 V, 0.25 V and 0.325 V, at tt, ss and ff and at 27 C and 125 C.

## Cause

The sg13_lv_nmos threshold falls as L grows (0.36 V at 0.13 um, 0.21 V at 0.3 um and 0.13 V at 1 um for a 1 um wide device at ff and 125 C), so a longer switch leaks more for each square, not less. Stacking two devices helps little once both are sized for the same on-resistance.

## Fix

The switch is now 0.5 um by 0.13 um. It leaks about 1.2 nA at ff_hot (0.06% of the ramp current) and has about 1.7 kOhm at ss_cold, which sets a start level near 3 mV while the 2 uA flows through it in reset. Code 16 now moves by -0.07% from 27 C to 125 C at ff at 1.32 V, and most of that is this leakage. A lower figure would need a gate below vss or a leakage replica, and neither is in the design.
