# OpenROAD's pin access on one placed cell whose one connected pin is the probe
# The cells' LEFs are read before the DEF because a tall cell's LEF defines the site of its row.
read_lef $::env(TECH_LEF)
read_lef $::env(KIT_LEF)
foreach lef [split $::env(CELL_LEFS)] {
    read_lef $lef
}
read_def $::env(PLACED_DEF)

# every cell on a row of its own site
if {[catch {check_placement -verbose} message]} {
    puts "placement check failed: $message"
    exit 1
}

set_routing_layers -signal Metal1-Metal3
set failed [catch {pin_access -verbose 1} message]
if {$failed} {
    puts "pin_access stopped: $message"
    exit 1
}
exit 0
