# Tests of scripts/rule_lub.tcl, scripts/rule_wide_space.tcl and layout/flatten.tcl
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set lub_script [file join $root scripts rule_lub.tcl]
set wide_script [file join $root scripts rule_wide_space.tcl]
source $lub_script
source $wide_script

set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
set tech [file join $kit libs.tech magic ihp-sg13g2.tech]
set magicrc [file join $kit libs.tech magic ihp-sg13g2.magicrc]
testConstraint kit [file readable $tech]
testConstraint magic [expr {[auto_execok magic] ne ""}]

proc case {name} {
    return [file join $::cases $name]
}

# Exit status and output of a command
proc status_of {command} {
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc run {script name} {
    return [status_of [list [info nameofexecutable] $script [case $name]]]
}

# LU.b known answers
test lub-1.1 {tap 19 um from the far edge of the N+ passes} -body {
    lub::check [case rules_lub_19um.mag]
} -result {19.000 {}}

test lub-1.2 {tap exactly 20 um away passes} -body {
    lub::check [case rules_lub_20um.mag]
} -result {20.000 {}}

test lub-1.3 {tap 21 um away fails, in half-lambda units} -body {
    lub::check [case rules_lub_21um.mag]
} -result {21.000 {{0.000 0.000 21.000}}}

test lub-1.4 {farthest point lies inside a bar between two taps} -body {
    lub::check [case rules_lub_bar.mag]
} -result {22.000 {{21.000 0.500 22.000}}}

test lub-1.5 {far area listed last} -body {
    lub::check [case rules_lub_areas_near_first.mag]
} -result {22.000 {{-12.000 0.000 22.000}}}

test lub-1.6 {far area listed first} -body {
    lub::check [case rules_lub_areas_far_first.mag]
} -result {22.000 {{-12.000 0.000 22.000}}}

test lub-1.7 {nearest of two taps counts, near tap listed first} -body {
    lub::check [case rules_lub_taps_near_first.mag]
} -result {19.000 {}}

test lub-1.8 {nearest of two taps counts, far tap listed first} -body {
    lub::check [case rules_lub_taps_far_first.mag]
} -result {19.000 {}}

test lub-1.9 {p+ diffusion without a contact is no tie} -body {
    lub::check [case rules_lub_untied.mag]
} -result {21.000 {{0.000 0.000 21.000}}}

test lub-1.10 {N+ inside N-well is left out} -body {
    lub::check [case rules_lub_nwell.mag]
} -result {7.000 {}}

test lub-1.11 {no tie at all fails} -body {
    lub::check [case rules_lub_notap.mag]
} -result {none {{0.000 0.000 none}}}

test lub-1.12 {cell that passes both rules} -body {
    lub::check [case rules_pass.mag]
} -result {10.000 {}}

# LU.b inputs it must refuse
test lub-2.1 {missing file} -body {
    lub::check [case rules_no_such_cell.mag]
} -returnCodes error -match glob -result {cannot read *}

test lub-2.2 {garbled rect} -body {
    lub::check [case rules_garbled.mag]
} -returnCodes error -match glob -result {*:7: rect needs four coordinates}

test lub-2.3 {file cut short} -body {
    lub::check [case rules_truncated.mag]
} -returnCodes error -match glob -result {*cut short}

test lub-2.4 {unknown layer} -body {
    lub::check [case rules_unknown_layer.mag]
} -returnCodes error -match glob -result {*unknown layer `metal9`}

test lub-2.5 {cell with a subcell} -body {
    lub::check [case rules_not_flat.mag]
} -returnCodes error -match glob -result {*not flat}

test lub-2.6 {no layers} -body {
    lub::check [case rules_no_layers.mag]
} -returnCodes error -match glob -result {*no layers found}

test lub-2.7 {another technology} -body {
    lub::check [case rules_other_tech.mag]
} -returnCodes error -match glob -result {*technology nokit*}

test lub-2.8 {deep N-well is refused} -body {
    lub::check [case rules_lub_deepwell.mag]
} -returnCodes error -match glob -result {*layer dnwell is present*}

test lub-2.9 {cell without N+} -body {
    lub::check [case rules_wide_m1.mag]
} -returnCodes error -match glob -result {*no N+ diffusion outside N-well}

# LU.b as a command
test lub-3.1 {passing cell exits 0} -body {
    run $lub_script rules_lub_19um.mag
} -result [list 0 "lub_worst_um = 19.000\nlub_violations = 0"]

test lub-3.2 {violation exits 1 with one line} -body {
    run $lub_script rules_lub_21um.mag
} -result [list 1 [join {
    {LU.b: N+ at (0.000, 0.000) um is 21.000 um from the nearest substrate tie}
    {lub_worst_um = 21.000}
    {lub_violations = 1}
} \n]]

test lub-3.3 {garbled file exits 2} -body {
    lindex [run $lub_script rules_garbled.mag] 0
} -result 2

test lub-3.4 {missing file exits 2} -body {
    lindex [run $lub_script rules_no_such_cell.mag] 0
} -result 2

# Wide-line spacing known answers
test wide-1.1 {spaces at or above the rule, lines not wider, runs not longer} -body {
    wide_space::check [case rules_pass.mag]
} -result {}

test wide-1.2 {Metal1 0.31 um line, 0.21 um space over 1.01 um, half-lambda units} -body {
    wide_space::check [case rules_wide_m1.mag]
} -result {{Metal1 M1.e 0.3 1.0 0.22 0.210 1.010 2.500 0.310 3.510 0.520}}

test wide-1.3 {Metal3 line made wide by its via tiles} -body {
    wide_space::check [case rules_wide_mn.mag]
} -result {{Metal3 Mn.e 0.39 1.0 0.24 0.230 10.000 0.000 0.400 10.000 0.630}}

test wide-1.4 {Metal4 wider than 10 um over a run above 10 um} -body {
    wide_space::check [case rules_wide_10um.mag]
} -result {{Metal4 Mn.f 10.0 10.0 0.6 0.500 11.000 12.000 1.000 12.500 12.000}}

test wide-1.5 {TopMetal2 wider than 5 um over a run above 50 um} -body {
    wide_space::check [case rules_wide_tm2.mag]
} -result {{TopMetal2 TM2.bR 5.0 50.0 5.0 4.000 55.000 0.000 6.000 55.000 10.000}}

test wide-1.6 {jogged neighbour listed before the wide line} -body {
    wide_space::check [case rules_wide_narrow_first.mag]
} -result {{Metal2 Mn.e 0.39 1.0 0.24 0.200 10.000 0.500 0.000 0.730 10.000}}

test wide-1.7 {jogged neighbour listed after the wide line} -body {
    wide_space::check [case rules_wide_wide_first.mag]
} -result {{Metal2 Mn.e 0.39 1.0 0.24 0.200 10.000 0.500 0.000 0.730 10.000}}

test wide-1.8 {neighbours on all four sides} -body {
    lsort [wide_space::check [case rules_wide_sides.mag]]
} -result [lsort {
    {Metal2 Mn.e 0.39 1.0 0.24 0.210 10.000 -0.210 0.000 0.000 10.000}
    {Metal2 Mn.e 0.39 1.0 0.24 0.220 10.000 10.000 0.000 10.220 10.000}
    {Metal2 Mn.e 0.39 1.0 0.24 0.230 10.000 0.000 10.000 10.000 10.230}
    {Metal2 Mn.e 0.39 1.0 0.24 0.200 10.000 0.000 -0.200 10.000 0.000}
}]

test wide-1.9 {space between two wide lines counts once} -body {
    wide_space::check [case rules_wide_pair.mag]
} -result {{Metal1 M1.e 0.3 1.0 0.22 0.200 10.000 0.000 1.000 10.000 1.200}}

test wide-1.10 {MiM plate is Metal5} -body {
    wide_space::check [case rules_wide_mim.mag]
} -result {{Metal5 Mn.e 0.39 1.0 0.24 0.230 5.000 5.000 0.000 5.230 5.000}}

# Wide-line spacing inputs it must refuse
test wide-2.1 {missing file} -body {
    wide_space::check [case rules_no_such_cell.mag]
} -returnCodes error -match glob -result {cannot read *}

test wide-2.2 {garbled rect} -body {
    wide_space::check [case rules_garbled.mag]
} -returnCodes error -match glob -result {*:7: rect needs four coordinates}

test wide-2.3 {file cut short} -body {
    wide_space::check [case rules_truncated.mag]
} -returnCodes error -match glob -result {*cut short}

test wide-2.4 {unknown layer} -body {
    wide_space::check [case rules_unknown_layer.mag]
} -returnCodes error -match glob -result {*unknown layer `metal9`}

test wide-2.5 {cell with a subcell} -body {
    wide_space::check [case rules_not_flat.mag]
} -returnCodes error -match glob -result {*not flat}

test wide-2.6 {no layers} -body {
    wide_space::check [case rules_no_layers.mag]
} -returnCodes error -match glob -result {*no layers found}

test wide-2.7 {cell without metal} -body {
    wide_space::check [case rules_lub_notap.mag]
} -returnCodes error -match glob -result {*no Metal1 to Metal5 or TopMetal2 found}

# Wide-line spacing as a command
test wide-3.1 {passing cell exits 0} -body {
    run $wide_script rules_pass.mag
} -result {0 {wide_space_violations = 0}}

test wide-3.2 {violation exits 1 with one line} -body {
    run $wide_script rules_wide_pair.mag
} -result [list 1 [join {
    {M1.e: Metal1 space 0.200 um over a run of 10.000 um beside a line wider than 0.3 um needs 0.22 um, at (0.000, 1.000) to (10.000, 1.200) um}
    {wide_space_violations = 1}
} \n]]

test wide-3.3 {garbled file exits 2} -body {
    lindex [run $wide_script rules_garbled.mag] 0
} -result 2

test wide-3.4 {missing file exits 2} -body {
    lindex [run $wide_script rules_no_such_cell.mag] 0
} -result 2

# Reader against the kit
test reader-1.1 {every tile type of the kit's Magic tech is known} -constraints kit -body {
    set stream [open $tech]
    set text [read $stream]
    close $stream
    regexp {\ntypes\n(.*?)\nend\n} $text -> section
    set names {}
    foreach line [split $section \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        lappend names [lindex [split [lindex $line 1] ,] 0]
    }
    set unknown [lmap name $names {expr {$name in $magfile::types ? [continue] : $name}}]
    set stale [lmap name $magfile::types {expr {$name in $names ? [continue] : $name}}]
    list [llength $names] $unknown $stale
} -result [list [llength $magfile::types] {} {}]

# Flattening the small layout made with the kit's generators (one nmos, one substrate tap)
proc flatten {folder cell} {
    return [status_of [list magic -dnull -noconsole -rcfile $::magicrc \
        [file join $::root layout flatten.tcl] [file join $folder $cell] < /dev/null]]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] layout_rules_[pid]]

test flatten-1.1 {flat copy has no subcell and both rules pass on it} -constraints {kit magic} -setup {
    file mkdir $scratch
    file copy [case rules_tiny.mag] [case rules_tiny_nmos.mag] $scratch
} -body {
    set status [lindex [flatten $scratch rules_tiny] 0]
    set stream [open [file join $scratch rules_tiny_flat.mag]]
    set text [read $stream]
    close $stream
    # Farthest N+ corner (0, 2.37) to the tap diffusion edge (4.93, 1.07): hypot(4.93, 1.30)
    list $status [regexp -line {^use } $text] \
        [lub::check [file join $scratch rules_tiny_flat.mag]] \
        [wide_space::check [file join $scratch rules_tiny_flat.mag]]
} -cleanup {
    file delete -force $scratch
} -result {0 0 {5.099 {}} {}}

test flatten-1.2 {missing subcell fails} -constraints {kit magic} -setup {
    file mkdir $scratch
    file copy [case rules_tiny.mag] $scratch
} -body {
    flatten $scratch rules_tiny
} -cleanup {
    file delete -force $scratch
} -match glob -result {2 {*subcell rules_tiny_nmos of rules_tiny could not be read*}}

test flatten-1.3 {missing cell fails} -constraints {kit magic} -body {
    lindex [flatten $scratch rules_no_such_cell] 0
} -result 2

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
