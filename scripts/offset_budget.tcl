#!/usr/bin/env tclsh
# Offset bench with mismatch left in one device group, and read after WARM back-to-back reads

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_bench.tcl]

namespace eval offsetbudget {
    variable groups {all input latch_n latch_p switch out_latch cap driver ladder
        precharge diode boost bl_switch column_other}
    variable parts {precharge diode boost bl_switch column_other}
    variable columns 8
}

# The device group of one instance: subckt it sits in, its name, model and nodes
proc offsetbudget::group_of {subckt name model nodes} {
    switch -- $subckt {
        vref_gen {return ladder}
        phase_drv {return driver}
        out_latch {return out_latch}
    }
    if {$model eq "cap_cmim"} {
        return cap
    }
    set local {}
    foreach node $nodes {
        set node [string tolower $node]
        if {[regexp {^xol\d+_} $node]} {
            return out_latch
        }
        regsub {^xsa\d+_} $node {} node
        regsub {^(outb?)\d+$} $node {\1} node
        lappend local $node
    }
    lassign $local drain gate source
    set ends [list $drain $source]
    if {$model eq "sg13_lv_nmos" && $gate in {in inb} && "com" in $ends} {
        return input
    }
    if {$model eq "sg13_lv_nmos" && $gate in {out outb} && ("x" in $ends || "y" in $ends)} {
        return latch_n
    }
    if {$model eq "sg13_lv_pmos" && $gate in {out outb} && "ps" in $ends} {
        return latch_p
    }
    return switch
}

# Which part of the switch group a device is: the input precharge, the diode switches, the boost
# devices, the bitline and reference switches, or the rest of the column
proc offsetbudget::part_of {subckt model nodes} {
    if {$subckt eq "bl_switch"} {
        return bl_switch
    }
    set local {}
    foreach node $nodes {
        set node [string tolower $node]
        regsub {^xsa\d+_} $node {} node
        regsub {^(outb?|bls|rfs|bl)\d+$} $node {\1} node
        lappend local $node
    }
    lassign $local drain gate source
    set ends [list $drain $source]
    if {[llength [lsearch -all -inline -regexp $local {^(bls|rfs|bl|vref|vbias)$}]] > 0} {
        return bl_switch
    }
    if {$gate eq "sae" && $drain eq $source && $drain in {in inb}} {
        return boost
    }
    if {$gate eq "can" && (("in" in $ends && "x" in $ends) || ("inb" in $ends && "y" in $ends))} {
        return diode
    }
    if {$model eq "sg13_lv_pmos" && $gate eq "preib" && ("in" in $ends || "inb" in $ends)} {
        return precharge
    }
    return column_other
}

# The netlist with mm_ok=0 on every device outside group; includes are read in, and a count of
# the devices kept for each group is returned with it
proc offsetbudget::variant {path group} {
    variable groups
    if {$group ni $groups} {
        error "unknown device group $group"
    }
    set counts [dict create]
    set text [variant_text $path $group counts {}]
    return [list $text $counts]
}

proc offsetbudget::variant_text {path group countsName subckt} {
    upvar $countsName counts
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set folder [file dirname $path]
    set out {}
    set lines [split [modelbench::slurp $path] \n]
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        # continuation lines belong to the instance above
        while {$index + 1 < $count && [string match "+*" [lindex $lines [expr {$index + 1}]]]} {
            incr index
            append line " [string range [lindex $lines $index] 1 end]"
        }
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> name]} {
            set name [string trim $name {"'}]
            append out [variant_text [file join $folder $name] $group counts $subckt]
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set subckt [string tolower $name]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set subckt {}
        } elseif {[regexp -nocase {^x} $line]} {
            set words [regexp -all -inline {\S+} $line]
            set model {}
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend nodes $word
            }
            set model [string tolower [lindex $nodes end]]
            set nodes [lrange $nodes 0 end-1]
            if {[regexp {^(sg13_lv_[np]mos|cap_cmim|rppd|sg13_hv_[np]mos)$} $model]} {
                set kind [group_of $subckt [lindex $words 0] $model $nodes]
                if {$kind eq "switch" && $group in $offsetbudget::parts} {
                    set kind [part_of $subckt $model $nodes]
                }
                if {$group eq "all" || $kind eq $group} {
                    dict incr counts $kind
                } else {
                    append line " mm_ok=0"
                }
            }
        }
        append out $line\n
    }
    return $out
}

# The offset deck's body, read after warm back-to-back reads: the search's times follow t0n,
# so moving it by whole reads moves every stop and sample point with it
proc offsetbudget::body {warm} {
    set body [modelbench::body [file join $::root benches offset.sp]]
    if {$warm == 0} {
        return $body
    }
    foreach {old new} [list "VT0 t0n 0 {t0}" "VT0 t0n 0 {t0+[expr {$warm * 10}]n}" \
            "v(refr)=\$vh fall=1" "v(refr)=\$vh fall=[expr {$warm + 1}]"] {
        if {[string first $old $body] < 0} {
            error "the offset deck has no '$old'"
        }
        set body [string map [list $old $new] $body]
    }
    return $body
}

proc offsetbudget::main {} {
    variable groups
    variable columns
    set ::modelbench::dir [file normalize [modelbench::env SIGNOFF_DIR]]
    set code [modelbench::env SIGNOFF_GROUP]
    set warm [modelbench::env SIGNOFF_WARM]
    set refsel [modelbench::env SIGNOFF_REFSEL]
    if {![string is double -strict $code] || $code != int($code) || $code < 0 || $code >= [llength $groups]} {
        error "group $code is none of 0 to [expr {[llength $groups] - 1}]"
    }
    if {![string is double -strict $warm] || $warm != int($warm) || $warm < 0} {
        error "warm $warm is not a count of reads"
    }
    set group [lindex $groups [expr {int($code)}]]
    set warm [expr {int($warm)}]
    cd $::modelbench::dir
    modelbench::spiceinit

    lassign [variant [modelbench::env SIGNOFF_NETLIST] $group] text counts
    if {[dict size $counts] == 0} {
        error "no device of group $group in the netlist"
    }
    modelbench::spit [file join $::modelbench::dir budget_cells.spice] $text
    set ::modelbench::netlist [file join $::modelbench::dir budget_cells.spice]
    set ::modelbench::cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

    set log [modelbench::spice offset_budget [modelbench::slurp [modelbench::env SIGNOFF_HEADER]] \
        [body $warm] ".param refsel=$refsel"]
    set figures [modelfit::printed $log]
    set names {os_ms os_mean_mv os_rfs_mean_mv vref_dip_mv}
    for {set column 0} {$column < $columns} {incr column} {
        lappend names os_c${column}_mv os_rfs_c${column}_mv
    }
    set values [modelfit::need $figures $names "the offset run"]
    set kept [tcl::mathop::+ {*}[dict values $counts]]
    puts "# group $group, $kept devices with mismatch; $warm reads before the measured one"
    foreach name $names value $values {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {offsetbudget::main} message]} {
        puts stderr "offset_budget: $message"
        exit 1
    }
}
