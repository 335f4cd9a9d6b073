# Device cells for layout

box 0 0 0 0
set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build devices]
set listing [open [file join $folder devices.txt]]

# draw each listed device into its own cell
while {[gets $listing line] >= 0} {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    lassign $line cell model w l nf
    puts "device $cell: $model w=$w l=$l nf=$nf"

    load $cell -silent
    box 0 0 0 0
    if {[string match "*__res_*" $model]} {
        set params [list w $w l $l nx 1 guard 0]
    } else {
        set params [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 full_metal 1]
    }
    magic::gencell sky130::$model $cell\_device {*}$params
    select clear
    gds write [file join $folder $cell.gds]
}
close $listing
quit -noprompt
