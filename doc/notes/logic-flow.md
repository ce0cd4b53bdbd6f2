# Logic through the OpenROAD flow

## Flow

`make flow` runs `flow/run_flow.sh`, which calls the kit's stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2) from synthesis to the filled, routed design on two threads, with `flow/config.mk` and `flow/constraint.sdc`. The work area is `build/flow/`, and the routed netlist, its parasitics and the flow's final constraints are copied to `build/flow/severn_ramp_logic.{v,spef,sdc}`, where the power replay reads them. The flow reruns only when a logic source or a file in `flow/` is newer than its results. It takes about two to three minutes of wall time.

The logic_flow bench (`bench/logic_flow.py`) times the routed design in one OpenSTA session for each corner (slow: 1.08 V, 125 C; fast: 1.32 V, -40 C), with propagated clocks, a 5% derate early and late on cells and nets, and the flow's extracted parasitics. It prints the detailed router's final violation count, the worst setup and hold slack, the recovery and removal slack of the reset, and the count of pins over a slew, capacitance or fanout limit (a project row, at most 0). OpenSTA counts recovery among the setup checks and removal among the hold checks, so the setup and hold slacks include them, and the bench fails when either is larger than the check it must include.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast, the kit's Liberty | the flow repairs both corners that the bench times |
| SKIP_CTS_REPAIR_TIMING | 1 | the constraints are read again with the built tree before repair |
| CTS_ARGS, PRE_CTS_TCL | clusters of 8, sg13g2_buf_1 only, no latency balancing, trees only behind clock gates with more than 8 loads (`flow/pre_cts.tcl`) | the kit's fanout limit of 8 holds on clocks too, ph0 reaches only three cells and each divided clock three or five |
| POST_CTS_TCL | `flow/post_cts.tcl`: the halving register's nets `dont_touch`, then the SDC again and repair | a hold buffer on those nets would switch at 100 MHz |
| HOLD_SLACK_MARGIN | 0.05 ns | hold buffers on the halving register's fan-out switch on every edge |
| ABC_AREA | 1 | the speed script's extra cells are loads that switch, and the logic has time to spare except on the alarm's half-period paths |
| CORE_UTILIZATION, PLACE_DENSITY | 70%, 0.75 | short clock and data wires |
| MAKE_TRACKS, FASTROUTE_TCL | tracks at 0.48 um and 0.42 um, layer adjustment 0.3 | the platform's tracks miss the cells' grid |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells left out |

The divided clocks are generated clocks on the kit buffers behind the divider registers (`counter_chain.half_buffer`, `counter_chain.tenth_buffer`). The halving register toggles on the falling edge of ph0, so the half clock's edges are the falling edges of ph0 (`-edges {2 4 6}`). The clock gates pass ph0 to the gated clocks, which need no clock of their own. The asynchronous inputs (stop, the fine code, the test request and the offset trim) are bounded by path delays that ignore clock latency, with no hold check.

The reset is asserted without a clock, but its release is timed. reset_n has an input delay of 0.3 ns to 2 ns against ph0 as it arrives at the registers (the register nearest the mean clock arrival is the reference). Recovery is then checked against the next falling edge, where the halving register and the falling stop sampler take the release, and against the divided clocks, and removal against the rising edge before it, where the gated registers take it.

## Failures met

Timing-driven global placement stopped OpenROAD on an assertion in `sta::RequiredCmp::requiredsSave` while it rebuffered `counter.half`, a net that is both data and the source of a generated clock. `flow/divider_nets.tcl` marks the nets into the two divider buffers `dont_touch` before the floorplan, and the flow then ran through.

With the flow's clock-tree defaults, the routed logic took 276 uW: the tree was built from sg13g2_buf_8 and sg13g2_buf_16, and 13 sg13g2_buf_8 delay buffers balanced the gated branches' latency against the halving register, each switching at 100 MHz. With sg13g2_buf_1 and no latency balancing it took 99 uW, with trees only behind the larger clock gates and hold repair kept off the halving register's nets 82 uW, and with the marks loaded on their events alone (a change of the logic) 74 uW. `doc/notes/logic-power.md` gives the commits. `remove_buffers` given the nine tree buffers on the small nets removed 183 buffers in this version of OpenROAD and left five fanout violations, so the small nets are left out of the tree builder's list instead.

Clocking the halving register on the falling edge of ph0 leaves the alarm half a period, from the tenth clock's edge (1.2 ns after the falling edge at slow) to the next rising edge, through the comparison of the count and the gate enables behind it. Two layouts of the logic did not fit. With the capture flags cleared by the alarm's own frame start and the event gate's enable built from the registers' changes, the alarm reached the gate enables through about twenty gates, and setup repair failed by 0.53 ns at the event gate. With the kit's double-drive gates left out of the flow (DONT_USE_CELLS), the shorter paths still failed by 0.59 ns and then 0.38 ns at the capture and result gates. Both times the resizer then tried to split the load of the halving register's output, which `flow/post_cts.tcl` marks dont_touch, and OpenROAD stopped on ODB-0373. The capture flags are now cleared from the stage register in slot 0 (`frame_clear`), every gate enable takes the alarm through one or two gates, and the double-drive gates are allowed again. The halving register's nets stay dont_touch, because a buffer there would switch at 100 MHz.

The first reset window, 1 ns to 3 ns after the rising edge, left 0.2 ns of recovery at the falling stop sampler (slow, no derate) and failed recovery at the pair registers after the clock tree (-0.06 ns), which the resizer mended by resizing. The window was moved to 0.3 ns to 2 ns.

Two flows must never run in the same work area at once. A flow that the bench started while `make flow` was still routing left a failed route and a garbled time record behind, and the bench then refused to read it. CI runs `make flow` before the sign-off, so the bench finds the results up to date.
