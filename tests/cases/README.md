# Test cases

Every file here was written for the project's own tests.

| File | What it holds |
|---|---|
| `converter_events_two_frames.txt` | an event table of two conversions (codes 204 and 819), with times typed in from the frame timing |
| `fine_code_ideal.txt` | the 128 stops of the fine_code sweep on an ideal grid, with the phase levels an ideal sampler latches |
| `fine_code_short.txt`, `fine_code_cut.txt`, `fine_code_garbled.txt` | the ideal sweep with stops missing, cut off mid-line, or with an unreadable field |
| `fine_code_inverted_q.txt` | a fine_code sweep simulated at ss_hot with the deliberate test bug `tests/faults/phase_sampler_q_side.patch` applied to a copy of the project |
| `gain_trim_stop.txt`, `gain_trim_high_at_start.txt`, `gain_trim_nostop.txt`, `gain_trim_timestep.txt` | ngspice logs of the gain_trim frame deck: a normal stop, a comparator already high at the ramp start, no stop in the window, and a run stopped by 'timestep too small' |
| `gain_trim_cut.txt`, `gain_trim_garbled.txt` | gain_trim logs cut short or with an unreadable figure |
| `gain_trim_bad_start.txt` | the log of a gain_trim frame deck (code 16, 0.125 V, tt) run without the ramp's initial level, so that the deck reports a start away from the previous frame |
| `converter_deck_timestep.txt` | an excerpt of the ngspice log of a whole-converter run (mismatch sample 16 at tt, trapezoidal integration with xtrtol=7) that stopped on 'timestep too small', with the measure errors that followed |
| `converter_deck_source_stepping.txt` | the first lines of the ngspice log of the test-mode corner deck at ss_hot on the extracted core, where gmin stepping failed and source stepping found the operating point |
| `converter_deck_no_op.txt` | the first lines of the ngspice log of the normal-mode corner deck at ss_cold with the comparator's extracted fingers unmerged, where source stepping failed too and a transient operating point stood in |
| `logic_flow_route_clean.log` | the detailed router's log of a run of the logic that ended with no violation, shortened |
| `logic_flow_route_left.log`, `logic_flow_route_left.rpt` | a router log and its final DRC report with three violations left, in the router's format |
| `logic_flow_timing_slow.log`, `logic_flow_timing_fast.log` | the logic_flow bench's timing session at the slow and the fast corner, with the reset's recovery and removal, from a run of the bench on the routed logic of f6c05a7, cut after the first path report |
| `logic_flow_timing_electrical.log` | the slow session of the same run again, in OpenSTA with a fanout limit of 4 set for the test, five of its violation lines kept |
| `logic_power_report.txt`, `logic_power_garbled.txt`, `logic_power_unannotated.txt` | OpenSTA power reports in its format, with every pin annotated, with an unreadable total, and with three pins left without activity |
| `logic_power_netlist.v`, `logic_power_opensta.sdf` | a small routed-style netlist and an SDF in OpenSTA's format, written for the power replay's tests |
| `liberty_both_kinds.lib` | a register clock pin with two state-dependent internal_power groups and a default one, with braces inside a comment and a string and values continued over lines |
| `liberty_default_only.lib` | an inverter whose pins carry only default internal_power groups |
| `liberty_two_related.lib` | an output pin with power groups related to two input pins and two power pins, where only the groups of A on VDD include a state-dependent one |
| `liberty_garbled.lib` | a Liberty file with a group left unclosed |
| `cell_energy_ngspice.log` | the measure and echo lines of the ngspice log of a cell_energy run at tt |
| `cell_energy_opensta.txt` | the OpenSTA log of the same cell_energy run with the corrected Liberty: activity annotation and instance powers |
| `converter_deck_top.sp` | a small analog top with a continued instance line, a buffer, a wire load and a resistor on the supply, for the split of the supply by block |
| `node_wiring_cell.spice` | a small extracted cell with a transistor, a MIM and three wire capacitors between two nets and vss |
