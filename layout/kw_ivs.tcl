# kw_ivs layout

set out build/layout
file mkdir $out
cellname delete kw_ivs
load kw_ivs -silent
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
        rsil {set labels {R1 R2}}
        default {set labels {C1 C2}}
    }
    load $def
    select top cell
    foreach label $labels {
        findlabel $label
        lassign [box values] lx ly
        dict set pins $name $label [list [expr {$cx + $lx}] [expr {$cy + $ly}]]
    }
    load kw_ivs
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
# wire clears the gate's lower contact
proc drop4 {x y yt {extend 0}} {
    if {$extend} {rect metal2 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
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

set lower_nets {VSS VSNS VDDA A B VIV VZ ZC FM FOOT NB NC G X ISNK EN_N}
set upper_nets {VDDA EN EN_N ISNK NB NC G X}
proc track_y {channel net} {
    global lower_nets upper_nets upper_base
    if {$channel eq "lower"} {
        return [expr {-1.0 - 0.8 * [lsearch $lower_nets $net]}]
    }
    return [expr {$upper_base + 0.8 * [lsearch $upper_nets $net]}]
}

# Resistor array: R_G pair interdigitated with R_OUT and R_OUTZ, mirrored about its centre
set pitch 1.6
set half "AOZBZOAOZBZOAOZBZOAOZBZOAOZB"
set order "$half[string reverse $half]"
set seg_l [dict create A 72.726 B 72.726 O 72.784 Z 72.784]
set ends [dict create A {VDDA A} B {VSNS B} O {VIV VSS} Z {VZ VSS}]
set columns [dict create]
set x 8.0
set head_y 6.0
for {set i 0} {$i < [string length $order]} {incr i} {
    set r [string index $order $i]
    place seg$i rsil $x $head_y w 0.5 l [dict get $seg_l $r] nx 1 bar 0 guard 0
    dict lappend columns $r $i
    set x [expr {$x + $pitch}]
}
set array_right $x

# Link the segments of each resistor in series, alternating top and bottom
set link_tracks {A 0 B 1 O 2 Z 3}
set top_y 0
foreach r {A B O Z} {
    set segs [dict get $columns $r]
    set n [llength $segs]
    set k [dict get $link_tracks $r]
    for {set j 0} {$j < $n - 1} {incr j} {
        set s0 seg[lindex $segs $j]
        set s1 seg[lindex $segs [expr {$j + 1}]]
        if {$j % 2 == 0} {set pin R1} {set pin R2}
        lassign [dict get $pins $s0 $pin] xa ya
        lassign [dict get $pins $s1 $pin] xb yb
        if {$pin eq "R1"} {
            set yt [expr {$ya + 1.2 + 0.8 * $k}]
            set top_y [expr {max($top_y, $yt)}]
        } else {
            set yt [expr {$ya - 1.2 - 0.8 * $k}]
        }
        drop $xa $ya $yt
        drop $xb $yb $yt
        rect metal3 [expr {$xa - 0.15}] [expr {$yt - 0.15}] [expr {$xb + 0.15}] [expr {$yt + 0.15}]
    }
    # Bring both ends down to the lower channel
    lassign [dict get $ends $r] first last
    foreach seg [list [lindex $segs 0] [lindex $segs end]] net [list $first $last] {
        lassign [dict get $pins seg$seg R2] xs ys
        drop $xs $ys [track_y lower $net]
        tap lower $net $xs
    }
}

# Sense resistor: one wide rsil, 1 mA enters at the top and leaves at VSNS below
lassign [place RS rsil 1.0 $head_y w 4 l 113.28 nx 1 bar 0 guard 0] rx0 ry0 rx1 ry1
lassign [dict get $pins RS R1] xs ys
rect metal2 [expr {$xs - 1.9}] $ys [expr {$xs + 1.9}] [expr {$ys + 3.0}]
rect metal2 [expr {$xs + 1.9 - 4.0}] [expr {$ys + 2.0}] [expr {$xs + 1.9}] [expr {$ys + 3.0}]
set vdda_x [expr {$rx0 - 1.6}]
rect metal2 [expr {$vdda_x - 0.5}] [expr {$ys + 2.0}] [expr {$xs + 1.9}] [expr {$ys + 3.0}]
rect metal2 [expr {$vdda_x - 0.5}] [expr {[track_y lower VDDA] - 0.2}] [expr {$vdda_x + 0.5}] [expr {$ys + 3.0}]
rect via2 [expr {$vdda_x - 0.1}] [expr {[track_y lower VDDA] - 0.1}] [expr {$vdda_x + 0.1}] [expr {[track_y lower VDDA] + 0.1}]
tap lower VDDA $vdda_x
box [expr {$xs - 1.9}]um [expr {$ys + 2.0}]um [expr {$xs + 1.9}]um [expr {$ys + 3.0}]um
label VDDA c metal2
port make 1
lassign [dict get $pins RS R2] xs ys
rect metal2 [expr {$xs - 1.9}] [expr {[track_y lower VSNS] - 0.2}] [expr {$xs + 1.9}] $ys
rect via2 [expr {$xs - 0.1}] [expr {[track_y lower VSNS] - 0.1}] [expr {$xs + 0.1}] [expr {[track_y lower VSNS] + 0.1}]
tap lower VSNS $xs
box [expr {$xs - 1.9}]um [expr {$ys - 2.0}]um [expr {$xs + 1.9}]um [expr {$ys - 1.0}]um
label VSNS c metal2
port make 2

# Transistor row: pMOS on the left, common-centroid pair with dummies at its start
set pmos {
    DUM1 4 0.5 {VDDA VDDA VDDA}
    M1A  4 0.5 {G G A}
    M2A  4 0.5 {X G B}
    M2B  4 0.5 {X G B}
    M1B  4 0.5 {G G A}
    DUM2 4 0.5 {VDDA VDDA VDDA}
    M5   4 0.5 {VIV X A}
    MP0  10 4  {ISNK ISNK VDDA}
    MP1  4 4   {NC ISNK VDDA}
    MPZ  6 4   {VZ ISNK VDDA}
    MEP  0.5 0.13 {EN_N EN VDDA}
    MOFF1 0.5 3.3 {ISNK EN VDDA}
    MOFF2 0.5 0.13 {G EN VDDA}
    MOFF3 0.5 0.13 {X EN VDDA}
}
set nmos {
    MN0  2 2 {NB NB FOOT}
    MN1  2 2 {G NB FOOT}
    MN2  2 2 {X NB FOOT}
    MN0C 2 2 {NC NC NB}
    MNZ  3 2 {ZC NB FOOT}
    MNZC 3 2 {B NC ZC}
    MEN  0.5 0.13 {EN_N EN FOOT}
    MOFF4 0.5 0.13 {NB EN_N FOOT}
    MOFF5 0.5 0.13 {NC EN_N FOOT}
    MFT1 4 0.13 {FOOT EN FM}
    MFT2 4 0.13 {FM EN VSS}
}
set x [expr {$array_right + 6.0}]
set row_top 0
foreach {type list bulk} [list sg13_lv_pmos $pmos VDDA sg13_lv_nmos $nmos VSS] {
    foreach {name w l nets} $list {
        # Short or narrow devices: no ring, whose implant crowds the gate end; the substrate
        # ties of the neighbours serve the nMOS, and the pMOS get their own well tap
        set short [expr {$l < 0.5 || $w < 1}]
        if {$short && $bulk eq "VDDA"} {set x [expr {$x + 1.6}]}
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
        if {$short && $bulk eq "VDDA"} {
            rect nwell [expr {$x0 - 1.6}] $y0 $x1 $y1
            rect nsc [expr {$x0 - 1.2}] [expr {$cy - 0.2}] [expr {$x0 - 0.8}] [expr {$cy + 0.2}]
            rect via1 [expr {$x0 - 1.1}] [expr {$cy - 0.1}] [expr {$x0 - 0.9}] [expr {$cy + 0.1}]
            drop [expr {$x0 - 1.0}] $cy [track_y lower $bulk] 0.2
            tap lower $bulk [expr {$x0 - 1.0}]
        } elseif {!$short} {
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
set x [expr {$x + 1.0}]
foreach net $upper_nets {
    if {$net eq "EN"} continue
    drop $x [track_y lower $net] [track_y upper $net] 0.2
    rect via2 [expr {$x - 0.1}] [expr {[track_y lower $net] - 0.1}] [expr {$x + 0.1}] [expr {[track_y lower $net] + 0.1}]
    tap lower $net $x
    tap upper $net $x
    set x [expr {$x + 0.8}]
}
set riser_end $x

# Compensation cap above the upper channel: MIM top plate to X, bottom plate to VDDA
set cap_y [expr {[track_y upper X] + 3.0}]
set cap_x [expr {$riser_end + 2.0}]
place CC cap_cmim $cap_x $cap_y w 5 l 5
lassign [dict get $pins CC C1] tx ty
lassign [dict get $pins CC C2] bx by
set island_x [expr {$tx + 6.0}]
rect metal6 [expr {$tx - 1.0}] [expr {$ty - 1.0}] [expr {$island_x + 1.0}] [expr {$ty + 1.0}]
rect metal5 [expr {$island_x - 0.8}] [expr {$ty - 0.8}] [expr {$island_x + 0.8}] [expr {$ty + 0.8}]
rect via5 [expr {$island_x - 0.4}] [expr {$ty - 0.4}] [expr {$island_x + 0.4}] [expr {$ty + 0.4}]
foreach {px py net} [list $island_x $ty X [expr {$tx - 3.1 + 0.5}] $ty VDDA] {
    rect metal5 [expr {$px - 0.3}] [expr {$py - 0.3}] [expr {$px + 0.3}] [expr {$py + 0.3}]
    rect via4 [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$py + 0.15}]
    rect metal4 [expr {$px - 0.3}] [expr {$py - 1.5}] [expr {$px + 0.3}] [expr {$py + 0.3}]
    rect via3 [expr {$px - 0.15}] [expr {$py - 1.35}] [expr {$px + 0.15}] [expr {$py - 1.05}]
    rect metal3 [expr {$px - 0.3}] [expr {$py - 2.7}] [expr {$px + 0.3}] [expr {$py - 0.9}]
    rect via2 [expr {$px - 0.1}] [expr {$py - 2.5}] [expr {$px + 0.1}] [expr {$py - 2.3}]
    drop $px [expr {$py - 2.4}] [track_y upper $net] 0.2
    tap upper $net $px
}

# Draw the tracks
foreach channel {lower upper} {
    dict for {net span} [dict get $spans $channel] {
        lassign $span lo hi
        set yt [track_y $channel $net]
        rect metal3 [expr {$lo - 0.15}] [expr {$yt - 0.15}] [expr {$hi + 0.15}] [expr {$yt + 0.15}]
    }
}

# Port labels on the tracks
foreach {channel net index} {lower VIV 3 lower VZ 4 lower ISNK 5 upper EN 6 lower VSS 7} {
    lassign [dict get $spans $channel $net] lo hi
    set yt [track_y $channel $net]
    box ${lo}um [expr {$yt - 0.15}]um [expr {$lo + 0.3}]um [expr {$yt + 0.15}]um
    label $net c metal3
    port make $index
}

select top cell
gds write $out/kw_ivs.gds
puts "kw_ivs written to $out"
quit -noprompt
