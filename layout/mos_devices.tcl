set folder [expr {[info exists ::env(GERFOLD_DEVICES)] ? $::env(GERFOLD_DEVICES) : "build/layout/devices"}]
file mkdir $folder

proc draw_device {folder name model settings} {
    load $name -quiet
    box values 0 0 0 0
    set parameters [dict merge [sky130::${model}_defaults] $settings]
    sky130::${model}_draw $parameters
    select top cell
    gds write [file join $folder $name.gds]
}

# SIZES
# Each entry: cell name, kit model, generator settings. The sizes are written by
# mos.py from the design file into GERFOLD_DEVICE_LIST, one device a line.
set listing [expr {[info exists ::env(GERFOLD_DEVICE_LIST)] ? $::env(GERFOLD_DEVICE_LIST) : ""}]
if {$listing eq ""} {
    puts stderr "GERFOLD_DEVICE_LIST is not set"
    exit 1
}
set handle [open $listing r]
foreach line [split [read $handle] "\n"] {
    if {[string trim $line] eq ""} continue
    set name [lindex $line 0]
    set model [lindex $line 1]
    draw_device $folder $name $model [lrange $line 2 end]
}
close $handle
quit -noprompt
