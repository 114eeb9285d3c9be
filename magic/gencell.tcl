# Device cells from the kit's generators
# Expects hadtile_devices (name, generator, parameter list) and hadtile_out.

foreach {name generator parameters} $hadtile_devices {
    set drawn [magic::gencell_makecell sky130::$generator {*}$parameters]
    if {$drawn eq ""} {
        puts "DEVICE FAILED $name"
        quit -noprompt
    }
    load $drawn
    cellname rename $drawn $name
    gds write [file join $hadtile_out $name.gds]
    puts "DEVICE DONE $name"
}
quit -noprompt
