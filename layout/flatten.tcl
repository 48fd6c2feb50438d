# Writes CELL_flat.mag, a flattened copy of CELL.mag, beside it (build/layout for a bare name)
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       layout/flatten.tcl CELL

proc flatten_fail {message} {
    puts stderr "flatten.tcl: $message"
    exit 2
}

# Cell name follows this script on the command line
set script [file normalize [info script]]
set position -1
foreach word $argv {
    incr position
    if {[file normalize $word] eq $script} break
}
set given [lindex $argv [expr {$position + 1}]]
set cell [file rootname [file tail $given]]
if {$cell eq ""} {
    flatten_fail "no cell named after the script"
}

if {[file dirname $given] eq "."} {
    set folder [file join [file dirname [file dirname $script]] build layout]
} else {
    set folder [file dirname [file normalize $given]]
}
set source [file join $folder $cell.mag]
set target [file join $folder ${cell}_flat.mag]
if {![file readable $source]} {
    flatten_fail "cannot read $source"
}
file delete -force $target

# Subcells are looked up beside the cell
cd $folder
load $cell
select top cell
expand

# Magic reads a missing subcell as an empty one, which would hide its layers from the rules
foreach name [cellname list allcells] {
    if {$name eq "(UNNAMED)"} continue
    if {"available" ni [cellname flags $name]} {
        flatten_fail "subcell $name of $cell could not be read"
    }
}

flatten ${cell}_flat
load ${cell}_flat
save ${cell}_flat
if {![file readable $target]} {
    flatten_fail "no $target written"
}
quit -noprompt
