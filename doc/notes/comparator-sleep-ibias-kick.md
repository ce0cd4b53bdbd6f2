# Wake-up dip of ibias (folding sources cut at their drains)

## Symptom

With the folding sources cut by switches in their drains alone, ibias fell by 48 mV when the comparator woke at slot D - 25 and was still 36 mV low when a 0.1 V input crossed, 180 ns later. The delay at 0.1 V was 78.0 ns against 90.7 ns with the comparator awake throughout (tt). Every bias line fed from ibias moved with it (cbias by 150 mV, kbias by 30 mV, nbias by 18 mV).

## Run

A scratch testbench outside the project showed it: the chain of comp_delay (sampler, ramp block, comparator, Schmitt trigger, phase sampler) at tt with its own supply source on the comparator and the sleep pin driven through sg13g2_buf_1, on a copy of the comparator with drain switches only. A forced 20 nA on ibias in the same testbench gave the sensitivity of the delay: 0.41 ns for each mV of ibias, of which the folding sources alone take 0.71 ns/mV.

## Cause

A cut folding source keeps its gate on ibias and its drain rises to vdd. Its channel then fills from saturation to Vds = 0, and the 2 x 384 um2 of the two folding sources draw about 0.9 pC through their gates. At the wake the same charge flows back. ibias carries about 1,700 um2 of gate fed by the 2 uA diode, so it returns with a time constant of about 0.9 us. The gate-drain overlap of the cut drains adds only a few fC.

## Fix

Each folding source, and the output tail, is cut at its source as well as its drain, so that the channel is left floating with the charge it had in saturation. At the wake the channel returns to the same state and ibias sees only the second-order change of the channel potential and the charge that leaked through the gate while asleep. In the same testbench, with the comparator asleep for 2.2 us before the wake as in a frame at 0.1 V, the dip at the wake fell to about 3 mV, and the delay error at 0.1 V fell from -12.8 ns to -2.9 ns. The source switches are 32u x 0.13u, because their drop comes off the folding current. What remains is recorded in the comparator sleep note.
