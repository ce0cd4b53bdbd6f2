# Delay at ff_hot remembers the previous frame's sleep

## Symptom

With the comparator on the logic's schedule, comp_delay reads a delay spread of 1.56 ns at ff_hot, over the limit of 1.25 ns. Each level is converted after a frame of the same level, as a DC input is. The 0.1 V input then follows a sleep of 130 slots and crosses 1.1 us after the wake, and the 0.35 V input follows a sleep of 2 slots. The other corners read 0.37 ns to 0.65 ns.

## Run

`signoff sim signoff/severn_ramp.toml comp_delay --corner ff_hot --schematic` on 7f71f1a. Copies of that bench's run deck at e1a8848, with out set high at the start as on 7f71f1a, ran the 0.35 V input awake throughout and after a 0.1 V frame (`ngspice -b` at tt, ss_cold and ff_hot). In the second case the result of the 0.1 V frame loads at slot D + 3, and the input steps to 0.35 V as track rises.

| Corner | 0.1 V awake throughout (ns) | 0.1 V after a 0.1 V frame (ns) | 0.35 V awake throughout (ns) | 0.35 V after a 0.35 V frame (ns) | 0.35 V after a 0.1 V frame (ns) |
|---|---|---|---|---|---|
| tt | 86.43 | 86.30 | 86.68 | 86.67 | 86.58 |
| ss_cold | 91.40 | 91.20 | 91.68 | 91.68 | 91.61 |
| ff_hot | 93.16 | 92.27 | 93.84 | 93.83 | 93.07 |

## Cause

Awake throughout, the delay at ff_hot rises by 0.68 ns from 0.1 V to 0.35 V. A long sleep shortens the next delay by 0.89 ns 1.1 us after the wake and still by 0.77 ns 2.4 us after it, so the spread of a DC input carries the whole of the 0.1 V error and almost none at 0.35 V. At ff_hot the floating folding sources leak through their gates while asleep (8.3 nA each), and ibias has moved by about 10 mV by the wake (design note Comparator sleep, Attempts). At the 0.1 V crossing it is still 4.3 mV low, and at the 0.35 V crossing after a long sleep 1.5 mV low, so it returns with about 1.2 us at ff_hot. At the other corners ibias is 0.5 mV to 0.7 mV low at the 0.1 V crossing and the history moves the delay by 0.2 ns at most.

A converter that converts a 0.1 V input after a 0.35 V input, or the reverse, sees a delay between these figures. The error grows towards the bottom of the range, where the sleep is longest and the crossing closest to the wake, so it bends the transfer curve as well as its gain.

## Fix

The stage now sleeps for less of the frame. The logic puts the comparator to sleep no earlier than slot D + 100 (stage SLEEP_FROM), so a 0.1 V input sleeps 33 slots, and a decision after that slot sleeps from the decision as before. On the extracted comparator (`signoff sim signoff/severn_ramp.toml comp_delay --corner tt,ss_cold,ss_hot,ff_hot -j 4` on b79fc29) the delay spread reads 0.21 ns to 0.55 ns over the corners, 0.55 ns at ff_hot, and ibias is 0.54 mV low at the 0.1 V crossing there. sleep_wake_delay still misses at ff_hot by 0.005 ns (+0.105 ns), and stays open. The later start costs about 8.6 uW of comparator power at 0.10 V and none at 0.30 V (design note Comparator sleep, Power).
