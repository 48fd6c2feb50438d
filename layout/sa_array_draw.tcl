# Drawing of sa_array, sourced by layout/sa_array.tcl from the project's root

set root [file normalize [pwd]]
set out [file join $root build layout]
file mkdir $out
cd $out

# Magic reads a cell from the working directory before it creates one, so a cell left by
# an earlier run would be drawn over twice
foreach stale [glob -nocomplain -directory $out *.mag *.gds] {
    file delete $stale
}

drc off
snap internal
units microns
box values 0 0 0 0

set columns 8

# geometry, um
set tap_x 0.7
set device_x 1.9
set track_x0 3.0
set track_pitch 0.5
set track_width 0.2
set stub_width 0.2
set slot_gap 0.3
set well_gap 0.7

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# device cells from the kit's generators
# The generators' own vias break the Metal2 spacing and area rules on small devices, so
# the cells are drawn without vias and with the top gate contact only. The vias are
# added per slot below, where the lane under the device stays free for the left terminal.
array set device_geometry {}

proc device_cell {type w l} {
    global device_geometry out
    set name [format "%s_w%03d_l%03d" [string map {sg13_lv_ ""} $type] \
        [expr {round($w * 100)}] [expr {round($l * 100)}]]
    if {[info exists device_geometry($name)]} {
        return $name
    }
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::${type}_defaults] \
        [list w $w l $l nf 1 m 1 topc 1 botc 0 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]]
    set parameters [sg13g2::${type}_check $parameters]
    sg13g2::${type}_draw $parameters
    save $name
    set device_geometry($name) [measure_device [file join $out $name.mag]]
    return $name
}

# Reads the cell back: the Metal1 of the two diffusion terminals and of the gate contact,
# and the cell's vertical extent, in um
proc measure_device {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set scale 0.005
    set layer ""
    set ylo 1e9
    set yhi -1e9
    foreach group {left right gate} { set box($group) {1e9 1e9 -1e9 -1e9} }
    set rects {}
    set gate_bottom 1e9
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            continue
        }
        if {$layer eq "checkpaint"} { continue }
        foreach v {x1 y1 x2 y2} { set $v [expr {[set $v] * $scale}] }
        set ylo [expr {min($ylo, $y1)}]
        set yhi [expr {max($yhi, $y2)}]
        if {$layer eq "polycont"} {
            set gate_bottom [expr {min($gate_bottom, $y1)}]
        }
        if {$layer in {metal1 polycont ndiffc pdiffc}} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }

    # Metal1 level with the poly contact is the gate's, the rest the terminals'
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$y2 > $gate_bottom - 0.06} {
            set group gate
        } elseif {$x1 + $x2 < 0} {
            set group left
        } else {
            set group right
        }
        lassign $box($group) a b c d
        set box($group) [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
            [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }

    # via lanes: gate above its contact, right terminal below the gate, left one lowest
    lassign $box(gate) gx1 gy1 gx2 gy2
    lassign $box(right) rx1 ry1 rx2 ry2
    set gate_lane [expr {$gy2 + 0.05}]
    set right_lane [expr {min($gate_lane - 0.45, $ry2 - 0.15)}]
    set left_lane [expr {$right_lane - 0.45}]
    set yhi [expr {max($yhi, $gy2 + 0.2)}]
    set ylo [expr {min($ylo, $left_lane - 0.15)}]
    return [list left $box(left) right $box(right) gate $box(gate) ylo $ylo yhi $yhi \
        gate_lane $gate_lane right_lane $right_lane left_lane $left_lane]
}

# column netlist by well region, bottom to top
# Each row: instance type w l left right gate, where left and right are the two diffusion
# terminals. Rows named D are dummies, tied whole to one supply, which LVS drops. The input
# pair and the latch NMOS pair are split in halves and placed ABBA.
set regions {
    n {
        XMON  n 0.74 0.13 DOUT VSS QB
        XMRN  n 0.3 0.13 RSTB VSS LATRST
        XMR3  n 0.8 0.13 NR2 VSS RSTB
        XMR2  n 0.8 0.13 NR1 NR2 Q
        XMR1  n 0.8 0.13 QB NR1 CLRB
        XMQ2  n 0.5 0.13 NQ1 VSS QB
        XMQ1  n 0.5 0.13 Q NQ1 SETB
        XMA1  n 0.8 0.13 SETB NA1 SAE
        XMB1  n 0.8 0.13 CLRB NB1 SAE
    }
    p {
        XMOP  p 1.12 0.13 DOUT VDD QB
        XMRP  p 0.5 0.13 RSTB VDD LATRST
        XMR6  p 0.4 0.13 QB VDD RSTB
        XMR5  p 0.4 0.13 QB VDD Q
        XMQ4  p 0.4 0.13 Q VDD QB
        XMR4  p 0.4 0.13 QB VDD CLRB
        XMQ3  p 0.6 0.13 Q VDD SETB
        XMA4  p 0.4 0.13 SETB VDD SAE
        XMB4  p 0.4 0.13 CLRB VDD SAE
    }
    n {
        XMA2  n 0.8 0.13 NA1 VSS ON
        XMB2  n 0.8 0.13 NB1 VSS OBN
        XMS1N n 0.3 0.13 ON VSS OUT
        XMS2N n 0.3 0.13 OBN VSS OUTB
    }
    p {
        XMS1P p 0.3 0.5 ON VDD OUT
        XMS2P p 0.3 0.5 OBN VDD OUTB
        XMA5  p 0.4 0.13 SETB VDD ON
        XMB5  p 0.4 0.13 CLRB VDD OBN
        XMPO  p 0.5 0.13 OUT VDD PREOB
        XMPOB p 0.5 0.13 OUTB VDD PREOB
        XMEP  p 0.6 0.25 OUT OUTB CANB
        DP1   p 0.6 0.2 VDD VDD VDD
        XMP1  p 0.6 0.2 OUT PS OUTB
        XMP2  p 0.6 0.2 OUTB PS OUT
        DP2   p 0.6 0.2 VDD VDD VDD
        XMPS  p 2.0 0.13 PS VDD CAN
    }
    n {
        XMEN  n 0.3 0.5 OUT OUTB CAN
        DN1   n 0.5 0.2 VSS VSS VSS
        XMN1A n 0.5 0.2 OUT X OUTB
        XMN2A n 0.5 0.2 OUTB Y OUT
        XMN2B n 0.5 0.2 OUTB Y OUT
        XMN1B n 0.5 0.2 OUT X OUTB
        DN2   n 0.5 0.2 VSS VSS VSS
        XMF   n 2.0 0.13 COM VSS SAE
        XMFH  n 1.0 0.13 COM VSS PREIB
        DN3   n 0.5 0.25 VSS VSS VSS
        XMN3A n 0.5 0.25 X COM IN
        XMN4A n 0.5 0.25 Y COM INB
        XMN4B n 0.5 0.25 Y COM INB
        XMN3B n 0.5 0.25 X COM IN
        DN4   n 0.5 0.25 VSS VSS VSS
        XMDB  n 0.3 0.5 IN X CAN
        XMDR  n 0.3 0.5 INB Y CAN
        XMKB  n 0.5 0.5 IN IN SAE
        XMKR  n 0.5 0.5 INB INB SAE
        XMDN  n 0.4 0.35 RFS VREF VSS
        XMRRN n 0.4 0.35 RFS VREF REFR
        XMBR  n 1.0 0.35 RFS VBIAS BIAS
        XMBB  n 1.0 0.35 BLS VBIAS BIAS
        XMRBN n 0.4 0.35 BLS VREF REFB
        XMIN  n 0.4 0.35 BLS BL ISO
    }
    p {
        XMPI  p 0.5 0.13 IN VDD PREIB
        XMPIB p 0.5 0.13 INB VDD PREIB
        XMIP  p 1.5 0.25 BLS BL ISOB
        XMRBP p 0.7 0.25 BLS VREF REFBB
        XMRRP p 1.5 0.25 RFS VREF REFRB
        XMDP  p 0.7 0.25 RFS VREF VDD
    }
}

# Metal4 straps along the row in two bands, bottom to top: name width
# The amplifier's lines run over its PMOS and the switches' lines just under the switches,
# which keeps the tracks down to the gates short. Supply straps keep the phase lines away
# from VREF and VBIAS.
set amplifier_straps {
    VDD 1.0 LATRST 0.3 SAE 0.3 PREIB 0.3 PREOB 0.3 CAN 0.3 CANB 0.3 VSS 1.0
}
set switch_straps {
    VDD 1.0 BIAS 0.3 REFR 0.3 REFRB 0.3 REFB 0.3 REFBB 0.3 ISO 0.3 ISOB 0.3
    VSS 1.0 VREF 2.0 VSS 1.0 VBIAS 2.0 VSS 1.0
}
set strap_space 0.5

# Fixed tracks: the amplifier's pairs nearest the devices, and VREF and VBIAS between supply
# tracks. BLS and RFS take two tracks above the amplifier, so that their stubs stay short.
# Each fixed net keeps the tracks beside it empty wherever it runs, so no phase line runs
# beside it. Other nets share the free tracks.
set fixed_tracks {
    0 VSS 2 OUT 4 OUTB 6 IN 8 INB 10 X 12 Y 14 VDD
    18 VSS 19 VREF 20 VSS 21 VBIAS 22 VSS 1 BLS 3 RFS
}

# ---- slots ----

set slots {}
set y 1.2
set region_spans {}
foreach {kind rows} $regions {
    set start $y
    set supply [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set type [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]

    # tap tie at the start of the region
    set y [expr {$y + 0.1}]
    lappend slots [list tie $supply $y]
    set top [expr {$y + 0.1}]

    foreach {name - w l left right gate} $rows {
        set cell [device_cell $type $w $l]
        set geometry $device_geometry($cell)
        set center [expr {$top + $slot_gap - [dict get $geometry ylo]}]
        lappend slots [list device $name $cell $center $left $right $gate]
        set top [expr {$center + [dict get $geometry yhi]}]
    }

    set y [expr {$top + $slot_gap + 0.1}]
    lappend slots [list tie $supply $y]
    set y [expr {$y + 0.1 + 0.3}]
    lappend region_spans [list $kind $start $y]
    set y [expr {$y + $well_gap}]
}
set devices_top $y

# ---- column cell ----

load sa_array_column
box values 0 0 0 0

# the points that each net's track must reach
array set net_points {}
proc touch {net y} {
    global net_points
    lappend net_points($net) $y
}

set stubs {}
foreach slot $slots {
    if {[lindex $slot 0] eq "tie"} {
        lassign $slot - supply y
        lappend stubs [list $supply $tap_x $y]
        touch $supply $y
        continue
    }
    lassign $slot - name cell center left_net right_net gate_net
    getcell $cell child 0 0 parent ${device_x}um [grid $center]um
    identify $name
    set geometry $device_geometry($cell)
    dict with geometry {}

    # gate contact Metal1 raised to its via
    lassign $gate gx1 gy1 gx2 gy2
    rect metal1 [expr {$device_x + $gx1}] [expr {$center + $gy1}] \
        [expr {$device_x + $gx2}] [expr {$center + $gy2 + 0.2}]

    # terminal Metal1 run down to the vias, at least 0.36 um tall for its area
    foreach side {right left} {
        lassign [set $side] x1 y1 x2 y2
        set lane [set ${side}_lane]
        set bottom [expr {min($y1, $lane - 0.15, $y2 - 0.36)}]
        rect metal1 [expr {$device_x + $x1}] [expr {$center + $bottom}] \
            [expr {$device_x + $x2}] [expr {$center + $y2}]
    }

    foreach {net side} [list $gate_net gate $right_net right $left_net left] {
        lassign [set $side] x1 y1 x2 y2
        set x [expr {$device_x + ($x1 + $x2) / 2.0}]
        set y [expr {$center + [set ${side}_lane]}]
        square via1 $x $y 0.1
        lappend stubs [list $net $x $y]
        touch $net $y
    }
}

# capacitor row
set cap_bottom [expr {$devices_top + 2.4}]
set cap_size 6.3
set cap_left_x 1.0
set cap_right_x [expr {$cap_left_x + $cap_size + 1.0}]
set cap_top [expr {$cap_bottom + $cap_size}]
set column_top [expr {$cap_top + 0.6}]

proc band {straps bottom} {
    global strap_space
    set entries {}
    set y $bottom
    foreach {net width} $straps {
        lappend entries [list $net $y [expr {$y + $width}]]
        set y [expr {$y + $width + $strap_space}]
    }
    return $entries
}
proc band_height {straps} {
    global strap_space
    set height [expr {-$strap_space}]
    foreach {net width} $straps {
        set height [expr {$height + $width + $strap_space}]
    }
    return $height
}
foreach slot $slots {
    if {[lindex $slot 0] eq "device" && [lindex $slot 1] eq "XMDN"} {
        set switches_bottom [lindex $slot 3]
    }
}
set strap_y [concat \
    [band $amplifier_straps [expr {[lindex [lindex $region_spans 3] 1] + 0.5}]] \
    [band $switch_straps [expr {$switches_bottom - 1.5 - [band_height $switch_straps]}]]]

# bus nets meet their strap; every strap of a supply is tapped
foreach entry $strap_y {
    lassign $entry net y1 y2
    touch $net [expr {($y1 + $y2) / 2.0}]
}

# ports at the column's edges and the capacitor stacks
touch BL $column_top
touch DOUT 0.0
set stack_bottom [expr {$cap_bottom - 2.15}]
set jog_y [expr {$stack_bottom - 0.6}]
set rfs_via [expr {$cap_bottom - 2.85}]
foreach net {BLS IN} {
    touch $net $stack_bottom
    touch $net [expr {$cap_bottom - 0.9}]
}
touch RFS $rfs_via
touch INB $jog_y

# ---- track assignment ----

proc span {net} {
    global net_points
    set points [lsort -real $net_points($net)]
    return [list [lindex $points 0] [lindex $points end]]
}

# occupied intervals of each track; supply tracks run the whole column
array set track_of {}
array set occupied {}
proc occupy {index y1 y2} {
    global occupied
    lappend occupied($index) [list [expr {$y1 - 0.5}] [expr {$y2 + 0.5}]]
}
proc fits {index y1 y2} {
    global occupied
    if {![info exists occupied($index)]} { return 1 }
    foreach interval $occupied($index) {
        lassign $interval a b
        if {$y1 < $b && $y2 > $a} { return 0 }
    }
    return 1
}

array set fixed_at {}
foreach {index net} $fixed_tracks {
    lappend fixed_at($index) $net
}

set shields {}
foreach {index net} $fixed_tracks {
    if {$net in {BLS RFS}} { continue }
    if {$net in {VSS VDD}} {
        occupy $index -1e9 1e9
        if {[info exists track_of($net)]} {
            lappend shields [list $net $index]
            continue
        }
    } else {
        occupy $index {*}[span $net]
    }
    set track_of($net) $index
}

# BLS and RFS first, since they share tracks with the reserved space of other nets
foreach {index net} $fixed_tracks {
    if {$net ni {BLS RFS}} { continue }
    lassign [span $net] y1 y2
    if {![fits $index $y1 $y2]} {
        error "$net does not fit on track $index"
    }
    occupy $index $y1 $y2
    set track_of($net) $index
}

# the tracks beside each fixed net stay empty wherever it runs
foreach {index net} $fixed_tracks {
    if {$net in {VSS VDD}} { continue }
    foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
        if {[info exists fixed_at($neighbour)] && ("VSS" in $fixed_at($neighbour) || "VDD" in $fixed_at($neighbour))} {
            continue
        }
        occupy $neighbour {*}[span $net]
    }
}

# first fit of the other nets, the output latch's inputs first, then by number of stubs
set others {}
foreach net [array names net_points] {
    if {[info exists track_of($net)]} { continue }
    set weight [llength $net_points($net)]
    if {$net in {ON OBN}} { set weight 1000 }
    lappend others [list $net $weight]
}
foreach entry [lsort -integer -decreasing -index 1 [lsort -index 0 $others]] {
    set net [lindex $entry 0]
    lassign [span $net] y1 y2
    set index 0
    while {![fits $index $y1 $y2]} { incr index }
    occupy $index $y1 $y2
    set track_of($net) $index
}

set track_count 0
foreach index [array names occupied] {
    set track_count [expr {max($track_count, $index + 1)}]
}
proc track_x {index} {
    global track_x0 track_pitch
    return [expr {$track_x0 + $index * $track_pitch}]
}
set pitch [expr {max([track_x $track_count] + 0.25, $cap_right_x + $cap_size + 1.0)}]
set pitch [grid [expr {ceil($pitch / 0.1) * 0.1}]]

# ---- tracks, stubs and vias ----

set half [expr {$track_width / 2.0}]
foreach net [array names net_points] {
    set x [track_x $track_of($net)]
    set points [lsort -real $net_points($net)]
    set y1 [lindex $points 0]
    set y2 [lindex $points end]
    if {$net in {VSS VDD}} {
        set y1 0.0
        set y2 $column_top
    }
    rect metal3 [expr {$x - $half}] [expr {$y1 - 0.15}] [expr {$x + $half}] [expr {$y2 + 0.15}]
}
foreach shield $shields {
    lassign $shield net index
    set x [track_x $index]
    rect metal3 [expr {$x - $half}] 0.0 [expr {$x + $half}] $column_top
}

foreach stub $stubs {
    lassign $stub net x y
    set tx [track_x $track_of($net)]
    rect metal2 [expr {$x - 0.15}] [expr {$y - $stub_width / 2.0}] [expr {$tx + 0.15}] [expr {$y + $stub_width / 2.0}]
    square via2 $tx $y 0.1
}

# ---- wells and taps ----

foreach span $region_spans {
    lassign $span kind y1 y2
    rect metal1 [expr {$tap_x - 0.15}] [expr {$y1 - 0.1}] [expr {$tap_x + 0.15}] [expr {$y2 + 0.1}]
    if {$kind eq "p"} {
        rect nwell 0.2 $y1 [expr {$device_x + 1.1}] $y2
        rect nsc [expr {$tap_x - 0.15}] [expr {$y1 + 0.35}] [expr {$tap_x + 0.15}] [expr {$y2 - 0.35}]
        rect nsd [expr {$tap_x - 0.22}] [expr {$y1 + 0.28}] [expr {$tap_x + 0.22}] [expr {$y2 - 0.28}]
    } else {
        rect psc [expr {$tap_x - 0.15}] [expr {$y1 + 0.1}] [expr {$tap_x + 0.15}] [expr {$y2 - 0.1}]
        rect psd [expr {$tap_x - 0.22}] [expr {$y1 + 0.03}] [expr {$tap_x + 0.22}] [expr {$y2 - 0.03}]
    }
}
foreach slot $slots {
    if {[lindex $slot 0] ne "tie"} { continue }
    set y [lindex $slot 2]
    square via1 $tap_x $y 0.1
}

# ---- straps ----

foreach entry $strap_y {
    lassign $entry net y1 y2
    rect metal4 0 $y1 $pitch $y2
}
foreach entry $strap_y {
    lassign $entry net y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    square via3 [track_x $track_of($net)] $y 0.1
    foreach shield $shields {
        if {[lindex $shield 0] eq $net} {
            square via3 [track_x [lindex $shield 1]] $y 0.1
        }
    }
}

# ---- offset-storage capacitors ----

proc cap_cell {w l} {
    set name [format "cmim_w%03d_l%03d" [expr {round($w * 100)}] [expr {round($l * 100)}]]
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l doports 0]]
    set parameters [sg13g2::cap_cmim_check $parameters]
    sg13g2::cap_cmim_draw $parameters
    save $name
    return $name
}
set cap [cap_cell 5.1 5.1]
load sa_array_column

foreach {name x} [list XCB $cap_left_x XCR $cap_right_x] {
    getcell $cap child 0 0 parent [grid [expr {$x + $cap_size / 2.0}]]um \
        [grid [expr {$cap_bottom + $cap_size / 2.0}]]um
    identify $name
}

# bottom plates: a Metal5 tab down to Via4 over the track
proc bottom_stack {x} {
    global cap_bottom stack_bottom
    square via4 $x [expr {$cap_bottom - 0.9}] 0.1
    rect metal4 [expr {$x - 0.15}] [expr {$stack_bottom - 0.15}] [expr {$x + 0.15}] [expr {$cap_bottom - 0.75}]
    square via3 $x $stack_bottom 0.1
}
set x [track_x $track_of(BLS)]
rect metal5 [expr {$x - 0.2}] [expr {$cap_bottom - 1.1}] [expr {$x + 0.2}] [expr {$cap_bottom + 0.5}]
bottom_stack $x

# RFS comes back under XCB below the Metal5 of IN's stack
set x [track_x $track_of(RFS)]
set tab [expr {$cap_right_x + 0.7}]
rect metal5 [expr {$x - 0.2}] [expr {$cap_bottom - 2.4}] [expr {$tab + 0.2}] [expr {$cap_bottom - 2.0}]
rect metal5 [expr {$tab - 0.2}] [expr {$cap_bottom - 2.4}] [expr {$tab + 0.2}] [expr {$cap_bottom + 0.5}]
square via4 $x [expr {$cap_bottom - 2.2}] 0.1
rect metal4 [expr {$x - 0.15}] [expr {$rfs_via - 0.15}] [expr {$x + 0.15}] [expr {$cap_bottom - 2.05}]
square via3 $x $rfs_via 0.1

# top plates: TopMetal1 lead out past the bottom plate, TopVia1, Metal5, then Via4
proc top_stack {x} {
    global cap_bottom
    rect metal6 [expr {$x - 0.82}] [expr {$cap_bottom - 1.72}] [expr {$x + 0.82}] [expr {$cap_bottom + 1.2}]
    square via5 $x [expr {$cap_bottom - 0.9}] 0.31
    rect metal5 [expr {$x - 0.31}] [expr {$cap_bottom - 1.7}] [expr {$x + 0.31}] [expr {$cap_bottom - 0.59}]
    square via4 $x [expr {$cap_bottom - 1.5}] 0.1
}

# INB's TopMetal1 can't sit beside IN's, so its stack is under its own capacitor and a
# Metal4 jog brings it back to its track. IN gets an open stub of the same length so
# that the two inputs carry the same wiring.
set in_x [track_x $track_of(IN)]
set inb_x [track_x $track_of(INB)]
set inb_stack [expr {$cap_right_x + $cap_size - 2.1}]
set jog [expr {$inb_stack - $inb_x}]

# The lead must stay inside the plate, since TopMetal1 beside the MIM edge is a sliver
set in_stack [expr {min($in_x, $cap_left_x + $cap_size - 1.62)}]
top_stack $in_stack
rect metal4 [expr {$in_stack - 0.15}] [expr {$jog_y - 0.75}] [expr {$in_stack + 0.15}] [expr {$cap_bottom - 1.35}]
rect metal4 [expr {$in_stack - 0.15}] [expr {$stack_bottom - 0.15}] [expr {$in_x + 0.15}] [expr {$stack_bottom + 0.15}]
rect metal4 [expr {$in_stack - 0.15}] [expr {$jog_y - 0.75}] [expr {$in_stack + $jog}] [expr {$jog_y - 0.45}]
square via3 $in_x $stack_bottom 0.1
top_stack $inb_stack
rect metal4 [expr {$inb_stack - 0.15}] [expr {$jog_y - 0.15}] [expr {$inb_stack + 0.15}] [expr {$cap_bottom - 1.35}]
rect metal4 [expr {$inb_x - 0.15}] [expr {$jog_y - 0.15}] [expr {$inb_stack + 0.15}] [expr {$jog_y + 0.15}]
square via3 $inb_x $jog_y 0.1

save sa_array_column

# ---- top cell ----

load sa_array
box values 0 0 0 0
for {set column 0} {$column < $columns} {incr column} {
    getcell sa_array_column child 0 0 parent [grid [expr {$column * $pitch}]]um 0um
    identify xcol$column
}

# labels on a patch of the metal under them, in the top cell
proc pin {net layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    if {$index ne ""} {
        port make $index
    }
}

set port_order {}
for {set i 0} {$i < $columns} {incr i} { lappend port_order BL$i }
lappend port_order VREF VBIAS PREIB PREOB BIAS CAN CANB REFR REFRB REFB REFBB ISO ISOB SAE LATRST
for {set i 0} {$i < $columns} {incr i} { lappend port_order DOUT$i }
lappend port_order VDD VSS
proc port_index {net} {
    global port_order
    return [expr {[lsearch -exact $port_order $net] + 1}]
}

for {set column 0} {$column < $columns} {incr column} {
    set x0 [expr {$column * $pitch}]
    pin BL$column metal3 [expr {$x0 + [track_x $track_of(BL)]}] [expr {$column_top - 0.1}] [port_index BL$column]
    pin DOUT$column metal3 [expr {$x0 + [track_x $track_of(DOUT)]}] 0.1 [port_index DOUT$column]
    foreach net {BLS RFS OUT OUTB} {
        set points [lsort -real $net_points($net)]
        pin $net$column metal3 [expr {$x0 + [track_x $track_of($net)]}] [lindex $points 0] ""
    }
}

set done {}
foreach entry $strap_y {
    lassign $entry net y1 y2
    if {$net in $done} { continue }
    lappend done $net
    pin $net metal4 0.1 [expr {($y1 + $y2) / 2.0}] [port_index $net]
}
# The far end of VREF is labelled for probes, but without wire resistance it is one node
# with VREF and the port's name wins
foreach entry $strap_y {
    lassign $entry net y1 y2
    if {$net eq "VREF"} {
        pin VREF_FAR metal4 [expr {$columns * $pitch - 0.1}] [expr {($y1 + $y2) / 2.0}] ""
    }
}

save sa_array

# GDS for the picture; signoff writes its own from the .mag
gds write sa_array.gds

puts "sa_array: pitch $pitch um, height $column_top um, [llength $slots] slots a column, $track_count tracks"
foreach net [lsort [array names track_of]] {
    lappend assignment $net $track_of($net)
}
puts "sa_array: tracks $assignment"
puts "sa_array: area [format %.1f [expr {$columns * $pitch * $column_top}]] um2"
