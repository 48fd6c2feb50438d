# Compile and run steps shared by the Icarus command benches (seq_bench.tcl, seq_reset.tcl)

namespace eval icarus {
    variable name ""
    variable work ""
    variable temporary 0
}

proc icarus::finish {status} {
    variable work
    variable temporary
    if {$temporary} {
        file delete -force $work
    }
    exit $status
}

proc icarus::fail {message} {
    variable name
    puts stderr "$name: $message"
    finish 1
}

# Sources and the kit's cell models, each of which must be there
proc icarus::sources {files} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set all [concat $files [list [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]]
    foreach file $all {
        if {![file isfile $file]} {
            fail "missing $file"
        }
    }
    return $all
}

# Run folder: signoff's, or a temporary one that goes at the end
proc icarus::folder {} {
    global env
    variable name
    variable work
    variable temporary
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] $name.[pid]]
        set temporary 1
    }
    file mkdir $work
    return $work
}

# Compile
# The cell models draw one 'sorry' note each for their edge-sensitive paths, so the log is
# written to a file and only its other lines are shown on a failure.
proc icarus::compile {sources} {
    variable name
    variable work
    set image [file join $work $name.vvp]
    set log [file join $work iverilog.log]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2> $log} message]} {
        set stream [open $log]
        foreach line [split [read $stream] \n] {
            if {$line ne "" && ![string match "*sorry: ifnone*" $line]} {
                puts stderr $line
            }
        }
        close $stream
        fail "compilation failed"
    }
    return $image
}

# Run, printing the simulation's output
proc icarus::run {image arguments what} {
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        puts $output
        fail "$what did not finish"
    }
    puts $output
    return $output
}
