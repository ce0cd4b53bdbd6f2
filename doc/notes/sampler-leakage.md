# Sampler hold leakage

## Failure

The first transmission gate had a 1 um PMOS. With vin equal to vhold at ff_hot, 110 pA to 140 pA flowed into vhold over the input range, against the 70 pA that keeps droop under 0.25 LSB in 2.2 us on the 2.97 pF of the hold capacitor at bcs.

The run that showed it was an operating point with track low and vhold forced to 0.1 V, 0.225 V and 0.35 V against vin at 0 V, 0.1 V, 0.225 V and 0.35 V, at ff, 1.32 V and 125 C.

## Cause

Most of it was the gate-edge junction current of the PMOS drain into vhold, which scales with the device width. The PMOS gives little on-conductance in this input range (it is off at ss_cold below 0.35 V), so its width bought nothing.

## Fix

The PMOS is now 0.3 um. With vin equal to vhold the leakage at ff_hot is 39 pA at 0.1 V, 35 pA at 0.225 V and 30 pA at 0.35 V.

## Open

When vin moves away from vhold during the hold, the NMOS channel adds its subthreshold current. With the first 0.5 um NMOS, vhold at 0.1 V and vin at 0.35 V, the total was 156 pA (0.47 LSB of droop in 2.2 us), and with vin at 0 V it reached 0.9 nA to 1.5 nA.

The NMOS was widened to 1 um so that the sampler settles in the shortest track (`sampler-settling.md`). The same case now gives 275 pA at ff_hot, which is 0.83 LSB of droop in 2.2 us, and vhold at 0.35 V with vin at 0.1 V gives -206 pA (`signoff sim signoff/severn_ramp.toml sampler_switch --corner ff_hot`). The gain trim uses DC inputs and is not affected. A switch whose channel leakage does not follow the input swing (for example a T-switch with its middle node driven during the hold) would remove this term.
