# Extracted comparator: finger count, run time and operating point

## Symptom

With the comparator simulated from Magic's extracted netlist, the whole-converter decks ran about 60% longer than on the schematics (in the CI run of c134dce, adc_corners took 870 s to 965 s a corner against 486 s to 533 s in the CI run of fd78ff5, and the whole run took 28 min 35 s and 211 CPU-minutes). Both corner decks at ss_cold then stopped on their operating point: dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point, which the converter decks refuse. At ss_hot the test-mode deck needed source stepping.

## Cause

Magic extracts every finger as its own transistor. The drawn comparator has 228 of them, 28 of which are shorted dummies, against the schematic's 41 multi-finger devices, and every finger is a PSP instance that ngspice evaluates at each step. At the start of a run the logic has not reset the converter yet, so the ramp sits near its top and the ramp-side follower and its source are cut off or in triode. With 14 to 16 parallel fingers in each of those devices, Newton iterations from gmin stepping no longer converged at -40 C. The same decks with the comparator schematic and the other two blocks extracted converged by dynamic gmin stepping, and raising itl1 to 500 or 1000, a slower gmin factor, more source steps or a .nodeset of every comparator node taken from a converged run did not help.

## Fix

`layout/merge_fingers.py` merges the fingers of Magic's netlist back into multi-finger devices: fingers with the same gate, bulk, model, length and finger width that join the same two nets become one device with their ng, total width and summed junction areas and perimeters. Shorted dummies (all four terminals on one net) are dropped, because they carry no current. Every wire capacitor is kept. The Makefile writes it to build/extracted/comparator_merged.spice from `signoff extract layout/magic.toml comparator`, and both configurations simulate it through the comparator's `extracted` key. signoff checks that it matches the schematic and holds Magic's capacitance (976.6 fF).

The merged netlist has 34 devices, and both ss_cold decks then found their operating point by dynamic gmin stepping. The merged comparator is about 1.4 ns faster than the unmerged one (comp_delay at tt read 86.9 ns in the CI run of b44430a against 88.3 ns in `make core` on fbe43b1), and comparator_noise at ss_hot reads 97.9 uV in the CI run of c794993 against 95.2 uV on Magic's netlist at 87ba6ec. The multi-finger PSP device and its separate fingers differ by that much in these runs; which model term makes the difference was not looked into.

`converter_deck.py` now also accepts gmin stepping that failed on the way to an operating point that source stepping found, as the ss_hot deck did. A transient operating point is still a failure.

## With the sleep devices

The merge needed no change for the redraw with the sleep devices. `make layout` on f7f1f3e prints "261 extracted transistors, 49 after merging, 30 dummies dropped": the 49 are the schematic's transistors, and the two MIMs and the straight rhigh pass through unchanged, with every wire capacitor (1288.3 fF). Each unit of the folding sources now has its own source strips on pfa or pfb, so the merged xmph and xmpr carry 10.9 um2 of source junction against 6.7 um2 in the schematic. The upright bleeds and the 0.15u and 0.3u fingers merge like the others, one finger each.
