# Device cells for layout

box 0 0 0 0
set listing [open devices.txt]

# draw each listed device into its own cell, with the generator parameters that follow its model
while {[gets $listing line] >= 0} {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set cell [lindex $line 0]
    set model [lindex $line 1]
    set params [lrange $line 2 end]
    puts "device $cell: $model $params"

    load $cell -silent
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $cell\_device {*}$params
    select clear
    gds write $cell.gds
}
close $listing
quit -noprompt
