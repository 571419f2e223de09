# netgen setup lines for the finger check, the second netgen run of flow::netgen_compare.
# flow.tcl writes the kit's sky130A_setup.tcl followed by these lines into the run folder and
# passes that file to 'lvs', so netgen reads it exactly as it reads the kit's setup (line by
# line, in its namespace) and only then turns parallel merging off for every MOSFET class on
# both sides: N fingers of W never add up to one device of N x W, and W is compared per finger.
# The schematic side is the netlist with every device split into nf devices of W/nf each.
# Prints one line that flow.tcl requires in the log: "kuplet fingers: <n> MOSFET classes ...".
set kuplet_nopar 0
foreach kuplet_c {1 2} {
    foreach kuplet_dev [cells list -all -circuit$kuplet_c] {
        if {![regexp {^sky130_fd_(pr|bs_flash)__.*fet} $kuplet_dev]} continue
        property "-circuit$kuplet_c $kuplet_dev" parallel disable
        if {[property "-circuit$kuplet_c $kuplet_dev" parallel]} { error "parallel merging still on for $kuplet_dev" }
        incr kuplet_nopar
    }
}
puts stdout "kuplet fingers: $kuplet_nopar MOSFET classes with parallel merging off"
