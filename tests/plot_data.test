package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plot_data.tcl]
set cases [file join $root tests cases]

proc read_case {name} {
    plotdata::slurp [file join $::cases $name]
}

test offset-known {sigma is the root of each row, one line per tap, corners in order} -body {
    set lines [split [string trim [plotdata::offset_sigma [read_case plot_values.csv]]] \n]
    list [llength $lines] [lindex $lines 1] [lindex $lines 4]
} -result {5 {0 4 5 6 7 8} {3 7 8 9 10 11}}

test offset-garbled {a value that is not a number fails} -body {
    plotdata::offset_sigma [read_case plot_values_garbled.csv]
} -returnCodes error -match glob -result {*cannot read*}

test offset-missing {a missing corner and tap fails} -body {
    plotdata::offset_sigma [read_case plot_values_missing.csv]
} -returnCodes error -match glob -result {*no offset_sigma at ff_hot refsel=3*}

test offset-header {a file without the values header fails} -body {
    plotdata::offset_sigma "name,value\na,1"
} -returnCodes error -match glob -result {*unexpected header*}

set wave [makeFile " time  vref  clk\n 0.0  0.0  0.0\n 1e-8  0.25  1.2\n 2e-8  0.5  0.0\n" wave.dat]

test columns-known {time in ns from the origin, columns in the order asked} -body {
    lrange [split [string trim [plotdata::columns $wave {clk vref} 10e-9]] \n] 1 end
} -result {{-10.0 0.0 0.0} {0.0 1.2 0.25} {10.0 0.0 0.5}}

test columns-missing {a column that is not there fails} -body {
    plotdata::columns $wave {sae} 0
} -returnCodes error -match glob -result {*no column sae}

test columns-file {a missing file fails} -body {
    plotdata::columns [file join $cases no_such.dat] {vref} 0
} -returnCodes error -match glob -result {cannot read*}

cleanupTests
