# Clock nets for the tree builder

# Build trees only behind the clock gates with more than 8 loads
# ph0 reaches the halving register through an inverter and the two
# first-level gates, each divided clock three or five registers, the window
# clock the two stop samplers and the event clock eight gates, so their
# drivers take the loads directly. A tree on them would switch at 100 MHz or
# 50 MHz, or at every event, for nothing.
set gated {}
foreach gate [get_cells -filter "ref_name == sg13g2_lgcp_1" *] {
    set net [get_nets -of_objects [get_pins [get_full_name $gate]/GCLK]]
    if {[llength [get_pins -of_objects $net -filter "direction == input"]] > 8} {
        lappend gated [get_full_name $net]
    }
}
puts "flow: clock trees behind [llength $gated] clock gates with more than 8 loads"
set ::env(CTS_ARGS) "$::env(CTS_ARGS) -clk_nets {$gated}"
