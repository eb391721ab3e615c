# OpenROAD's pin access on one placed cell whose one connected pin is the probe
read_lef $::env(TECH_LEF)
read_lef $::env(KIT_LEF)
foreach lef [split $::env(CELL_LEFS)] {
    read_lef $lef
}
read_def $::env(PLACED_DEF)

set_routing_layers -signal Metal1-Metal3
set failed [catch {pin_access -verbose 1} message]
if {$failed} {
    puts "pin_access stopped: $message"
    exit 1
}
exit 0
