# Codes read late for several microseconds after power-up

## Symptom

`make power-up` on 2dac870 (`doc/runs/power-up.md`, 0.30 V) read the stop of the first frame, starting 0.655 us after the supply, 101.6 ns late at tt, 112.2 ns at ss_cold and 104.5 ns at ff_hot. The frame starting at 3.155 us was 4.43 ns, 2.86 ns and 6.47 ns late, and the frame at 5.655 us was 0.25 ns, 0.18 ns and 0.61 ns late. Every frame from 8.155 us on lay within 0.1 ns of the settled stop. No converter bench in CI starts from power-up, so none showed it: each starts from an operating point.

## Cause

Every bias of the analog blocks comes from the 2 uA reference, and the bias lines charge from it through the mirror gates after the supply rises. The comparator's bias lines need about 117 slots to settle after a wake from sleep (design note Comparator sleep). After power-up they start from 0 V. The power-up run recorded the stops only, not the bias lines.

## Fix

None in the circuit. "Using the logic" in the README tells the user to discard the codes of frames that start within 8.2 us of the supply and the reference coming up. Frames starting between 5.655 us and 8.155 us were not tried.
