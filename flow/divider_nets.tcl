# Divider nets kept from the resizer

# Mark the nets from the divider registers to the clock buffers dont_touch.
# Each is data as well as the source of a generated clock, and rebuffering it
# crashes the timer in timing-driven placement.
foreach buffer [get_cells *kit_buffer] {
    set net [get_nets -of_objects [get_pins [get_full_name $buffer]/A]]
    puts "flow: dont_touch on [get_full_name $net]"
    set_dont_touch $net
}
