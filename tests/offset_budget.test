package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts offset_budget.tcl]
set cases [file join $root tests cases]

# names of the instances that keep their mismatch
proc kept {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^[Xx]\S*} $line name] && ![string match "* mm_ok=0" $line]} {
            lappend names $name
        }
    }
    return $names
}

test group-extracted {extracted devices by their nodes, drain and source either way round} -body {
    list [offsetbudget::group_of sa_array X7 sg13_lv_nmos {xsa0_com xsa0_in xsa0_x VSS}] \
        [offsetbudget::group_of sa_array X371 sg13_lv_nmos {xsa0_x xsa0_in xsa0_com VSS}] \
        [offsetbudget::group_of sa_array X180 sg13_lv_nmos {xsa0_x outb0 out0 VSS}] \
        [offsetbudget::group_of sa_array X349 sg13_lv_pmos {xsa0_ps outb0 out0 VDD}] \
        [offsetbudget::group_of sa_array X364 sg13_lv_nmos {xsa0_in SAE xsa0_in VSS}] \
        [offsetbudget::group_of sa_array X50 sg13_lv_pmos {xol0_clrb xol0_obn VDD VDD}]
} -result {input input latch_n latch_p switch out_latch}

test group-schematic {schematic devices by their subckt and nodes} -body {
    list [offsetbudget::group_of sa_column XMN3 sg13_lv_nmos {X IN COM VSS}] \
        [offsetbudget::group_of sa_column XMN1 sg13_lv_nmos {OUT OUTB X VSS}] \
        [offsetbudget::group_of sa_column XMP1 sg13_lv_pmos {OUT OUTB PS VDD}] \
        [offsetbudget::group_of sa_column XMF sg13_lv_nmos {COM SAE VSS VSS}] \
        [offsetbudget::group_of sa_column XCB cap_cmim {IN BLS}] \
        [offsetbudget::group_of phase_drv XS1 sg13_lv_nmos {SAE SAE_EN VSS VSS}] \
        [offsetbudget::group_of vref_gen XR1 rppd {T1 VSS VSS}]
} -result {input latch_n latch_p switch cap driver ladder}

test part-extracted {parts of the switch group by their nodes} -body {
    list [offsetbudget::part_of sa_array sg13_lv_nmos {xsa0_in SAE xsa0_in VSS}] \
        [offsetbudget::part_of sa_array sg13_lv_nmos {xsa0_x CAN xsa0_in VSS}] \
        [offsetbudget::part_of sa_array sg13_lv_nmos {xsa0_inb CAN xsa0_y VSS}] \
        [offsetbudget::part_of sa_array sg13_lv_pmos {VDD PREIB xsa0_in VDD}] \
        [offsetbudget::part_of sa_array sg13_lv_nmos {bls0 REFB VREF VSS}] \
        [offsetbudget::part_of sa_array sg13_lv_nmos {VSS SAE xsa0_com VSS}] \
        [offsetbudget::part_of sa_array sg13_lv_pmos {VDD PREIB xsa0_x VDD}]
} -result {boost diode diode precharge bl_switch column_other column_other}

test part-schematic {parts of the switch group in the schematic} -body {
    list [offsetbudget::part_of sa_column sg13_lv_nmos {IN CAN X VSS}] \
        [offsetbudget::part_of bl_switch sg13_lv_nmos {BLS ISO BL VSS}] \
        [offsetbudget::part_of sa_column sg13_lv_nmos {COM SAE VSS VSS}]
} -result {diode bl_switch column_other}

test variant-part {only the boost devices keep their mismatch} -body {
    lassign [offsetbudget::variant [file join $cases budget_extracted.sp] boost] text counts
    list [kept $text] $counts
} -result {X364 {boost 1}}

test variant-input {only the input pair keeps its mismatch} -body {
    lassign [offsetbudget::variant [file join $cases budget_extracted.sp] input] text counts
    list [kept $text] $counts
} -result {{X7 X371 X394} {input 3}}

test variant-all {every device keeps its mismatch and is counted once} -body {
    lassign [offsetbudget::variant [file join $cases budget_extracted.sp] all] text counts
    list [regexp -all {mm_ok=0} $text] [lsort -stride 2 $counts]
} -result {0 {cap 1 driver 1 input 3 ladder 2 latch_n 1 latch_p 1 out_latch 1 switch 2}}

test variant-continued {a device on two lines is joined and switched off once} -body {
    lassign [offsetbudget::variant [file join $cases budget_extracted.sp] ladder] text counts
    list [regexp -inline -line {^XS1 .*$} $text] [kept $text] $counts
} -result {{{XS1 SAE SAE_EN VSS VSS sg13_lv_nmos  w=2u l=0.13u ng=2 mm_ok=0}} {XR1 XSV0} {ladder 2}}

test variant-include {an included column is read in and judged by its own subckt} -body {
    lassign [offsetbudget::variant [file join $cases budget_schematic.sp] cap] text counts
    list [kept $text] $counts [string match *.include* $text]
} -result {{XCB XSA0} {cap 1} 0}

test variant-unknown {an unknown group fails} -body {
    offsetbudget::variant [file join $cases budget_extracted.sp] inputs
} -returnCodes error -result {unknown device group inputs}

test variant-missing {a missing netlist fails} -body {
    offsetbudget::variant [file join $cases no_such.sp] input
} -returnCodes error -match glob -result {cannot read *no_such.sp}

test variant-missing-include {a missing included file fails} -body {
    offsetbudget::variant [file join $cases budget_missing_include.sp] input
} -returnCodes error -match glob -result {cannot read *no_such_column.sp}

test body-first {the first read after idle is the deck as it stands} -body {
    set body [offsetbudget::body 0]
    list [regexp -inline {VT0 t0n 0 \S+} $body] [regexp -inline {fall=\d+} $body]
} -result {{{VT0 t0n 0 {t0}}} fall=1}

test body-warm {after three reads the search's origin and the RFS opening move to the fourth} -body {
    set body [offsetbudget::body 3]
    list [regexp -inline {VT0 t0n 0 \S+} $body] [regexp -inline {fall=\d+} $body]
} -result {{{VT0 t0n 0 {t0+30n}}} fall=4}

test main-group {a group code out of range fails} -setup {
    array set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
    set ::env(SIGNOFF_GROUP) 14.0
    set ::env(SIGNOFF_WARM) 0.0
    set ::env(SIGNOFF_REFSEL) 3.0
} -body {
    offsetbudget::main
} -cleanup {
    foreach name {SIGNOFF_DIR SIGNOFF_GROUP SIGNOFF_WARM SIGNOFF_REFSEL} {
        unset -nocomplain ::env($name)
    }
    array set ::env [array get saved]
} -returnCodes error -result {group 14.0 is none of 0 to 13}

cleanupTests
