# sa_array in Magic: eight abutting columns of bl_switch, sa_column and out_latch
#
# Each column is a stack of device rows with Metal2 channels between them. A row's gates
# reach one channel and its diffusions the other, Metal3 joins a net's pieces in different
# channels, and the phase lines, VREF and VBIAS run along the row as whole tracks. The two
# offset-storage capacitors sit side by side between the amplifier and the switches.

# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sa_array.tcl
# It writes build/layout/. Magic ends a failed script quietly with status 0, so the drawing
# is sourced under catch and an error exits non-zero.

if {[catch {source [file join [file dirname [file normalize [info script]]] sa_array_draw.tcl]} message]} {
    puts stderr "sa_array: $message"
    exit 1
}
quit -noprompt
