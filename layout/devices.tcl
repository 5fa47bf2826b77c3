# Device cells from the kit's own generators, one GDS a device, for the layout scripts (kit.py).
# Each line of $LAYOUT_DIR/devices.txt is: NAME GENERATOR KEY VALUE ...

set folder $::env(LAYOUT_DIR)
set list [open $folder/devices.txt]
while {[gets $list line] >= 0} {
    set name [lindex $line 0]
    load $name -force
    box 0 0 0 0
    magic::gencell sky130::[lindex $line 1] ${name}_device {*}[lrange $line 2 end]
    select top cell
    expand
    gds write $folder/devices/$name.gds
}
close $list
quit -noprompt
