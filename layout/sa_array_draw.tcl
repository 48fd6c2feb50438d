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
set device_gap 0.3
set track_width 0.2
set channel_margin 0.45
set rail_inset 0.3
set edge_clear 0.45

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Every shape of the column is painted through here, so that the spacing check at the end
# sees the net of each piece of metal
set shapes {}
proc rect {layer x1 y1 x2 y2 {net ""}} {
    global shapes
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
    if {$net ne ""} {
        lappend shapes [list $layer $net [grid $x1] [grid $y1] [grid $x2] [grid $y2]]
    }
}

proc square {layer x y half {net ""}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net
}

# ---- device cells ----

# The generators' own vias break the Metal2 spacing and area rules on small devices, so
# the cells are drawn without vias, with the gate contact on the side the row asks for.
array set device_geometry {}

proc device_cell {type w l side} {
    global device_geometry out
    set name [format "%s_w%03d_l%03d_%s" [string map {sg13_lv_ ""} $type] \
        [expr {round($w * 100)}] [expr {round($l * 100)}] [string index $side 0]]
    if {[info exists device_geometry($name)]} {
        return $name
    }
    set top [expr {$side eq "up"}]
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::${type}_defaults] [list w $w l $l nf 1 m 1 \
        topc $top botc [expr {!$top}] guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]]
    set parameters [sg13g2::${type}_check $parameters]
    sg13g2::${type}_draw $parameters
    save $name
    set device_geometry($name) [measure_device [file join $out $name.mag]]
    return $name
}

# Metal1 of the two diffusion terminals and of the gate contact, the diffusion's extent and
# the extent of everything but the well, read back from the cell, in um
proc measure_device {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set layer ""
    set extent {1e9 1e9 -1e9 -1e9}
    set diffusion {1e9 1e9 -1e9 -1e9}
    set contact {1e9 1e9 -1e9 -1e9}
    set metal {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            continue
        }
        if {$layer in {checkpaint nwell}} { continue }
        set r [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        set extent [merge_box $extent $r]
        if {$layer in {ndiff pdiff nmos pmos ndiffc pdiffc}} {
            set diffusion [merge_box $diffusion $r]
        }
        if {$layer eq "polycont"} {
            set contact [merge_box $contact $r]
        }
        if {$layer in {metal1 ndiffc pdiffc polycont}} {
            lappend metal $r
        }
    }
    foreach group {left right gate} { set box($group) {1e9 1e9 -1e9 -1e9} }
    foreach r $metal {
        lassign $r x1 y1 x2 y2
        if {$y1 >= [lindex $contact 1] - 0.01 && $y2 <= [lindex $contact 3] + 0.01} {
            set group gate
        } elseif {$x1 + $x2 < 0} {
            set group left
        } else {
            set group right
        }
        set box($group) [merge_box $box($group) $r]
    }
    return [list left $box(left) right $box(right) gate $box(gate) \
        diffusion $diffusion extent $extent]
}

proc merge_box {a b} {
    lassign $a a1 a2 a3 a4
    lassign $b b1 b2 b3 b4
    return [list [expr {min($a1, $b1)}] [expr {min($a2, $b2)}] [expr {max($a3, $b3)}] [expr {max($a4, $b4)}]]
}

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

# ---- floor plan ----

# The column from bottom to top: channels of Metal2 tracks and rows of devices, with the
# offset-storage capacitors between the amplifier and the switches. A row's gate contacts
# face one channel and its diffusion contacts the other. Row entries are instance w l left
# right gate. Rows named D are dummies, tied whole to one supply, which LVS drops. The
# input pair and the latch NMOS pair are split in halves and placed ABBA, and the PMOS source
# switch is split between the two ends of its row, inside the sensing inverters' headers
# (XMH1, XMH2), which took the places of that row's end dummies. The input boost devices
# (XMKB, XMKR) flank the input pair, so that the outer halves see an SAE gate beside them as
# the inner ones see the foot's.
#
# Each column is a mirror image about its centre line, and each net of one side of the
# amplifier (OUT, X, IN, ON) sees the same wire as its partner. Where an ABBA pair puts both
# nets on both sides, their tracks are twisted at the centre line. Single devices (XMEP,
# XMEN, XMF) sit on the line. XMFH is quiet while the latch decides and has a dummy of its
# size in the mirror place. DN1 and DN2 keep the sensing inverters' outputs away from X,
# whose latch halves are the outer ones, since that coupling alone put every column 2.5 mV
# further off.
#
# A channel lists its tracks from the bottom. A name takes a track of its own, a braced group
# shares one, gap leaves one empty, {twist A gap B} lays A and B as a twisted pair, and
# below, both and above pack the rest by where their terminals come from, so that a Metal1
# lead from one row never runs past a via of the other row's net.
set floor_plan {
    channel out_gates {LATRST gap above}
    row latch_n n down {
        DN6   0.5  0.13 VSS VSS VSS
        XMON  0.74 0.13 DOUT VSS QB
        XMQ2  0.3  0.13 VSS NQ1 QB
        XMQ1  0.3  0.13 NQ1 Q SETB
        XMA1  1.6  0.13 SETB NA1 ON
        XMA2  1.6  0.13 NA1 VSS SAE
        XMB2  1.6  0.13 VSS NB1 SAE
        XMB1  1.6  0.13 NB1 CLRB OBN
        XMR1  1.6  0.13 QB NR1 CLRB
        XMR2  1.6  0.13 NR1 NR2 Q
        XMR3  1.6  0.13 NR2 VSS RSTB
        XMRN  0.3  0.13 VSS RSTB LATRST
    }
    channel out_nodes {VSS below both above VDD}
    row latch_p p up {
        DP3   0.4  0.13 VDD VDD VDD
        XMOP  1.12 0.13 DOUT VDD QB
        XMQ4  0.3  0.13 VDD Q QB
        XMQ3  1.2  0.13 Q VDD SETB
        XMA4  0.3  0.13 VDD SETB SAE
        XMA5  0.3  0.13 SETB VDD ON
        XMB5  0.3  0.13 VDD CLRB OBN
        XMB4  0.3  0.13 CLRB VDD SAE
        XMR4  0.8  0.13 VDD QB CLRB
        XMR5  0.3  0.13 QB VDD Q
        XMR6  0.3  0.13 VDD QB RSTB
        XMRP  0.5  0.13 RSTB VDD LATRST
    }
    channel core_gates_p {below SAE gap VDD PREOB gap CAN gap CANB gap {OUT OUTB}}
    row core_p p down {
        XMH1  0.8  0.13 VDD SP1 CAN
        XMPSA 1.0  0.13 VDD PS CAN
        XMPO  0.5  0.13 OUT VDD PREOB
        XMS1P 0.8  0.3  ON SP1 OUT
        XMP2  0.6  0.2  PS OUTB OUT
        XMEP  0.6  0.25 OUTB OUT CANB
        XMP1  0.6  0.2  OUT PS OUTB
        XMS2P 0.8  0.3  SP2 OBN OUTB
        XMPOB 0.5  0.13 VDD OUTB PREOB
        XMPSB 1.0  0.13 PS VDD CAN
        XMH2  0.8  0.13 SP2 VDD CAN
    }
    channel core_nodes {VDD {SP1 SP2} {ON OBN} PS {twist X gap Y} gap {twist OUT gap OUTB} VSS}
    row core_n n up {
        XMS1N 1.0  0.13 VSS ON OUT
        DN1   1.0  0.2  VSS VSS VSS
        XMN1A 1.0  0.2  X OUT OUTB
        XMN2A 1.0  0.2  OUTB Y OUT
        XMEN  0.3  0.5  OUTB OUT CAN
        XMN2B 1.0  0.2  Y OUTB OUT
        XMN1B 1.0  0.2  OUT X OUTB
        DN2   1.0  0.2  VSS VSS VSS
        XMS2N 1.0  0.13 OBN VSS OUTB
    }
    channel core_gates_n {{twist OUT gap OUTB} gap CAN VSS PREIB SAE gap gap {twist IN gap INB}}
    row input_n n down {
        XMDB  0.6  0.5  IN X CAN
        DN5   1.0  0.13 VSS VSS VSS
        XMKB  1.5  0.5  IN IN SAE
        XMN3A 0.5  0.25 COM X IN
        XMN4A 0.5  0.25 COM Y INB
        XMF   2.0  0.13 COM VSS SAE
        XMN4B 0.5  0.25 Y COM INB
        XMN3B 0.5  0.25 X COM IN
        XMKR  1.5  0.5  INB INB SAE
        XMFH  1.0  0.13 VSS COM PREIB
        XMDR  0.6  0.5  Y INB CAN
    }
    channel input_nodes {VSS gap {twist X gap Y} gap COM {IN INB} VDD}
    row input_p p up {
        XMPI  0.5  0.13 IN VDD PREIB
        DP4   0.5  0.13 VDD VDD VDD
        XMPIB 0.5  0.13 VDD INB PREIB
    }
    channel input_gates {PREIB VDD}
    capacitors
    channel switch_gates_n {BIAS REFB ISO REFR VSS}
    row switch_n n down {
        XMIN  0.4  0.35 BL BLS ISO
        XMRBN 0.4  0.35 VREF BLS REFB
        XMBB  1.0  0.35 VBIAS BLS BIAS
        XMBR  1.0  0.35 RFS VBIAS BIAS
        XMDN  0.4  0.35 RFS VREF VSS
        XMRRN 0.4  0.35 RFS VREF REFR
    }
    channel switch_nodes {VSS VBIAS {BLS RFS} VREF BL VDD}
    row switch_p p up {
        XMIP  1.5  0.25 BL BLS ISOB
        XMRBP 0.7  0.25 VREF BLS REFBB
        XMDP  0.7  0.25 RFS VREF VDD
        XMRRP 1.5  0.25 RFS VREF REFRB
    }
    channel switch_gates_p {VDD REFBB ISOB REFRB}
}

# Nets of the two sides, mirrored about the centre line, and nets that are their own image
set mirror_pairs {OUT OUTB X Y ON OBN IN INB SP1 SP2}
set self_mirrored {SAE CAN CANB PREOB PREIB COM PS}

# Lines along the row: each is a whole track of its channel, abutting from column to column
set full_lines {
    LATRST out_gates SAE core_gates_p PREOB core_gates_p CAN core_gates_p CANB core_gates_p
    PREIB input_gates BIAS switch_gates_n REFB switch_gates_n ISO switch_gates_n
    REFR switch_gates_n REFBB switch_gates_p ISOB switch_gates_p REFRB switch_gates_p
    VREF switch_nodes VBIAS switch_nodes
}
set wide_lines {VREF 0.6 VBIAS 0.6}
set supplies {VSS VDD}

# ---- rows across the column ----

proc tie_side {kind} {
    return [expr {$kind eq "n" ? "VSS" : "VDD"}]
}

set entries {}
set words $floor_plan
set position 0
while {$position < [llength $words]} {
    set word [lindex $words $position]
    switch -- $word {
        channel {
            lappend entries [list channel [lindex $words $position+1] [lindex $words $position+2]]
            incr position 3
        }
        row {
            lappend entries [list row {*}[lrange $words $position+1 $position+4]]
            incr position 5
        }
        capacitors {
            lappend entries [list capacitors capacitors]
            incr position
        }
        default {
            error "unknown floor plan entry $word"
        }
    }
}

# device cells and their widths
array set row_devices {}

# Devices listed here share their left diffusion with the right one of the device before,
# which must be the same net and width, as in one device of several fingers
set shared_diffusion {XMEP XMP1}

# each device's origin from the row's left edge, and the row's width
proc row_origins {devices} {
    global device_geometry device_gap shared_diffusion
    set origins {}
    set x 0.0
    set previous ""
    foreach device $devices {
        lassign $device instance cell left right gate x1 x2
        if {$instance in $shared_diffusion && $previous ne ""} {
            lassign $previous other other_cell other_origin other_net
            if {$other_net ne $left || [lindex [dict get $device_geometry($other_cell) diffusion] 1] \
                    != [lindex [dict get $device_geometry($cell) diffusion] 1]} {
                error "$instance cannot share its diffusion with $other"
            }
            lassign [dict get $device_geometry($other_cell) right] a - b -
            lassign [dict get $device_geometry($cell) left] c - d -
            set origin [expr {$other_origin + ($a + $b) / 2.0 - ($c + $d) / 2.0}]
        } else {
            set origin [expr {$x - $x1}]
        }
        lappend origins $origin
        set x [expr {$origin + $x2 + $device_gap}]
        set previous [list $instance $cell $origin $right]
    }
    return [list $origins [expr {$x - $device_gap}]]
}
set widest 0.0
foreach entry $entries {
    if {[lindex $entry 0] ne "row"} continue
    lassign $entry - name kind side devices
    set type [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set placed {}
    foreach {instance w l left right gate} $devices {
        set cell [device_cell $type $w $l $side]
        lassign [dict get $device_geometry($cell) extent] x1 - x2 -
        lappend placed [list $instance $cell $left $right $gate $x1 $x2]
    }
    set row_devices($name) $placed
    set widest [expr {max($widest, [lindex [row_origins $placed] 1])}]
}

# A tie sits at each end of every row, and each row's devices are centred on the column
set tie_x 0.8
set tie_clear [expr {$tie_x + 0.22 + $device_gap}]
set cap_size 6.3
set cap_space 1.0
set pitch [expr {max($widest + 2.0 * $tie_clear, 2.0 * $cap_size + $cap_space + 2.0 * $edge_clear)}]
set pitch [grid [expr {ceil($pitch / 0.1) * 0.1}]]
set centre [expr {$pitch / 2.0}]

# terminals: net channel from x row instance group, where from is the side of the channel
# that the terminal's row is on
set terminals {}
array set row_x {}
for {set i 0} {$i < [llength $entries]} {incr i} {
    set entry [lindex $entries $i]
    if {[lindex $entry 0] ne "row"} continue
    lassign $entry - name kind side devices
    set below_channel [lindex [lindex $entries $i-1] 1]
    set above_channel [lindex [lindex $entries $i+1] 1]
    if {$side eq "down"} {
        set gate_channel $below_channel
        set gate_from above
        set diffusion_channel $above_channel
        set diffusion_from below
    } else {
        set gate_channel $above_channel
        set gate_from below
        set diffusion_channel $below_channel
        set diffusion_from above
    }
    lassign [row_origins $row_devices($name)] origins width
    set placed {}
    foreach device $row_devices($name) offset $origins {
        lassign $device instance cell left right gate x1 x2
        set origin [expr {$centre - $width / 2.0 + $offset}]
        lappend placed [list $instance $cell $origin $left $right $gate]
        set geometry $device_geometry($cell)
        foreach {net group channel from} [list $left left $diffusion_channel $diffusion_from \
                $right right $diffusion_channel $diffusion_from $gate gate $gate_channel $gate_from] {
            lassign [dict get $geometry $group] b1 b2 b3 b4
            lappend terminals [list $net $channel $from [expr {$origin + ($b1 + $b3) / 2.0}] \
                $name $instance $group]
        }
    }
    set row_x($name) $placed
    foreach x [list $tie_x [expr {$pitch - $tie_x}]] {
        lappend terminals [list [tie_side $kind] $diffusion_channel $diffusion_from $x $name tie tie]
    }
}

# ---- points fixed by the capacitors and the column's edges ----

set cap_offset [expr {($cap_size + $cap_space) / 2.0}]
set cap_x(XCB) [expr {$centre - $cap_offset}]
set cap_x(XCR) [expr {$centre + $cap_offset}]

# The TopMetal1 lead must stay inside the MIM plate, since TopMetal1 beside its edge is a
# sliver. It comes down at the plate's inner edge, nearest the input pair.
set lead_inset 1.75
array set forced_x {}
set forced_x(IN) [grid [expr {$cap_x(XCB) + 2.55 - $lead_inset}]]
set forced_x(INB) [grid [expr {$cap_x(XCR) - 2.55 + $lead_inset}]]

proc median {values} {
    set values [lsort -real $values]
    return [lindex $values [expr {[llength $values] / 2}]]
}
foreach {net cap} {BLS XCB RFS XCR} {
    set xs {}
    foreach terminal $terminals {
        lassign $terminal tnet channel from x
        if {$tnet eq $net && $channel eq "switch_nodes"} { lappend xs $x }
    }
    set limit [expr {$cap_size / 2.0 - 0.4}]
    set x [expr {min(max([median $xs], $cap_x($cap) - $limit), $cap_x($cap) + $limit)}]
    set forced_x($net) [grid $x]
}
set stack_channel(IN) input_nodes
set stack_channel(INB) input_nodes
set stack_channel(BLS) switch_nodes
set stack_channel(RFS) switch_nodes

# ---- tracks ----

array set full_channel {}
foreach {net channel} $full_lines {
    set full_channel($net) $channel
}
array set line_width {}
foreach {net width} $wide_lines {
    set line_width($net) $width
}
proc width_of {net} {
    global line_width track_width
    if {[info exists line_width($net)]} { return $line_width($net) }
    return $track_width
}

# extent of each net in each channel, and where its terminals come from
array set span {}
array set sides {}
foreach terminal $terminals {
    lassign $terminal net channel from x
    set key $channel,$net
    if {[info exists span($key)]} {
        lassign $span($key) a b
        set span($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
    if {$from ni [lindex [array get sides $key] 1]} { lappend sides($key) $from }
}
foreach net [array names forced_x] {
    set key $stack_channel($net),$net
    lassign $span($key) a b
    set span($key) [list [expr {min($a, $forced_x($net))}] [expr {max($b, $forced_x($net))}]]
}

proc is_full {channel net} {
    global full_channel supplies
    if {$net in $supplies} { return 1 }
    return [expr {[info exists full_channel($net)] && $full_channel($net) eq $channel}]
}

# Every local piece of a net spans the net's whole extent, so that one Metal3 piece can land
# on all of them without growing into a neighbour on the track. The sense nodes have tracks
# of their own and keep their own extent.
set own_extent {OUT OUTB IN INB X Y SAE CAN PREIB}
array set hull {}
foreach key [array names span] {
    lassign [split $key ,] channel net
    if {[is_full $channel $net] || $net in $own_extent} continue
    lassign $span($key) a b
    if {[info exists hull($net)]} {
        lassign $hull($net) c d
        set hull($net) [list [expr {min($a, $c)}] [expr {max($b, $d)}]]
    } else {
        set hull($net) [list $a $b]
    }
}
foreach key [array names span] {
    lassign [split $key ,] channel net
    if {[is_full $channel $net] || $net in $own_extent} continue
    set span($key) $hull($net)
}

# mirrored extents: a side net takes the union of its own and its partner's image, and a
# net that is its own image is made symmetric about the centre line
proc mirror_span {span} {
    global pitch
    lassign $span a b
    return [list [expr {$pitch - $b}] [expr {$pitch - $a}]]
}
foreach {left right} $mirror_pairs {
    foreach key [array names span *,$left] {
        set channel [lindex [split $key ,] 0]
        if {[is_full $channel $left] || ![info exists span($channel,$right)]} continue
        lassign $span($key) a1 a2
        lassign [mirror_span $span($channel,$right)] b1 b2
        set span($key) [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
        set span($channel,$right) [mirror_span $span($key)]
    }
}
foreach net $self_mirrored {
    foreach key [array names span *,$net] {
        if {[is_full [lindex [split $key ,] 0] $net]} continue
        lassign $span($key) a b
        lassign [mirror_span $span($key)] c d
        set span($key) [list [expr {min($a, $c)}] [expr {max($b, $d)}]]
    }
}

# Metal2 piece of a net in a channel, at least 0.8 um long for its area
proc segment {channel net} {
    global span pitch
    if {[is_full $channel $net]} {
        return [list 0.0 $pitch]
    }
    lassign $span($channel,$net) a b
    set a [expr {$a - 0.15}]
    set b [expr {$b + 0.15}]
    set short [expr {0.8 - ($b - $a)}]
    if {$short > 0} {
        set a [expr {$a - $short / 2.0}]
        set b [expr {$b + $short / 2.0}]
    }
    return [list $a $b]
}

proc fits_track {pieces a b} {
    foreach piece $pieces {
        lassign $piece net c d
        if {$a < $d + 0.3 - 1e-6 && $b > $c - 0.3 + 1e-6} { return 0 }
    }
    return 1
}

# tracks(channel): list of tracks, bottom first, each a list of {net a b}
array set tracks {}

# A twisted pair takes two tracks with a gap between them and swaps them at the centre line,
# so that each net of the pair runs half its length beside either neighbour. The two nets
# cross in mirror-image steps, one on Metal3 and one on Metal4. The inner ends of the upper
# track reach the leads of the devices on the centre line.
set twists {}
set twist_step 0.35
set twist_lower_end 0.2
set twist_inner 0.165
foreach entry $entries {
    if {[lindex $entry 0] ne "channel"} continue
    lassign $entry - channel order
    set present {}
    foreach key [array names span $channel,*] {
        lappend present [lindex [split $key ,] 1]
    }
    set listed {}
    foreach item $order {
        if {$item ni {below both above gap}} {
            lappend listed {*}[lsearch -all -inline -not -exact $item twist]
        }
    }
    foreach net $present {
        if {[info exists full_channel($net)] && $full_channel($net) eq $channel && $net ni $listed} {
            error "line $net has no track in $channel"
        }
    }
    set channel_tracks {}
    foreach item $order {
        if {$item in {below both above}} {
            set group {}
            foreach net $present {
                if {$net in $listed} continue
                set from [lsort $sides($channel,$net)]
                set kind [expr {[llength $from] == 2 ? "both" : [lindex $from 0]}]
                if {$kind eq $item} {
                    lappend group [list $net {*}[segment $channel $net]]
                }
            }
            set first [llength $channel_tracks]
            foreach piece [lsort -real -index 1 [lsort -index 0 $group]] {
                lassign $piece net a b
                set placed 0
                for {set t $first} {$t < [llength $channel_tracks]} {incr t} {
                    if {[fits_track [lindex $channel_tracks $t] $a $b]} {
                        lset channel_tracks $t [concat [lindex $channel_tracks $t] [list $piece]]
                        set placed 1
                        break
                    }
                }
                if {!$placed} { lappend channel_tracks [list $piece] }
            }
            continue
        }
        set pieces {}
        if {$item eq "gap"} {
            lappend channel_tracks {}
            continue
        }
        if {[lindex $item 0] eq "twist"} {
            set lower [lindex $item 1]
            set upper [lindex $item end]
            if {[lindex $item 2] ne "gap"} {
                error "twisted pair $lower $upper in $channel needs a gap between its tracks"
            }
            lassign [segment $channel $lower] a1 a2
            lassign [segment $channel $upper] b1 b2
            if {$a1 > $centre - 0.6 || $b2 < $centre + 0.9} {
                error "$lower and $upper in $channel do not cross the centre line"
            }
            set t [llength $channel_tracks]
            lappend twists [list $channel $t [expr {$t + 2}] $lower $upper]
            set lower_track [list [list $lower $a1 [expr {$centre - $twist_lower_end}]] \
                [list $upper [expr {$centre + $twist_lower_end}] $b2]]
            set upper_track [list [list $upper $b1 [expr {$centre - $twist_inner}]] \
                [list $lower [expr {$centre + $twist_inner}] $a2]]
            lappend channel_tracks $lower_track {} $upper_track
            continue
        }
        foreach net $item {
            if {$net ni $present && !($net in $supplies || [info exists full_channel($net)])} {
                error "$net is listed in $channel but has no terminal there"
            }
            if {$net ni $present} {
                set span($channel,$net) [list 0.0 $pitch]
                set sides($channel,$net) {}
            }
            lassign [segment $channel $net] a b
            if {![fits_track $pieces $a $b]} {
                error "$item overlap on one track of $channel"
            }
            lappend pieces [list $net $a $b]
        }
        lappend channel_tracks $pieces
    }
    foreach net $present {
        set found 0
        foreach track $channel_tracks {
            foreach piece $track {
                if {[lindex $piece 0] eq $net} { set found 1 }
            }
        }
        if {!$found} { error "$net has no track in $channel" }
    }
    set tracks($channel) $channel_tracks
}

# ---- heights ----

# track centres of each channel, and each row's reference line: the diffusion edge that
# faces the row's own diffusion channel
array set track_y {}
array set row_reference {}
set y 0.0
foreach entry $entries {
    switch -- [lindex $entry 0] {
        channel {
            set channel [lindex $entry 1]
            set centres {}
            set previous_width ""
            set y [expr {$y + $channel_margin}]
            foreach track $tracks($channel) {
                set width 0.2
                foreach piece $track {
                    set width [expr {max($width, [width_of [lindex $piece 0]])}]
                }
                if {$previous_width ne ""} {
                    set y [expr {$y + ($previous_width + $width) / 2.0 + 0.3}]
                } else {
                    set y [expr {$y + $width / 2.0 - 0.1}]
                }
                lappend centres [grid $y]
                set previous_width $width
            }
            if {$previous_width ne ""} {
                set y [expr {$y + $previous_width / 2.0 - 0.1}]
            }
            set y [expr {$y + $channel_margin}]
            set track_y($channel) $centres
        }
        row {
            lassign $entry - name kind side
            set low 1e9
            set high -1e9
            foreach device $row_x($name) {
                set geometry $device_geometry([lindex $device 1])
                lassign [dict get $geometry diffusion] - d1 - d2
                lassign [dict get $geometry extent] - e1 - e2
                set shift [expr {$side eq "down" ? -$d2 : -$d1}]
                set low [expr {min($low, $e1 + $shift)}]
                set high [expr {max($high, $e2 + $shift)}]
            }
            set reference [expr {$y - $low}]
            set row_reference($name) [list $reference $low $high]
            set y [expr {$reference + $high}]
        }
        capacitors {
            set cap_bottom [expr {$y + 0.6}]
            set y [expr {$cap_bottom + $cap_size + 0.6}]
        }
    }
}
set column_top [grid [expr {$y + 0.2}]]

# track of net in channel, or with x the track of its piece nearest x
proc track_of {channel net {x ""}} {
    global tracks track_y
    set t 0
    set best ""
    foreach track $tracks($channel) {
        foreach piece $track {
            if {[lindex $piece 0] ne $net} continue
            if {$x eq ""} {
                return [list [lindex $track_y($channel) $t] $t]
            }
            lassign $piece - a b
            set distance [expr {max($a - $x, $x - $b, 0.0)}]
            if {$best eq "" || $distance < [lindex $best 0]} {
                set best [list $distance [lindex $track_y($channel) $t] $t]
            }
        }
        incr t
    }
    if {$best ne ""} {
        return [lrange $best 1 2]
    }
    error "$net has no track in $channel"
}

# ---- Metal3 verticals ----

# verticals: net x y1 y2 width; the supply rails come first
set verticals [list \
    [list VSS $rail_inset 0.0 $column_top 0.3] \
    [list VDD [expr {$pitch - $rail_inset}] 0.0 $column_top 0.3]]

# no other Metal3 near a crossing of a twisted pair
foreach twist $twists {
    lassign $twist channel t t_high lower upper
    set y_low [lindex $track_y($channel) $t]
    set y_high [lindex $track_y($channel) $t_high]
    lappend verticals [list $lower $centre [expr {$y_low - 0.15}] [expr {$y_high + 0.15}] 1.3 keepout]
}

proc vertical_fits {net x y1 y2} {
    global verticals pitch edge_clear
    if {$x < $edge_clear || $x > $pitch - $edge_clear} { return 0 }
    foreach vertical $verticals {
        lassign $vertical other vx vy1 vy2 vw
        if {$other eq $net} continue
        if {abs($x - $vx) < 0.1 + $vw / 2.0 + 0.25 && $y1 < $vy2 + 0.25 && $y2 > $vy1 - 0.25} {
            return 0
        }
    }
    return 1
}

# a net's piece on a track may grow to reach x unless a neighbour on the track is in the way
proc reach {channel net x} {
    global tracks
    lassign [track_of $channel $net $x] y t
    set track [lindex $tracks($channel) $t]
    set others {}
    foreach piece $track {
        if {[lindex $piece 0] eq $net} {
            lassign $piece - a b
        } else {
            lappend others $piece
        }
    }
    if {$x - 0.15 >= $a && $x + 0.15 <= $b} {
        return [list $t $track]
    }
    if {$x - 0.15 < $a} {
        set grown [list [expr {$x - 0.15}] $a]
        set a [lindex $grown 0]
    } else {
        set grown [list $b [expr {$x + 0.15}]]
        set b [lindex $grown 1]
    }
    if {![fits_track $others {*}$grown]} { return "" }
    return [list $t [concat $others [list [list $net $a $b]]]]
}

array set net_channels {}
foreach channel [array names tracks] {
    foreach track $tracks($channel) {
        foreach piece $track {
            lappend net_channels([lindex $piece 0]) $channel
        }
    }
}

proc link_span {net channels {x ""}} {
    global column_top
    set ends {}
    foreach channel $channels {
        lappend ends [lindex [track_of $channel $net $x] 0]
    }
    if {$net eq "DOUT" && [lindex $channels 0] eq "out_nodes"} { lappend ends 0.0 }
    if {$net eq "BL"} { lappend ends $column_top }
    set ends [lsort -real $ends]
    set y1 [expr {[lindex $ends 0] - 0.15}]
    set y2 [expr {[lindex $ends end] + 0.15}]
    if {$net eq "DOUT"} { set y1 [expr {min($y1, 0.0)}] }
    if {$net eq "BL"} { set y2 $column_top }
    set short [expr {0.8 - ($y2 - $y1)}]
    if {$short > 0} {
        set y1 [expr {$y1 - $short / 2.0}]
        set y2 [expr {$y2 + $short / 2.0}]
    }
    return [list $y1 $y2]
}

# Metal3 places fixed in advance, and nets that take a mirrored pair of Metal3 pieces. The
# phase lines cross the core near the column's edges, away from the sense nodes' Metal3.
array set link_x {}
set drops {}
set twin_links {CAN PREIB}
set link_x(SAE) [expr {$centre - 6.5}]
set link_x(CAN) [expr {$centre - 5.0}]
set link_x(PREIB) [expr {$centre - 5.0}]

proc link_candidates {net channels} {
    global forced_x link_x terminals centre
    if {[info exists forced_x($net)]} {
        return [list $forced_x($net)]
    }
    if {[info exists link_x($net)]} {
        return [list $link_x($net)]
    }
    set xs {}
    foreach terminal $terminals {
        lassign $terminal tnet channel from x
        if {$tnet eq $net && $channel in $channels && ![is_full $channel $net]} { lappend xs $x }
    }
    if {[llength $xs] == 0} { set xs [list $centre] }
    set middle [median $xs]
    set candidates {}
    foreach x $xs { lappend candidates [list $x [expr {abs($x - $middle)}]] }
    for {set step 1} {$step < 72} {incr step} {
        foreach sign {-1 1} {
            set x [expr {$middle + $sign * $step * 0.25}]
            lappend candidates [list $x [expr {abs($x - $middle) + 0.01}]]
        }
    }
    return [lmap candidate [lsort -real -index 1 $candidates] {lindex $candidate 0}]
}

# Draws one Metal3 piece of net at x if it fits and every track piece can reach it
proc try_link {net channels x} {
    global verticals drops tracks
    lassign [link_span $net $channels $x] y1 y2
    if {![vertical_fits $net $x $y1 $y2]} { return 0 }
    set updates {}
    foreach channel $channels {
        if {[is_full $channel $net]} continue
        set update [reach $channel $net $x]
        if {$update eq ""} { return 0 }
        lappend updates $channel $update
    }
    foreach {channel update} $updates {
        lassign $update t track
        lset tracks($channel) $t $track
    }
    lappend verticals [list $net $x $y1 $y2 0.2]
    foreach channel $channels {
        lappend drops [list $net $x [lindex [track_of $channel $net $x] 0]]
    }
    return 1
}

# Finds a place for one Metal3 piece of net joining channels, and draws its pieces out to it.
# With a partner, the partner's piece goes to the mirror image of the same place.
proc place_link {net channels {partner ""} {partner_channels {}}} {
    global verticals drops tracks pitch centre
    foreach x [link_candidates $net $channels] {
        set x [grid $x]
        if {$partner ne "" && $x > $centre - 0.3} continue
        set saved [list [array get tracks] $verticals $drops]
        if {![try_link $net $channels $x]} continue
        if {$partner eq ""} { return 1 }
        if {[try_link $partner $partner_channels [grid [expr {$pitch - $x}]]]} { return 1 }
        lassign $saved state verticals drops
        array set tracks $state
    }
    return 0
}

proc channels_of {net} {
    global net_channels
    return [lsort -command {apply {{a b} {
        expr {[lindex $::track_y($a) 0] < [lindex $::track_y($b) 0] ? -1 : 1}}}} $net_channels($net)]
}

array set partner {}
foreach {left right} $mirror_pairs {
    set partner($left) $right
}
foreach net $twin_links {
    set partner($net) $net
}

set pending {}
foreach net [array names net_channels] {
    if {$net in $supplies || $net in [lmap {a b} $mirror_pairs {set b}]} continue
    set channels [channels_of $net]
    if {[llength $channels] < 2 && ![info exists forced_x($net)] && $net ni {DOUT BL}} continue
    lassign [link_span $net $channels] y1 y2
    set priority [expr {$y2 - $y1}]
    if {[info exists forced_x($net)] || [info exists link_x($net)]} { set priority 1e6 }
    if {[info exists partner($net)]} { set priority [expr {$priority + 1e5}] }
    lappend pending [list $net $channels $priority]
}

# A net that finds no single place is joined channel to channel
foreach item [lsort -real -decreasing -index 2 [lsort -index 0 $pending]] {
    lassign $item net channels
    if {[info exists partner($net)]} {
        if {[info exists forced_x($partner($net))]} {
            set other $partner($net)
            if {[place_link $net $channels] && [place_link $other [channels_of $other]]} continue
        } elseif {[place_link $net $channels $partner($net) [channels_of $partner($net)]]} continue
        error "no mirrored place for the Metal3 of $net"
    }
    if {[place_link $net $channels]} continue
    if {[llength $channels] < 2} {
        error "no place for the Metal3 of $net"
    }
    for {set i 1} {$i < [llength $channels]} {incr i} {
        if {![place_link $net [lrange $channels $i-1 $i]]} {
            error "no place for the Metal3 of $net between [join [lrange $channels $i-1 $i] { and }]"
        }
    }
}

# ---- column cell ----

load sa_array_column
box values 0 0 0 0

# devices, their Metal1 run out to the track and the via
proc lead {net x box track_y} {
    lassign $box b1 b2 b3 b4
    set y1 [expr {min($b2, $track_y - 0.15)}]
    set y2 [expr {max($b4, $track_y + 0.15)}]
    rect metal1 $b1 $y1 $b3 $y2 $net
    square via1 $x $track_y 0.1 $net
}

foreach entry $entries {
    if {[lindex $entry 0] ne "row"} continue
    lassign $entry - name kind side
    lassign $row_reference($name) reference low high
    set i [lsearch -exact -index 1 $entries $name]
    set below_channel [lindex [lindex $entries $i-1] 1]
    set above_channel [lindex [lindex $entries $i+1] 1]
    if {$side eq "down"} {
        set gate_channel $below_channel
        set diffusion_channel $above_channel
    } else {
        set gate_channel $above_channel
        set diffusion_channel $below_channel
    }
    foreach device $row_x($name) {
        lassign $device instance cell origin left right gate
        set geometry $device_geometry($cell)
        lassign [dict get $geometry diffusion] - d1 - d2
        set centre_y [expr {$reference - ($side eq "down" ? $d2 : $d1)}]
        getcell $cell child 0 0 parent [grid $origin]um [grid $centre_y]um
        identify $instance
        foreach {net group channel} [list $left left $diffusion_channel $right right $diffusion_channel \
                $gate gate $gate_channel] {
            lassign [dict get $geometry $group] b1 b2 b3 b4
            set box [list [expr {$origin + $b1}] [expr {$centre_y + $b2}] \
                [expr {$origin + $b3}] [expr {$centre_y + $b4}]]
            if {$group eq "gate"} {
                # the contact's Metal1 is widened to a lead of 0.26 um
                set box [list [expr {$origin - 0.13}] [lindex $box 1] [expr {$origin + 0.13}] [lindex $box 3]]
            }
            lappend shapes [list metal1 $net {*}$box]
            set x [expr {($b1 + $b3) / 2.0 + $origin}]
            lead $net $x $box [lindex [track_of $channel $net $x] 0]
        }
    }

    # ties at the row's ends, on the diffusion side
    set supply [tie_side $kind]
    set track [lindex [track_of $diffusion_channel $supply] 0]
    if {$side eq "down"} {
        set t2 $reference
        set t1 [expr {$reference - 0.6}]
    } else {
        set t1 $reference
        set t2 [expr {$reference + 0.6}]
    }
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    set implant [expr {$kind eq "n" ? "psd" : "nsd"}]
    foreach x [list $tie_x [expr {$pitch - $tie_x}]] {
        rect $implant [expr {$x - 0.22}] $t1 [expr {$x + 0.22}] $t2
        rect $contact [expr {$x - 0.15}] [expr {$t1 + 0.07}] [expr {$x + 0.15}] [expr {$t2 - 0.07}]
        lead $supply $x [list [expr {$x - 0.15}] [expr {$t1 + 0.07}] [expr {$x + 0.15}] [expr {$t2 - 0.07}]] $track
    }

    # one well along the whole row, so that wells join from column to column
    if {$kind eq "p"} {
        rect nwell 0.0 [expr {$reference + $low - 0.35}] $pitch [expr {$reference + $high + 0.35}]
    }
}

# Metal2 tracks
foreach channel [array names tracks] {
    set t 0
    foreach track $tracks($channel) {
        set y [lindex $track_y($channel) $t]
        foreach piece $track {
            lassign $piece net a b
            set half [expr {[width_of $net] / 2.0}]
            rect metal2 $a [expr {$y - $half}] $b [expr {$y + $half}] $net
        }
        incr t
    }
}

# Metal3 verticals and their vias onto the tracks
foreach vertical $verticals {
    lassign $vertical net x y1 y2 width keepout
    if {$keepout ne ""} continue
    rect metal3 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 $net
}
foreach drop $drops {
    lassign $drop net x y
    square via2 $x $y 0.1 $net
}

# crossings of the twisted pairs: the lower net steps up on Metal3, the upper steps down on
# Metal4 along the mirror image of the same path
foreach twist $twists {
    lassign $twist channel t t_high lower upper
    set y_low [lindex $track_y($channel) $t]
    set y_high [lindex $track_y($channel) $t_high]
    set y_mid [expr {($y_low + $y_high) / 2.0}]
    set x_left [expr {$centre - $twist_step}]
    set x_right [expr {$centre + $twist_step}]
    square via2 $x_left $y_low 0.1 $lower
    square via2 $x_right $y_high 0.1 $lower
    set a [expr {$x_left - 0.1}]
    set b [expr {$x_right + 0.1}]
    rect metal3 $a [expr {$y_low - 0.15}] [expr {$a + 0.2}] [expr {$y_mid + 0.1}] $lower
    rect metal3 $a [expr {$y_mid - 0.1}] $b [expr {$y_mid + 0.1}] $lower
    rect metal3 [expr {$b - 0.2}] [expr {$y_mid - 0.1}] $b [expr {$y_high + 0.15}] $lower
    foreach {x y} [list $x_left $y_high $x_right $y_low] {
        square via2 $x $y 0.1 $upper
        rect metal3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}] $upper
        square via3 $x $y 0.1 $upper
    }
    set a [expr {$x_left - 0.15}]
    set b [expr {$x_right + 0.15}]
    rect metal4 $a [expr {$y_mid - 0.15}] [expr {$a + 0.3}] [expr {$y_high + 0.15}]
    rect metal4 $a [expr {$y_mid - 0.15}] $b [expr {$y_mid + 0.15}]
    rect metal4 [expr {$b - 0.3}] [expr {$y_low - 0.15}] $b [expr {$y_mid + 0.15}]
}

foreach channel [array names tracks] {
    foreach supply $supplies {
        if {[catch {track_of $channel $supply} found]} continue
        set x [expr {$supply eq "VSS" ? $rail_inset : $pitch - $rail_inset}]
        square via2 $x [lindex $found 0] 0.1 $supply
    }
}

# ---- offset-storage capacitors ----

set cap [cap_cell 5.1 5.1]
load sa_array_column
foreach name {XCB XCR} {
    getcell $cap child 0 0 parent [grid $cap_x($name)]um [grid [expr {$cap_bottom + $cap_size / 2.0}]]um
    identify $name
}

# Via2, Via3 and Via4 stacked on the track, with Metal3 and Metal4 pads of legal area
proc stack {x y} {
    square via4 $x $y 0.1
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    square via3 $x $y 0.1
}

# bottom plates: a Metal5 tab up from the plate to the stack on the switches' track
set cap_top [expr {$cap_bottom + $cap_size}]
foreach {net name} {BLS XCB RFS XCR} {
    set x $forced_x($net)
    set y [lindex [track_of switch_nodes $net] 0]
    rect metal5 [expr {$x - 0.2}] [expr {$cap_top - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    stack $x $y
}

# top plates: a TopMetal1 lead down to TopVia1 beside the stack on the inputs' track
foreach {net name} {IN XCB INB XCR} {
    set x $forced_x($net)
    set y [lindex [track_of input_nodes $net] 0]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.22}] [expr {$x + 0.82}] [expr {$cap_bottom + 1.2}]
    square via5 $x [expr {$y + 0.6}] 0.31
    rect metal5 [expr {$x - 0.31}] [expr {$y - 0.2}] [expr {$x + 0.31}] [expr {$y + 0.91}]
    stack $x $y
}

# ---- spacing check ----

# Pieces of different nets on one metal must keep the layer's space, and no local piece may
# reach the column's edge, where the next column's would touch it
set space {metal1 0.18 metal2 0.21 metal3 0.21 via1 0.18 via2 0.18}
set problems {}
foreach {layer least} $space {
    set pieces [lsearch -all -inline -index 0 $shapes $layer]
    set count [llength $pieces]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $pieces $i] - net a1 b1 a2 b2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $pieces $j] - other c1 d1 c2 d2
            if {$net eq $other} continue
            set dx [expr {max($c1 - $a2, $a1 - $c2)}]
            set dy [expr {max($d1 - $b2, $b1 - $d2)}]
            if {$dx < $least - 0.001 && $dy < $least - 0.001} {
                lappend problems "$layer $net and $other near [grid $a1] [grid $b1]"
            }
        }
    }
}
foreach piece [lsearch -all -inline -index 0 $shapes metal2] {
    lassign $piece - net a1 b1 a2 b2
    if {($a1 < 0.15 || $a2 > $pitch - 0.15) && !($a1 <= 0.0 && $a2 >= $pitch)} {
        lappend problems "metal2 $net reaches the column's edge"
    }
}
if {[llength $problems]} {
    error "spacing: [join [lrange $problems 0 9] {; }] ([llength $problems] in all)"
}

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

proc vertical_of {net} {
    global verticals
    foreach vertical $verticals {
        if {[lindex $vertical 0] eq $net && [lindex $vertical 5] eq ""} {
            return $vertical
        }
    }
}

for {set column 0} {$column < $columns} {incr column} {
    set x0 [expr {$column * $pitch}]
    lassign [vertical_of BL] - x
    pin BL$column metal3 [expr {$x0 + $x}] [expr {$column_top - 0.1}] [port_index BL$column]
    lassign [vertical_of DOUT] - x
    pin DOUT$column metal3 [expr {$x0 + $x}] 0.1 [port_index DOUT$column]
    foreach {net channel} {BLS switch_nodes RFS switch_nodes OUT core_nodes OUTB core_nodes} {
        lassign [vertical_of $net] - x
        pin $net$column metal3 [expr {$x0 + $x}] [lindex [track_of $channel $net $x] 0] ""
    }
}

foreach {net channel} $full_lines {
    pin $net metal2 0.1 [lindex [track_of $channel $net] 0] [port_index $net]
}
pin VSS metal3 $rail_inset 0.2 [port_index VSS]
pin VDD metal3 [expr {$pitch - $rail_inset}] 0.2 [port_index VDD]

# The far end of VREF is labelled for probes, but without wire resistance it is one node
# with VREF and the port's name wins
pin VREF_FAR metal2 [expr {$columns * $pitch - 0.1}] [lindex [track_of switch_nodes VREF] 0] ""

save sa_array

# GDS for the picture; signoff writes its own from the .mag
gds write sa_array.gds

puts "sa_array: pitch $pitch um, height $column_top um"
foreach channel [lsort [array names tracks]] {
    lappend counts $channel [llength $tracks($channel)]
}
puts "sa_array: tracks $counts"
puts "sa_array: area [format %.1f [expr {$columns * $pitch * $column_top}]] um2"
