Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
no part in it and were given only the requirements and the plan. A second
review of the plan later added four cases (S1 to S4). Every finding below was
worked by hand, without simulation, and the plan was changed to fix it. No
limit of the specification was eased.

Where the covering test comes with a later part of the work, the table says
so, and that part stands on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - With a 128-period window and the offset subtracted, the top codes
       (1024 less the offset's fine part, up to 1022) can never appear, and a
       stop at fine 6 or 7 of the last period is taken after the window.
     - The raw count spans 129 periods, the enable runs to D + 130 and the
       capture to D + 130.5, and the output saturates at 1023. D is at most
       62, so tracking keeps 540 ns or more.
     - ``logic_bench`` over every fine slot of the first, last and first
       outside periods at four offsets. The model's missing-code row (later
       part, pending).
   * - R2
     - serious
     - A stop in the period before the count starts reads -1, which wraps to
       127 and gives full scale for inputs just above 0.1 V, for 0 V and for
       the first frame after power-up.
     - The count is signed. A stop before the count reaches 0, before the
       enable or with the flag already high at the enable gives 0. Reset
       lands in tracking, and valid waits for a whole frame.
     - ``make range`` (0 V, 0.099 V and 0.351 V read 0, 0 and 1023).
       ``logic_bench`` over stops before the window and the period before
       the count starts, and ``logic_reset``.
   * - R3
     - serious
     - The NAND gates invert the phases, so the latches would store the
       complement and the ROM and the edge rule would scramble codes by 4
       LSB.
     - Each latch stores the NAND output and drives q from its inverting
       side, so q equals the phase at the stop edge, with equal loads.
     - ``fine_code`` checks every decoded code against its stop time.
       ``adc_corners`` checks every code against its stop time.
   * - R4
     - serious
     - A six-transistor Schmitt trigger inverts, so stop would fall at the
       trip and every frame would read 1023.
     - The Schmitt block adds an inverter and is non-inverting overall. The
       benches measure the converter's own edges.
     - ``adc_typ`` and ``adc_corners``.
   * - R5
     - serious
     - Every register on the free-running 100 MHz clock costs several uW, so
       50 to 63 of them exceed the logic's power share several times over.
     - Only the stop samplers and the frame timing run every cycle. The
       other registers are clock-gated with the kit's gating cell. Logic
       power comes from OpenSTA with the conversion's activity.
     - The power row of ``adc_typ``. The first-cut logic has no clock gating
       yet, so the row is unmet and pending (see the note on logic power).
   * - R6
     - serious
     - Half a 0.75% trim step plus drift and delay change exceeds the 0.5%
       gain-error limit.
     - The trim step is 1/13 of the cap_cmim spread (0.77%), so the three
       process corners sit on codes 3, 16 and 29. Drift is budgeted by term.
     - ``gain_trim`` at three processes and nine supply and temperature
       points.
   * - R7
     - serious
     - The model would miss the ramp's start level and start delay and the
       sampler pedestal, about 2 LSB in all, and fail its agreement row.
     - The model takes all three from block simulations through the same
       bridges and kit buffers.
     - The model agreement row (later part, pending).
   * - R8
     - serious
     - In test mode about half of the asynchronous tester edges fall outside
       the window and pile into one bin, and a tsel change with tin high
       makes a false stop.
     - Each edge inside the window is a hit and re-arms. Others give valid
       with hit low. tsel moves only while the ramp is in reset, and the
       frame after a change is discarded.
     - ``adc_corners`` test-mode frame (16 hits). ``logic_bench`` test-mode
       frames, with edges inside and outside the window. ``make tester``
       (later part, pending).
   * - R9
     - serious
     - No corner row would see a coarse and fine misalignment, because a
       code span within 15% hides codes that are 8 LSB off.
     - ``adc_corners`` compares every code with the code of its measured
       stop time, within 1 LSB, at every corner.
     - ``adc_corners``.
   * - R10
     - serious
     - With a fixed bias current the comparator noise rises about 1.3 times
       from 27 C to 125 C and reaches the 100 uV limit.
     - The design target is 80 uV at 125 C (about 65 uV at 27 C).
     - ``comp_noise`` at every corner.
   * - R11
     - minor
     - Transitions judged against k x 1.25 ns from the tester edge include
       the fixed stop-path delay and fail without any mismatch.
     - The common offset is removed and printed apart.
     - ``fine_code`` (see also S2).
   * - R12
     - minor
     - The droop budget used the nominal hold capacitance.
     - Hold capacitor 3.3 pF, leakage below 70 pA at ff_hot.
     - ``gain_trim`` at ff_hot. The model's INL row (later part, pending).
   * - R13
     - minor
     - A 2 Gohm ramp output resistance invites a gain-boosted cascode, which
       is a feedback loop that the plan excludes.
     - Target 400 Mohm with a plain cascode.
     - The model's INL row through the ramp curvature term (later part,
       pending).
   * - R14
     - minor
     - The SNDR budget left out the ramp and reset noise.
     - Ramp noise is budgeted at 50 uV with the mirror at gm/ID of 5 or
       less, and the model carries both terms.
     - The model's SNDR row, a stretch row (later part, pending).
   * - R15
     - minor
     - A 0.7% trim step reaches only +10.5%, short of the range needed at
       cap_cmim wcs.
     - Covered by R6 (range -12.3% to +11.5%).
     - ``gain_trim`` at ss_cold.
   * - S1
     - serious
     - The logic would read q2 to choose the capture edge before q2 has
       settled. A stop just before a falling edge with an old q of 1000
       reads 5 LSB low.
     - The stop flag is sampled on both edges and the slot of each first
       sample is recorded. The logic reads q three rising edges after the
       first sample saw the stop, at least two periods after the stop, and
       then selects the recorded sample.
     - ``logic_bench``, which changes q 2.4 ns after each stop and keeps the
       previous pattern until then. ``adc_corners`` test-mode frame.
   * - S2
     - serious
     - A fitted line hides fine-transition errors. Rising-phase transitions
       0.36 LSB early and falling-phase ones 0.36 LSB late pass at 0.29 LSB
       with a free slope, while the true DNL is 0.72 LSB.
     - ``fine_code`` compares the eight transitions with a grid of exactly
       one eighth of the clock period and removes only their common offset,
       which may be at most one fine step so that a shifted decoder cannot
       hide in it.
     - ``fine_code`` and its tests.
   * - S3
     - serious
     - Output saturation gives the gain trim a false solution. A slow-ramp
       part reads 1023 at 0.325 V and is trimmed 5% to 18% wrong.
     - Gain is never computed from a reading of 0 or 1023. The gain code is
       raised on 1023 and lowered on 0 until both readings are unsaturated.
       ``gain_trim`` applies the same saturation.
     - ``gain_trim`` and its tests. ``make tester`` (later part, pending)
       must keep the same rule.
   * - S4
     - serious
     - Rows specified on extracted layout (delay_spread, comp_noise,
       fine_bubbles, fine_transition) could be met on schematics that lack
       wiring capacitance.
     - The schematics keep their estimated wire loads. Once a block is
       drawn, signoff simulates its extracted netlist in every bench, and
       until all of comparator, schmitt and phase_sampler are drawn these
       four rows stay on the pending list.
     - The layout part (later, pending).

Review of the revision after the first cut
------------------------------------------

The first cut missed delay_spread by about six times, because the hold-side
input of the comparator drew charge from the hold capacitor that grew with
the input level. The revised plan weighed three arrangements that remove
that charge: a follower front end (A), bottom-plate sampling with a fixed
crossing level (B) and a split tail (C). One reviewer who had no part in it
read the requirements and the revised plan and worked cases by hand. The
findings below are restated from that review, with what this design did
about each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - In arrangement B the switch from the comparator input to vref sits
       near threshold at ss_cold and 1.08 V (20 kOhm at 0.45 V for a
       1u x 0.13u NMOS), and a switch wide enough for the tracking time leaks
       3 nA to 40 nA at ff_hot, which moves the gain by up to 0.55%.
     - Arrangement B was not adopted, so no vx switch exists. The follower
       front end (A) was chosen (see V8).
     - Not applicable. The comparator trial records why B was not
       simulated.
   * - V2
     - serious
     - In arrangement B vref lies in series with the tracking loop and must
       stay under about 2 kOhm, 15 uA to 20 uA that the power line did not
       carry.
     - B not adopted. The sampler's own tracking loop (source, switch and
       hold capacitor) is held to the shortest track by a project row.
     - ``sampler_settle`` at every corner.
   * - V3
     - serious
     - A diode cannot hold vref between 0.40 V and 0.50 V at every corner.
     - B not adopted, so there is no vref.
     - Not applicable.
   * - V4
     - minor
     - The gain budget left out the leakage of the off switches.
     - The hold leakage with the input at the held level is a project row
       (at most 70 pA at every corner). The follower's gate leakage into
       hold is part of that figure.
     - ``sampler_leakage``, and ``gain_trim`` at ff_hot.
   * - V5
     - minor
     - A 30 uW logic line cannot be reached with the planned structure.
     - The logic line is at most 35 uW, measured by OpenSTA on real activity.
     - The power row, which stays pending until the logic is rebuilt.
   * - V6
     - minor
     - The simulation-time table used 3 minutes a frame instead of the
       measured 4.4 minutes.
     - Clock phases from pulse sources with 100 ps edges through 300 Ohm,
       and the corner run split into a normal-mode and a test-mode deck run
       side by side. ``xtrtol=7`` and trapezoidal integration were tried and
       dropped, because each stopped a run on a timestep.
     - CI's wall time, recorded with each landing.
   * - V7
     - minor
     - In arrangement B the comparator rests at its trip point while the
       top plate is reset.
     - B not adopted. With the follower front end the ramp sits at vss in
       reset and tracking, below every held level from 0.1 V, so the
       comparator output stays low.
     - ``logic_bench`` (stop already high at the window), ``make range``
       (0 V reads 0).
   * - V8
     - outcome
     - The revised plan asked for a trial of at least two of the three
       arrangements at tt, ss_cold and ff_hot before one was carried
       through every corner.
     - A and C were designed and run at four corners. C left the noise 16%
       to 46% over its limit and the spread over it at ff_hot. A with a
       folded second stage met delay_spread (0.78 ns at worst) and
       comp_noise (95.4 uV at worst) and was chosen. B was weighed from V1
       to V3 and V7 and not simulated.
     - ``comp_delay`` and ``comp_noise`` at every corner. The trial's
       record is the design note on the comparator arrangement trial.

Review of the chosen comparator
-------------------------------

The follower front end changed the architecture, so before it was carried
through the corners one more reviewer, who had no part in it, read only the
requirements and the changed part of the plan. The reviewer worked cases by
hand, from the kit's model files and from operating points of single kit
devices, and ran no simulation of the design. The second stage was still
open in the plan that was reviewed. The folded stage that the design now
carries was chosen after W1 and W4.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - serious
     - Eight devices reach the input with a weight near 1 (two followers,
       their sources, the second pair, its loads). By a hand sum of
       single-device noise the total is 114 uV at ss_hot with td = 70 ns,
       over the 100 uV limit, and 80 uV would need twice the current.
     - The second stage is folded into NMOS loads with a gain, so the loads
       and the output stage reach the input with a small weight, and the
       delay is set between 84 ns and 95 ns to narrow the noise band. The
       design meets 100 uV at every corner (95.4 uV at ff_hot) but not the
       80 uV design target at 125 C.
     - ``comp_noise`` at every corner, with the break-down by device group
       in the follower front-end note.
   * - W2
     - serious
     - At 0.1 V input the cascoded tail keeps about 0.22 V, so its current,
       and with it the delay, changes with the input level. The estimate is
       0.7 ns to 0.9 ns of delay difference at ff_hot and 1.1 ns to 1.5 ns
       at sf_hot, and a change of 0.3 ns to 0.6 ns from 27 C to 125 C.
     - The tail is cascoded, and the folded stage's loads keep one current
       density in the diodes and sinks so that the stage gain does not
       follow the load level. The measured difference is 0.23 ns to 0.78 ns
       at the four corners. The skewed corners are run as crossings.
     - ``comp_delay`` at every corner, ``gain_trim`` at nine supply and
       temperature points for each process, and the crossing runs at
       sf_hot_low and fs_cold_low.
   * - W3
     - minor
     - The follower's gate leakage into the hold node (37.5 pA at ff_hot,
       0.1 V) is not in the droop budget.
     - The hold leakage bench carries the comparator on the hold node. The
       total is 66 pA at ff_hot against the 70 pA of the row.
     - ``sampler_leakage``.
   * - W4
     - minor
     - With diode loads on the second pair, the pair keeps 0.08 V to 0.13 V
       at 0.35 V input at ss_cold, which fixes the load size and the noise.
     - The folded stage leaves the pair 0.30 V to 0.33 V there.
     - ``comp_delay`` at ss_cold, the crossing run at fs_cold_low.
   * - W5
     - minor
     - The plan's corners miss the ones that bind the comparator: sf hot,
       fs cold and ff at 125 C and 1.08 V.
     - The crossing runs include ff_hot_low, sf_hot_low and fs_cold_low.
     - ``make crossings``.

Review of the low-power logic
-----------------------------

The control logic was rebuilt for power: a free-running slot counter in three
digits (a halving register on ph0, a divide-by-5 and a divide-by-25 on the
divided clocks), a stage register and an alarm that compares the counter's
digits with the next event's slot, stop samplers on a gated ph0, and every
other register behind clock gates that open only when the register changes.
The plan had asked for a coarse counter clocked inside the window, so before
the change was carried further one reviewer, who had no part in it, read only
the requirements and the changed part of the plan and worked cases by hand
from slot-level models of its own. It ran none of the project's code. The
findings below are restated from that review, with what the design did about
each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - major
     - en fell at the start of slot D + 130 while the falling window still
       took that slot. A stop in its first half latched the closed gates'
       code (fine 7) and read count 128 with hit high instead of count 129
       with hit low. In test mode about 4.5 ns of edges a frame landed in
       fine 7 of the top period. The first cut had the same windows.
     - en stays high through slot D + 130 and falls with the disarming of
       the capture at D + 131.
     - ``logic_bench``: single tester edges at every fine step of counts
       128 to 130. Run on a copy with the old timing, the bench failed four
       of them.
   * - L2
     - minor
     - With D = 0 the falling window opens at slot 1, so a stop in slot 0
       reads count 0 with hit high instead of count -1.
     - None in the logic. The datasheet gives the offset trim a range of 8
       to 511 (D of 1 or more). The trim found at typical is 459.
     - Not covered by a test.
   * - L3
     - minor
     - The result register's gate opened when the result changed, so the
       fine latches' outputs, asynchronous to ph0, reached a gate's enable.
       In test mode a second edge about one slot after the first rewrote
       the fine code before the result was taken.
     - The result loads on the decision (and, in normal mode, with valid
       when no stop was taken), and its gate opens on those events alone.
       Tester edges must be at least five periods apart. An edge late in its
       slot is decided five edges after it, so edges four periods apart read
       one fine step high.
     - ``logic_bench``: a frame of edges five periods apart passes, and a
       frame four periods apart stays in as a listed miss (four codes one
       step high).
   * - L4
     - minor
     - The offset trim fed the alarm, so a write at the wrong time lost a
       frame, gave a false code with valid and reached a gate's enable
       asynchronously.
     - The trim is held in a register loaded at slot 248 by a gate that
       opens on the alarm alone, with the test request. A write takes effect
       with the next whole frame.
     - ``logic_bench`` writes every offset between frames and checks each
       frame's code.
   * - L5
     - minor
     - The plan's text had the marks load at the edge that saw the stop,
       which a gate opened by that same sample cannot do. Built literally, the
       rising mark would sit one slot high.
     - The marks load one edge after their sample rose, with the counter of
       that slot, and the rising mark is read less one. Text corrected.
     - ``logic_bench`` (every fine step of the first, second, last and
       first-outside periods).
   * - L6
     - minor
     - pair and tens are clocked by register outputs. Without generated
       clocks their paths are untimed, and the marks take half and pair at
       the edge where half toggles, a hold race.
     - Generated clocks on the buffers after the dividers, propagated
       clocks, and hold repair in the flow.
     - ``logic_flow`` (setup and hold at the slow and fast corners).
   * - L7
     - minor
     - The event clock's enable and the test-mode rows that open the
       samplers' gate and windows were not written down.
     - The event clock opens on the OR of every group's enable. The test
       rows are stages 0 (samplers), 1 (falling window) and 2 (rising
       window).
     - ``logic_bench`` test-mode frames.

The reviewer also worked the slot counter from reset, every stage and skip at
D = 0 to 4, 62 and 63 in both modes, tracking time (540 ns at D = 63), the
window edges, stops during tracking, the request's resolution time and the
power figures, and found them to hold.

Review of the proposed clocking change
--------------------------------------

The routed logic of f6c05a7 read 44.35 uW against the plan's 42 uW line, and
two changes of the plan's clocking were proposed to close the gap: one
first-level gate on ph0 with the window and event gates behind it (about
1.6 uW expected), and a slot counter of 2 x 5 x 5 x 5 in place of 2 x 5 x 25
(about 0.8 uW). Before either was built, one reviewer who had no part in the
logic read only the requirements and the changed part of the plan, worked
cases by hand and with a slot-level model of its own from the kit's Liberty,
and ran none of the project's code. Neither change was built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - serious
     - The front gate adds power. At 0.30 V it opens in about 120 slots of
       250, so the window and event gates behind it still see about 120
       cycles each, only 10 closed cycles a frame are saved, and the front
       gate's output and its net switch in those 120 slots (about 33 fJ
       each), about 1.5 uW more in all, and 2.1 uW more in test mode. It
       pays off only below about 59 gated slots a frame.
     - Not built.
     - Nothing to cover. The logic line stays 2.35 uW over the plan's
       42 uW (``doc/notes/logic-power.md``).
   * - C2
     - minor
     - The 2 x 5 x 5 x 5 counter saves 35 register cycles and 12 bit flips
       a frame, about 0.3 uW to 0.5 uW, not 0.8 uW, so it cannot close the
       gap alone.
     - Not built.
     - Nothing to cover.
   * - C3
     - minor
     - The new 2 MHz clock would leave three registers unclocked in the
       timing checks unless a generated clock is declared for it.
     - Not built. The present divided clocks each have a generated clock.
     - ``logic_flow`` (setup, hold, recovery and removal at the slow and
       fast corners).
   * - C4
     - minor
     - With D = 1 the ramp's release and en's rise fall in the same slot.
       If they were two steps of the sequencer, the alarm could not fire
       for the second, and en would rise a frame late.
     - The sequencer skips a stage whose slot coincides with an earlier
       one and sets its lines with the earlier stage's (D of 0 to 2 in
       normal mode, 0 to 3 in test mode).
     - ``logic_bench`` converts at D = 0 to 4 in normal mode and 1 to 4 in
       test mode.

The reviewer also worked the gate-behind-gate timing (no lost, extra or cut
pulse, set-up at the slow corner and hold at the fast corner with the 5%
derate), the window's first and last samples, the decision in both modes,
the 2 x 5 x 5 x 5 counter from reset through 1000 edges and every alarm
target for D of 1 to 63, and found them to hold.

Review of the power revision
----------------------------

The first routed design took 132 uW against the 100 uW power row. A revision
of the plan put the comparator's second stage to sleep outside its decision
and read the logic's energy without the Liberty's default power groups. One
reviewer who had no part in it read the specification, the revised plan, the
comparator, the analog top and the frame sequencer as they stood, and the
register-energy figures, worked cases by hand and ran nothing. Its findings
changed the plan before the work, and the table gives what the design did
about each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - serious
     - Woken 50 ns before the window, the stage wakes after a 0.10 V input
       has crossed, so inputs up to about 0.107 V would trip at a time set
       by the wake, and 0 V would read about 40.
     - The wake slot must lead en by the comparator's delay and its
       measured wake-up time. Measured on the schematic, the bias lines
       need about 117 slots after a wake (at slot D - 25 delay_spread read
       up to -9.1 ns), so the comparator is woken at slot D + 133 of the
       frame before, when track rises.
     - ``comp_delay`` rows sleep_wake_delay and sleep_zero_stop, the range
       record (0 V and 0.099 V read 0), ``logic_bench`` (the sleep line in
       every slot).
   * - P2
     - serious
     - With the wake early enough, the comparator cannot sleep long enough
       for the planned 30 uW, and sleeping bias lines would take hundreds of
       nanoseconds to recover.
     - Every bias line and both followers stay on. The comparator sleeps
       from its decision to the next track rise, which saves much less than
       the plan's line at 0.30 V and more at 0.10 V.
     - The power row (adc_typ) and the power record at 0.10 V, 0.30 V,
       0.35 V and 0.40 V.
   * - P3
     - serious
     - An input above the range never decides, so a stage that sleeps only
       at the decision stays awake all frame.
     - The stage also sleeps when en falls at D + 131.
     - ``logic_bench`` (frames without a stop) and the power record at
       0.40 V.
   * - P4
     - serious
     - The followers share ibias with the mirrors that sleep. Pulling the
       sleeping mirrors' gates, or letting their channels fill, kicks ibias
       and the followers with it.
     - The folding sources and the output tail are cut at both source and
       drain, so their channels keep their charge, and no gate is switched.
       Cut at the drain alone they drew 0.9 pC from ibias at each wake
       (``doc/notes/comparator-sleep-ibias-kick.md``).
     - ``comp_delay`` rows sleep_hold_shift and sleep_wake_delay.
   * - P5
     - minor
     - OpenSTA's error was stated as a factor, the corrected figures still
       read above the transistors, and the clock gate was not checked.
     - The power is read with a generated copy of the typical Liberty
       without the default groups that state-dependent groups cover, and a
       bench of the kit's cells compares it with ngspice, clock gate
       included.
     - ``cell_energy`` (every ratio at least 0.9).

Review of the comparator's sleep as built
-----------------------------------------

Before the work was closed, one reviewer who had no part in it read the
specification, the changed part of the plan (the Power section and how the
sleep was built) and the comparator, analog top, ramp and logic as built, and
ran decks and a logic testbench of its own on copies of them (comparator and
ramp with ideal sources and a 5 fF load, the logic without timing). It ran
none of the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - A1
     - serious
     - At ff, 1.32 V and 125 C the cut folding sources do not hold their
       channels still: the gate leakage lifts the source island from 1.241 V
       to 1.272 V over a 128-slot sleep, ibias dips from 800 mV to 776 mV at
       the wake and is still 4.9 mV low at the next crossing. A 0.1 V delay
       comes 0.57 ns to 0.67 ns early, and 0.41 ns less so after a 0.35 V
       frame, so the comparator alone's difference between 0.1 V and 0.35 V
       grows from 0.56 ns to 1.23 ns. At tt and at ss the shift is at most
       0.19 ns.
     - None built. Keeping the folding stage on while asleep removes it
       (0.05 ns) but takes back nearly all of the sleep's saving. The rows
       that the shift reaches are run with the sleep at every corner.
     - ``comp_delay`` (delay_spread, sleep_wake_delay) and ``gain_trim`` at
       ff_hot, on the extracted netlist.
   * - A2
     - serious
     - A reset that ends a long sleep wakes the comparator only 55 + D
       slots before the first frame's en, and that frame is valid: from a
       long test-mode sleep 0.1 V read +3.4 ns at tt.
     - Test frames keep the comparator awake, so the longest sleep is from
       a decision to the next track rise. The reset itself wakes it.
     - ``logic_bench`` (the sleep line low through every test frame).
   * - A3
     - minor
     - After a long test-mode run the first valid normal frame still read
       +0.4 ns to +0.6 ns at tt and -1.2 ns at ff and 125 C.
     - As A2.
     - As A2.
   * - A4
     - minor
     - The sleep register took the raw test request at slot 248 on a gate
       of its own, so a request edge between the two registers' edges could
       leave a valid normal frame that slept from 248 to 0 and woke as
       tracking ended, with the held level moved by up to 5.4 mV.
     - The sleep line is set only by the frame's own events (the decision,
       en's fall and track's rise), never by the request.
     - ``logic_bench``.
   * - A5
     - minor
     - The wake comes at D + 133 of the frame before, so a fall of the
       trim's D by N leaves N slots less to settle: N = 30 moved a 0.1 V
       delay by 1.0 ns at ff and 125 C.
     - Not changed in the logic. The README tells the user to take the
       first frame after such a fall again.
     - Not covered by a test.

The reviewer also worked the sleep line slot by slot (stops before en, in
the window, in its last half slot and none), out at every sleep and wake
(peaks of 33 mV or less, and 0 V raising out during tracking as meant), the
hold and ramp nodes at the transitions and their leakage at ff and 125 C, the
switches' headroom at ss and -40 C, and the output stage's release delay
(55 ns to 185 ns over the corners), and found them to hold. It could not
check whether the phase latches keep their code when the sleep at D + 131
pulls stop low after a stop in the window's last slots, because the phase
sampler was not in its set. Its latches are edge-triggered on the rising
stop (``circuit/phase_sampler.sp``), so a falling stop leaves q as it is.

Review of the sleep's later start
---------------------------------

The sleep's start was then moved to no earlier than slot D + 100 (stage
SLEEP_FROM), so that a 0.1 V input sleeps 33 slots in place of about 128.
One reviewer who had no part in it read the specification, that change of the
plan with its measured figures, and the circuits and logic as built. It ran
Icarus testbenches of its own on copies of the logic (D = 0, 1, 2, 3, 57 and
63, stops before en, at D + 1, around D + 100, at D + 129, in both halves of
D + 130 and none, mode changes and resets in eight stages) and ngspice decks
of the schematic comparator and Schmitt trigger with ideal hold, ramp and bias
sources at tt, ss_cold and ff_hot. It ran none of the project's benches and
no extracted or whole-converter run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - major
     - The converter reads 101.23 uW at 0.35 V at tt, inside the input
       range, against the specification's 100 uW, and 98.65 uW at 0.30 V
       against the plan's 92 uW. The later start does not cause it: a 0.35 V
       frame sleeps from D + 131 either way. In the reviewer's schematic deck
       a wake at D + 153 in place of D + 133 saves 1.55 uW of comparator power
       at 0.35 V, which alone leaves about 99.7 uW.
     - None built. The power row is not met at 0.35 V: 101.95 uW with the
       logic of 4b3e92f (``make power`` on 1b5e908), open in
       signoff/pending. CI takes the row at 0.30 V only, where it holds. A
       later wake would shorten the 117-slot lead that the wake-up time needs,
       and the rest would have to come from the logic or the comparator's
       bias.
     - ``make power`` (0.10 V, 0.30 V, 0.35 V and 0.40 V at tt).
   * - F2
     - serious
     - The logic testbench crashed in Icarus 13 (segmentation fault at the
       first stop), on locals declared inside a loop of an automatic
       function, so the sleep line's reference could not run there.
     - The locals moved to function scope. The project runs the bench in
       Verilator, where it ran before and after.
     - ``logic_bench``.
   * - F3
     - minor
     - At D = 1 (and 0) the sequencer went from RELEASE straight to
       SAMPLERS_OFF, so SLEEP_FROM never ran and a 0.10 V stop slept about
       128 slots, the schedule that read 0.85 ns early at ff, 125 C in the
       reviewer's deck. The testbench had excused D below 2.
     - RELEASE goes to SLEEP_FROM when D is 1 or less, and the testbench
       checks the floor at every D. With the old transition it reads 3702
       failures.
     - ``logic_bench`` (frames at D = 0 and 1).
   * - F4
     - minor
     - The sleep rises three and a half slots after a falling-edge sample and
       four after a rising-edge one, not three, and the old schedule's 0.1 V
       sleep was 127 to 128 slots, not 130.
     - The design note Comparator sleep gives both.
     - ``logic_bench`` (its reference takes the right timing).

The reviewer also found the sleep line as described for every normal frame
with D from 2 to 63, the code unchanged by the sleep at D + 100 (stop falls
2.7 ns after sleep rises and stays low until the wake, so the phase latches
see no new edge while en is high), test frames awake, every reset driving the
line low, and the held level and the 0 V and 0.099 V readings untouched, since
no sleep edge falls between track's fall and the decision. Its decks read the
0.1 V delay after the sleep at ff, 125 C within +0.03 ns (1.32 V) and +0.09 ns
(1.08 V) of settled, against -0.85 ns and -0.76 ns with the earlier schedule.
It could not check kickback on the hold node at the sleep edges, the phase
latches' clock skew at stop's fall, mismatch or the extracted figures, because
its decks had ideal sources and no layout.
