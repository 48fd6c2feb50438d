# sa_array in Magic: eight abutting columns of bl_switch, sa_column and out_latch
#
# Each column is one strip of devices stacked bottom to top, with vertical Metal3 tracks on
# its right, one for each net, and Metal2 stubs from every terminal to its track. Phase
# lines, VREF, VBIAS and the supplies run along the row as Metal4 straps, and the two
# offset-storage capacitors sit side by side at the top of the column.

# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sa_array.tcl
# It writes build/layout/. Magic ends a failed script quietly with status 0, so the drawing
# is sourced under catch and an error exits non-zero.

if {[catch {source [file join [file dirname [file normalize [info script]]] sa_array_draw.tcl]} message]} {
    puts stderr "sa_array: $message"
    exit 1
}
quit -noprompt
