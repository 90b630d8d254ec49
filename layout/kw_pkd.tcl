# kw_pkd layout

set out build/layout
file mkdir $out
cellname delete kw_pkd
load kw_pkd -silent
snap internal
units microns

# Place a generated device and note where its pins are
set pins [dict create]
proc place {name type x y args} {
    global pins
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set def [instance list celldef $name]
    switch -glob $type {
        *mos {set labels {D G S B}}
        default {set labels {C1 C2}}
    }
    load $def
    select top cell
    foreach label $labels {
        findlabel $label
        lassign [box values] lx ly
        dict set pins $name $label [list [expr {$cx + $lx}] [expr {$cy + $ly}]]
    }
    load kw_pkd
    return [list $x0 $y0 $x1 $y1]
}

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Vertical metal2 wire ending on a via2 to the track at yt
proc drop {x y yt {start 0.0}} {
    set h 0.1
    if {$yt < $y} {
        set lo [expr {$yt - 0.2}]; set hi [expr {$y + $start}]
    } else {
        set lo [expr {$y - $start}]; set hi [expr {$yt + 0.2}]
    }
    rect metal2 [expr {$x - $h}] $lo [expr {$x + $h}] $hi
    rect via2 [expr {$x - $h}] [expr {$yt - $h}] [expr {$x + $h}] [expr {$yt + $h}]
}

# Source and drain: via2 on the device's strip, metal4 down to the track, so the
# wire clears the gate's lower contact. Narrow devices get more metal1 below the
# strip for the minimum area.
proc drop4 {x y yt {extend 0}} {
    if {$extend} {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.35}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal4 [expr {$x - 0.1}] [expr {$yt - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
}

# Tracks: one metal3 line for each net in each channel
set spans [dict create]
proc tap {channel net x} {
    global spans
    if {[dict exists $spans $channel $net]} {
        lassign [dict get $spans $channel $net] lo hi
        dict set spans $channel $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set spans $channel $net [list $x $x]
    }
}

# Supply tracks are 1 um wide and keep 0.5 um to their neighbours, clear of the
# 0.24 um spacing that wide Metal3 needs. HOLD's tracks have only VSS and BUF beside
# them, because a few fF to D or VIV move the held value by about 1 mV.
# P, the current-mode output, sets the loop's second pole at 75 nA of charge: its
# track lies next to the row, so its drops are short and cross no supply track, with
# an empty slot (GAPn: a place with no track) beside it in both channels, and its
# riser comes first. PD1 and D stay deep, where no drop of HOLD crosses them, and Q
# and NB keep away from PD1, P and NA.
set lower_nets {P GAP1 VSS HOLD BUF VDDM VDDX VDDG PD1 GAP2 D EN_N Q X1 ENS NA ITAIL TAIL ILIM BT BNA RM PD_RST_N NB VM VC X2}
set upper_nets {P GAP3 EN NA EN_N NB ITAIL ILIM VIV TAIL VC Q VM PD_RST PD_RST_N BNA BUF HOLD}
set wide_nets {VSS VDDM VDDX VDDG}
proc track_width {net} {
    global wide_nets
    if {[lsearch $wide_nets $net] >= 0} {return 1.0}
    return 0.3
}
set lower_y [dict create]
set edge -0.85
foreach net $lower_nets {
    set w [track_width $net]
    dict set lower_y $net [expr {$edge - $w / 2.0}]
    set edge [expr {$edge - $w - 0.5}]
}
proc track_y {channel net} {
    global lower_y upper_nets upper_base
    if {$channel eq "lower"} {
        return [dict get $lower_y $net]
    }
    return [expr {$upper_base + 0.8 * [lsearch $upper_nets $net]}]
}

# Devices by well, left to right: name, W, L, drain gate source. Multi-finger devices
# are drawn as single-finger units in parallel.
# MPQ2's units are 1.97 and 1.98 um, 3.95 um together on the 10 nm grid. The sinks and
# cascodes on D, PD1, P and Q open the nMOS group, next to the risers, so those nets
# stay short.
set groups {
    VDDM {
        MENP 0.3 0.5 {EN_N EN VDDM}
        MSW1A 6 0.5 {VDDX EN_N VDDM}
        MSW2A 6 0.5 {VDDG EN_N VDDX}
        MSW1B 6 0.5 {VDDX EN_N VDDM}
        MSW2B 6 0.5 {VDDG EN_N VDDX}
        MSW1C 6 0.5 {VDDX EN_N VDDM}
        MSW2C 6 0.5 {VDDG EN_N VDDX}
        MSW1D 6 0.5 {VDDX EN_N VDDM}
        MSW2D 6 0.5 {VDDG EN_N VDDX}
        MSW1E 6 0.5 {VDDX EN_N VDDM}
        MSW2E 6 0.5 {VDDG EN_N VDDX}
        MSW1F 6 0.5 {VDDX EN_N VDDM}
        MSW2F 6 0.5 {VDDG EN_N VDDX}
        MSW1G 6 0.5 {VDDX EN_N VDDM}
        MSW2G 6 0.5 {VDDG EN_N VDDX}
        MSW1H 6 0.5 {VDDX EN_N VDDM}
        MSW2H 6 0.5 {VDDG EN_N VDDX}
    }
    VDDG {
        MPT1 4 1 {TAIL ITAIL VDDG}
        MPT0 4 1 {ITAIL ITAIL VDDG}
        MPL0 4 1 {ILIM ILIM VDDG}
        MPV 0.5 1 {VC ILIM VDDG}
        MPB 0.3 2 {BT ILIM VDDG}
    }
    TAIL {
        DUM1 2 0.13 {TAIL TAIL TAIL}
        MIVA 2 0.13 {NA VIV TAIL}
        MIHA 2 0.13 {NB HOLD TAIL}
        MIHB 2 0.13 {NB HOLD TAIL}
        MIVB 2 0.13 {NA VIV TAIL}
        DUM2 2 0.13 {TAIL TAIL TAIL}
    }
    BT {
        MB1 2 0.5 {BNA HOLD BT}
        MB2 2 0.5 {BUF BUF BT}
    }
    VDDG {
        MIRP 0.3 0.13 {PD_RST_N PD_RST VDDG}
        MPQ 2 0.3 {Q Q VDDG}
        MPQ2A 1.97 0.3 {P Q VDDG}
        MPQ2B 1.98 0.3 {P Q VDDG}
        MPOFF 0.3 0.13 {P PD_RST_N VDDG}
        MPD1 0.3 0.3 {PD1 P VDDG}
        MPD2 0.3 0.4 {P P PD1}
        MCH 0.45 0.3 {D P VDDG}
        MCH2 0.27 0.24 {HOLD P D}
    }
    RISERS {}
    VSS {
        MDB 0.46 1.3 {D VM VSS}
        MSP 0.3 1.3 {PD1 VM VSS}
        MNC2A 1 0.5 {P VC X2}
        MNC2B 1 0.5 {P VC X2}
        MNC1 1 0.5 {Q VC X1}
        MNA 1.5 0.5 {NA NA VSS}
        MNA2 1.5 0.5 {X1 NA VSS}
        MNB2A 1.5 0.5 {X2 NB VSS}
        MNB 1.5 0.5 {NB NB VSS}
        MNB2B 1.5 0.5 {X2 NB VSS}
        MNV1 0.5 1 {VC VC VM}
        MNV2 0.5 1 {VM VM VSS}
        MENN 0.15 0.13 {EN_N EN ENS}
        MENN2 0.15 0.13 {ENS EN VSS}
        MIRN 0.15 0.13 {PD_RST_N PD_RST VSS}
        MBNA 1 1 {BNA BNA VSS}
        MBNB 1 1 {BUF BNA VSS}
        MRK 0.3 1 {RM PD_RST_N BUF}
        MR2 0.3 0.5 {RM PD_RST VSS}
        MR1 0.3 0.5 {HOLD PD_RST RM}
    }
}

# Transistor row: each well apart from the next by at least 3 um, the input pair's
# units in common centroid between two dummies
set x 2.0
set row_top 0
foreach {bulk list} $groups {
    # Leave room for the risers between the pMOS and the nMOS, where most nets meet
    if {$bulk eq "RISERS"} {
        set riser_x [expr {$x - 1.0}]
        set x [expr {$x + 0.8 * [llength $upper_nets] + 2.0}]
        continue
    }
    if {$bulk eq "VSS"} {set type sg13_lv_nmos} {set type sg13_lv_pmos}
    foreach {name w l nets} $list {
        # Short or narrow devices: no ring, whose implant crowds the gate end, and a
        # well or substrate tie of their own beside them
        set short [expr {$l < 0.5 || $w < 1}]
        if {$short} {set x [expr {$x + 1.6}]}
        if {$short} {set options {guard 0 topc 1 botc 0 viagate 0}} {set options {guard 1}}
        lassign [place $name $type $x 2.0 w $w l $l nf 1 {*}$options] x0 y0 x1 y1
        lassign [dict get $pins $name G] gx gy
        if {$short} {
            # Gate contact up on metal1 to a via clear of the drain and source straps
            rect metal1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] [expr {$gy + 0.7}]
            rect via1 [expr {$gx - 0.1}] [expr {$gy + 0.4}] [expr {$gx + 0.1}] [expr {$gy + 0.6}]
            dict set pins $name G [list $gx [expr {$gy + 0.5}]]
        } else {
            # Give the unused lower gate contact its minimum metal2 area
            set bottom [expr {$y0 + $y1 - $gy}]
            rect metal2 [expr {$gx - 0.14}] [expr {$bottom - 0.5}] [expr {$gx + 0.14}] $bottom
        }
        set row_top [expr {max($row_top, $y1)}]
        lassign $nets d g s
        foreach pin {D S} net [list $d $s] {
            lassign [dict get $pins $name $pin] px py
            drop4 $px $py [track_y lower $net] $short
            tap lower $net $px
        }
        set gate($name) [concat [dict get $pins $name G] $g]
        set cy [expr {($y0 + $y1) / 2.0}]
        if {$short} {
            # Tie beside the device: an n-tap in a well stretched over it for the pMOS,
            # a p-tap for the nMOS
            if {$bulk eq "VSS"} {
                rect psd [expr {$x0 - 1.3}] [expr {$cy - 0.3}] [expr {$x0 - 0.7}] [expr {$cy + 0.3}]
                rect psc [expr {$x0 - 1.2}] [expr {$cy - 0.2}] [expr {$x0 - 0.8}] [expr {$cy + 0.2}]
            } else {
                rect nwell [expr {$x0 - 1.6}] [expr {min($y0, $cy - 0.6)}] $x1 [expr {max($y1, $cy + 0.6)}]
                rect nsc [expr {$x0 - 1.2}] [expr {$cy - 0.2}] [expr {$x0 - 0.8}] [expr {$cy + 0.2}]
            }
            rect via1 [expr {$x0 - 1.1}] [expr {$cy - 0.1}] [expr {$x0 - 0.9}] [expr {$cy + 0.1}]
            drop [expr {$x0 - 1.0}] $cy [track_y lower $bulk] 0.2
            tap lower $bulk [expr {$x0 - 1.0}]
        } else {
            # Bulk: a pad on the ring's left side
            lassign [dict get $pins $name B] bx by
            set rx [expr {$x0 + 0.31 + 0.15}]
            rect metal1 [expr {$rx - 0.45}] [expr {$by + 0.6}] [expr {$rx + 0.08}] [expr {$by + 1.1}]
            rect via1 [expr {$rx - 0.37}] [expr {$by + 0.75}] [expr {$rx - 0.17}] [expr {$by + 0.95}]
            drop [expr {$rx - 0.27}] [expr {$by + 0.85}] [track_y lower $bulk] 0.2
            tap lower $bulk [expr {$rx - 0.27}]
        }
        set x [expr {$x1 + 1.2}]
    }
    set x [expr {$x + 3.0}]
}

# Gates to the upper channel
set upper_base [expr {$row_top + 1.5}]
foreach name [array names gate] {
    lassign $gate($name) gx gy net
    drop $gx $gy [track_y upper $net] 0.15
    tap upper $net $gx
}

# Risers join the nets that have a track in both channels
set cap_x [expr {$x + 4.0}]
set x $riser_x
foreach net $upper_nets {
    if {[lsearch $lower_nets $net] < 0} continue
    drop $x [track_y lower $net] [track_y upper $net] 0.2
    rect via2 [expr {$x - 0.1}] [expr {[track_y lower $net] - 0.1}] [expr {$x + 0.1}] [expr {[track_y lower $net] + 0.1}]
    tap lower $net $x
    tap upper $net $x
    set x [expr {$x + 0.8}]
}

# C_H and the buffer's C_B beside the rectifier end of the row: MIM top plate to
# HOLD or BUF through a Metal5 island, bottom plate to VSS
foreach {name size net x} [list CH 26 HOLD $cap_x CB 5 BUF [expr {$cap_x + 34.0}]] {
    place $name cap_cmim $x 4.0 w $size l $size
    lassign [dict get $pins $name C1] tx ty
    set half [expr {$size / 2.0}]
    set island_x [expr {$tx + $half + 0.6 + 2.0}]
    rect metal6 [expr {$tx - 1.0}] [expr {$ty - 1.0}] [expr {$island_x + 1.0}] [expr {$ty + 1.0}]
    rect metal5 [expr {$island_x - 0.8}] [expr {$ty - 0.8}] [expr {$island_x + 0.8}] [expr {$ty + 0.8}]
    rect via5 [expr {$island_x - 0.4}] [expr {$ty - 0.4}] [expr {$island_x + 0.4}] [expr {$ty + 0.4}]
    foreach {px py pnet} [list $island_x $ty $net [expr {$tx - $half - 0.1}] $ty VSS] {
        rect metal5 [expr {$px - 0.3}] [expr {$py - 0.3}] [expr {$px + 0.3}] [expr {$py + 0.3}]
        rect via4 [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$py + 0.15}]
        rect metal4 [expr {$px - 0.3}] [expr {$py - 1.5}] [expr {$px + 0.3}] [expr {$py + 0.3}]
        rect via3 [expr {$px - 0.15}] [expr {$py - 1.35}] [expr {$px + 0.15}] [expr {$py - 1.05}]
        rect metal3 [expr {$px - 0.3}] [expr {$py - 2.7}] [expr {$px + 0.3}] [expr {$py - 0.9}]
        rect via2 [expr {$px - 0.1}] [expr {$py - 2.5}] [expr {$px + 0.1}] [expr {$py - 2.3}]
        drop $px [expr {$py - 2.4}] [track_y lower $pnet] 0.2
        tap lower $pnet $px
    }
}

# Draw the tracks
foreach channel {lower upper} {
    dict for {net span} [dict get $spans $channel] {
        lassign $span lo hi
        set yt [track_y $channel $net]
        if {$channel eq "lower"} {set h [expr {[track_width $net] / 2.0}]} {set h 0.15}
        rect metal3 [expr {$lo - 0.15}] [expr {$yt - $h}] [expr {$hi + 0.15}] [expr {$yt + $h}]
    }
}

# Port labels on the tracks
set index 1
foreach {channel net} {upper VIV lower HOLD upper PD_RST lower ITAIL lower ILIM upper EN lower VDDM lower VSS} {
    lassign [dict get $spans $channel $net] lo hi
    set yt [track_y $channel $net]
    box ${lo}um [expr {$yt - 0.15}]um [expr {$lo + 0.3}]um [expr {$yt + 0.15}]um
    label $net c metal3
    port make $index
    incr index
}

select top cell
gds write $out/kw_pkd.gds
puts "kw_pkd written to $out"
quit -noprompt
