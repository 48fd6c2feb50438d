# Draws rules_tiny.mag and rules_tiny_nmos.mag in the current folder with the kit's generators
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       rules_tiny.tcl < /dev/null

units microns
load rules_tiny -force

# One nmos and one substrate tap
box values 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos nmos1 w 2.0 l 0.13 nf 2
box values 5 0 6 1
sg13g2::subconn_draw

# A wide Metal1 line with a neighbour 0.25 um away
box values -3 4 9 5
paint m1
box values -3 5.25 9 5.41
paint m1

foreach name [cellname list allcells] {
    if {[string match sg13_lv_nmos* $name]} {
        cellname rename $name rules_tiny_nmos
    }
}
writeall force
quit -noprompt
