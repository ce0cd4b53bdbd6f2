"""Stop-edge Schmitt trigger"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, VIA_SIZE, VIA_ENC  # noqa: E402

L = 0.13

# rows and channel levels (um)
VSS_RAIL = (0.0, 0.6)
N_BOTTOM = 1.0
GATE_LOW = 2.35
GATE_MID = 2.9
GATE_HIGH = 3.38
P_BOTTOM = 3.75
TAP_N_Y = 5.85
VDD_RAIL = (5.88, 6.82)

# column origins, left to right
SELECT = 0.0
GATES = 1.31
STACK = 3.18
FEEDBACK = 5.05
DRIVER = 6.41

# strip and finger centres inside a PCell
LEFT, MIDDLE, RIGHT = 0.15, 0.66, 1.17
FINGER1, FINGER2 = 0.405, 0.915

block = Block("schmitt")


def poly(x1, y1, x2, y2):
    block.box("GatPoly", x1, y1, x2, y2)


def finger(x, y1, y2):
    """Vertical poly on the finger centred at x."""
    poly(x - L / 2, y1, x + L / 2, y2)


def bar(x1, x2, y):
    poly(x1, y - 0.075, x2, y + 0.075)


def side_contact(x0):
    """Poly contact over the left strip of the column at x0, joined to its first finger."""
    block.polycon(x0 + LEFT, GATE_MID)
    poly(x0 + LEFT - 0.15, GATE_MID - 0.15, x0 + FINGER1 + L / 2, GATE_MID + 0.15)


def pad(metal, x, y, w, h):
    block.box(metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def strap(x, y1, y2):
    """Vertical Metal2 strap between two Metal1 points."""
    block.via(x, y1, "Metal1", "Metal2")
    block.via(x, y2, "Metal1", "Metal2")
    block.vwire("Metal2", x, y1, y2)


def to_rail(dev, index, y):
    """Extend a source strip of dev to a rail edge at y."""
    x1, y1, x2, y2 = dev.sd[index]
    block.box("Metal1", x1, min(y1, y), x2, max(y2, y))


# place the devices
# Each transmission-gate row and each series stack is one two-finger PCell with the shared
# net in the middle strip. The fingers get separate gates and extract as two devices.
print("schmitt: placing devices")
sel_n = block.mos("nmos", 0.4, L, 1, SELECT, N_BOTTOM)
sel_p = block.mos("pmos", 0.6, L, 1, SELECT, P_BOTTOM)
gate_n = block.mos("nmos", 2, L, 2, GATES, N_BOTTOM)
gate_p = block.mos("pmos", 2, L, 2, GATES, P_BOTTOM)
stack_n = block.mos("nmos", 2, L, 2, STACK, N_BOTTOM)
stack_p = block.mos("pmos", 3, L, 2, STACK, P_BOTTOM)
feed_n = block.mos("nmos", 0.4, L, 1, FEEDBACK, N_BOTTOM)
feed_p = block.mos("pmos", 0.6, L, 1, FEEDBACK, P_BOTTOM)
drive_n = block.mos("nmos", 2, L, 2, DRIVER, N_BOTTOM)
drive_p = block.mos("pmos", 3, L, 2, DRIVER, P_BOTTOM)
n_top = {d: d.box[3] - 0.18 for d in (sel_n, gate_n, stack_n, feed_n, drive_n)}
p_poly = P_BOTTOM - 0.13
n_poly = {d: d.box[3] - 0.05 for d in n_top}

# draw the rails with their taps
print("schmitt: drawing rails and taps")
left = SELECT - 0.5
right = DRIVER + 1.32 + 0.5
block.box("Metal1", left, VSS_RAIL[0], right, VSS_RAIL[1])
block.box("Metal1", left, VDD_RAIL[0], right, VDD_RAIL[1])
for x in (SELECT - 0.4, GATES + 0.27, STACK + 0.27, FEEDBACK, DRIVER + 0.27):
    block.pcell("ptap1", x, VSS_RAIL[0] - 0.14)
for x in (SELECT - 0.4, STACK - 0.18, DRIVER):
    block.pcell("ntap1", x, TAP_N_Y, w="1u", l="1u")
block.box("NWell", left - 0.2, P_BOTTOM - 0.31, right + 0.2, TAP_N_Y + 1.24)

# fill the buried layer between the taps
# The kit generates nBuLay under an NWell over 3 um wide. That band meets the nBuLay of
# each ntap1 in notches under 1 um (NBL.a), so one rectangle covers both.
block.box("nBuLay", SELECT - 0.64, P_BOTTOM + 0.69, DRIVER + 1.24, TAP_N_Y + 1.24)

# merge the PMOS implants
# The PCells' own pSD regions would sit under 0.31 um apart (pSD.b).
block.box("pSD", SELECT - 0.18, P_BOTTOM - 0.3, DRIVER + 1.5, P_BOTTOM + 1.8)

# tie the sources to the rails
for dev in (sel_n, stack_n):
    to_rail(dev, 0, VSS_RAIL[1])
for dev in (sel_p, stack_p):
    to_rail(dev, 0, VDD_RAIL[0])
for index in (0, 2):
    to_rail(drive_n, index, VSS_RAIL[1])
    to_rail(drive_p, index, VDD_RAIL[0])

# wire the tsel inverter
print("schmitt: wiring the tsel inverter and transmission gates")
finger(SELECT + FINGER1, n_poly[sel_n], p_poly)
block.vwire("Metal1", SELECT + MIDDLE, sel_n.sd[1][3] - 0.08, sel_p.sd[1][1] + 0.08)

# run tsel in poly to the comparator PMOS and tester NMOS
bar(SELECT, GATES + FINGER2 + L / 2, GATE_MID)
side_contact(SELECT)
finger(GATES + FINGER2, n_poly[gate_n], GATE_MID)
finger(GATES + FINGER1, GATE_MID, p_poly)

# contact tselb on the comparator NMOS and tester PMOS
finger(GATES + FINGER1, n_poly[gate_n], GATE_LOW)
block.polycon(GATES + FINGER1, GATE_LOW)
finger(GATES + FINGER2, GATE_HIGH, p_poly)
block.polycon(GATES + FINGER2, GATE_HIGH)
block.hwire("Metal1", SELECT + MIDDLE, GATES + FINGER1, GATE_LOW)
block.hwire("Metal1", SELECT + MIDDLE, GATES + FINGER2, GATE_HIGH)

# cross the channel with in, sel and tin on Metal2
n_via = N_BOTTOM + 0.5
p_via = P_BOTTOM + 0.5
for x in (LEFT, MIDDLE, RIGHT):
    strap(GATES + x, n_via, p_via)

# take sel to the stack gates
print("schmitt: wiring the trigger and driver")
block.via(GATES + MIDDLE, GATE_MID, "Metal1", "Metal2")
block.hwire("Metal1", GATES + MIDDLE, STACK + LEFT, GATE_MID)
for x in (FINGER1, FINGER2):
    finger(STACK + x, n_poly[stack_n], p_poly)
bar(STACK, STACK + FINGER2 + L / 2, GATE_MID)
side_contact(STACK)

# take trig to the feedback and driver gates
block.vwire("Metal1", STACK + RIGHT, n_top[stack_n] - 0.08, P_BOTTOM + 0.08)
finger(FEEDBACK + FINGER1, n_poly[feed_n], p_poly)
block.polycon(FEEDBACK + FINGER1, GATE_MID)
for x in (FINGER1, FINGER2):
    finger(DRIVER + x, n_poly[drive_n], p_poly)
bar(DRIVER, DRIVER + FINGER2 + L / 2, GATE_MID)
side_contact(DRIVER)
block.hwire("Metal1", STACK + RIGHT, DRIVER + LEFT, GATE_MID)

# take nbot and ptop to the feedback pair
nbot_y = N_BOTTOM + 0.8
block.via(STACK + MIDDLE, nbot_y, "Metal1", "Metal2")
block.hwire("Metal2", STACK + MIDDLE, FEEDBACK + MIDDLE, nbot_y)
feed_low = N_BOTTOM + 0.2
block.vwire("Metal2", FEEDBACK + MIDDLE, feed_low, nbot_y)
block.via(FEEDBACK + MIDDLE, feed_low, "Metal1", "Metal2")
ptop_y = P_BOTTOM + 0.45
block.via(STACK + MIDDLE, ptop_y, "Metal1", "Metal2")
block.via(FEEDBACK + LEFT, ptop_y, "Metal1", "Metal2")
block.hwire("Metal2", STACK + MIDDLE, FEEDBACK + LEFT, ptop_y)

# tie the feedback drains to the far rails on Metal3
# The Metal2 pads are moved away from the nbot and ptop wires to keep Metal2 spacing.
rail_vdd = (VDD_RAIL[0] + VDD_RAIL[1]) / 2
rail_vss = (VSS_RAIL[0] + VSS_RAIL[1]) / 2
x = FEEDBACK + LEFT
block.via(x, feed_low, "Metal1", "Metal3")
block.box("Metal2", x - 0.25, feed_low - 0.2, x + 0.15, feed_low + 0.2)
block.via(x, rail_vdd, "Metal1", "Metal3")
pad("Metal2", x, rail_vdd, 0.4, 0.4)
block.vwire("Metal3", x, feed_low, rail_vdd)
x = FEEDBACK + MIDDLE
feed_high = P_BOTTOM + 0.15
block.via(x, feed_high, "Metal1", "Metal3")
block.box("Metal2", x - VIA_SIZE / 2 - VIA_ENC, feed_high - 0.4,
          x + VIA_SIZE / 2 + VIA_ENC, feed_high + VIA_SIZE / 2 + VIA_ENC)
block.via(x, rail_vss, "Metal1", "Metal3")
pad("Metal2", x, rail_vss, 0.4, 0.4)
block.vwire("Metal3", x, rail_vss, feed_high)

# join the driver drains
block.vwire("Metal1", DRIVER + MIDDLE, n_top[drive_n] - 0.08, P_BOTTOM + 0.08)

# label the ports
print("schmitt: labelling ports")
block.via(SELECT + LEFT, GATE_MID, "Metal1", "Metal2")
block.pin("tsel", "Metal2", SELECT + LEFT - 0.2, GATE_MID - 0.2, SELECT + LEFT + 0.2, GATE_MID + 0.2)
block.via(DRIVER + MIDDLE, GATE_LOW, "Metal1", "Metal2")
block.pin("out", "Metal2", DRIVER + MIDDLE - 0.2, GATE_LOW - 0.2, DRIVER + MIDDLE + 0.2, GATE_LOW + 0.2)
for net, x in (("in", LEFT), ("tin", RIGHT)):
    block.pin(net, "Metal2", GATES + x - 0.1, GATE_LOW - 0.3, GATES + x + 0.1, GATE_HIGH + 0.3)
block.pin("vss", "Metal1", left, VSS_RAIL[0], right, VSS_RAIL[1])
block.pin("vdd", "Metal1", left, VDD_RAIL[0], right, VDD_RAIL[1])

block.write()
