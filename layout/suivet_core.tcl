# ============================================================================
# suivet_core.tcl        Drawn core: extractor, amplifier and trim mirror
# ============================================================================

load suivet_core
drc off
tech unlock *

# ----------------------------------------------------------------------------
# Amplifier bias row
# ----------------------------------------------------------------------------

# A device is {type w l source gate drain}; a map letter stands for one.
# Input diode B, tail T and mirror reference interdigitate about the
# centre unit, with a shorted dummy at each end. Each half of the mirror
# reference is a pair of units L in series with a pair U over its own mid
# track, the right half in small letters. Those units are narrower, since
# in the kit's model two units in series carry more than half of one.
set bias_map {DLTBUTLBTUTuTBlTuBTlD}
set bias_legend {
    B {nfet_01v8 5    10 vss      ib_adda ib_adda}
    T {nfet_01v8 5    10 vss      ib_adda cs}
    L {nfet_01v8 4.78 10 vss      ib_adda ref_mid1}
    U {nfet_01v8 4.78 10 ref_mid1 ib_adda ref_top}
    l {nfet_01v8 4.78 10 vss      ib_adda ref_mid2}
    u {nfet_01v8 4.78 10 ref_mid2 ib_adda ref_top}
    D {nfet_01v8 5    10 vss      vss     vss}
}

# ----------------------------------------------------------------------------
# Trim mirror
# ----------------------------------------------------------------------------

# Reference R (head), fixed F and bits 0 to 4 are each point-symmetric about
# bit 0 at the centre, inside one ring of dummies. Four places of the array
# hold dummies too, since the fixed section has four units.
set trim_map {
    DDDDDDD
    DR34D4D
    D2RF4RD
    D414R3D
    DD2RRRD
    D43RF3D
    D44044D
    D3FR34D
    DRRR2DD
    D3R414D
    DR4FR2D
    D4D43RD
    DDDDDDD
}
set trim_legend {
    R {pfet_01v8 1.5 15 vdd mir_g head}
    F {pfet_01v8 1.5 15 vdd mir_g fixed}
    0 {pfet_01v8 1.5 15 vdd mir_g bit0}
    1 {pfet_01v8 1.5 15 vdd mir_g bit1}
    2 {pfet_01v8 1.5 15 vdd mir_g bit2}
    3 {pfet_01v8 1.5 15 vdd mir_g bit3}
    4 {pfet_01v8 1.5 15 vdd mir_g bit4}
    D {pfet_01v8 1.5 15 vdd vdd   vdd}
}

# ----------------------------------------------------------------------------
# Asymmetric pair
# ----------------------------------------------------------------------------

# The fb device is split in two halves about the vth device, so both share
# their centroid at cs. Its drain cascode stands outside the dummies.
set pair {
    {nfet_01v8_lvt 40  0.5 fdrain vth vdd}
    {nfet_01v8_lvt 40  0.5 vss vss vss}
    {nfet_01v8_lvt 40  0.5 cs  fb  fdrain}
    {nfet_01v8_lvt 1.5 20  cs  vth mir_d}
    {nfet_01v8_lvt 40  0.5 cs  fb  fdrain}
    {nfet_01v8_lvt 40  0.5 vss vss vss}
}

# ----------------------------------------------------------------------------
# Second stage
# ----------------------------------------------------------------------------

set stage_n {
    {nfet_01v8 1 12 vss mir_d vcore}
}
set stage_p [lrepeat 2 [lrepeat 6 {pfet_01v8 3 4 vdd mir_g vcore}]]
set miller {w 30 l 17 top vcore bottom mir_d}

# ----------------------------------------------------------------------------
# Trim logic strip
# ----------------------------------------------------------------------------

set logic_n {
    {nfet_01v8 0.42 0.15 cas   trim0   select0}
    {nfet_01v8 0.42 0.15 cas   trim1   select1}
    {nfet_01v8 0.42 0.15 cas   trim2   select2}
    {nfet_01v8 0.42 0.15 cas   trim3   select3}
    {nfet_01v8 0.42 0.15 cas   trim4   select4}
}
set logic_p {
    {pfet_01v8 0.42 0.15 vdd   trim0   select0}
    {pfet_01v8 0.42 0.15 vdd   trim1   select1}
    {pfet_01v8 0.42 0.15 vdd   trim2   select2}
    {pfet_01v8 0.42 0.15 vdd   trim3   select3}
    {pfet_01v8 0.42 0.15 vdd   trim4   select4}
    {pfet_01v8 16   0.5  head  cas     mir_g}
    {pfet_01v8 4    0.5  fixed cas     mir_d}
    {pfet_01v8 1    0.5  bit0  select0 mir_d}
    {pfet_01v8 2    0.5  bit1  select1 mir_d}
    {pfet_01v8 4    0.5  bit2  select2 mir_d}
    {pfet_01v8 8    0.5  bit3  select3 mir_d}
    {pfet_01v8 16   0.5  bit4  select4 mir_d}
    {pfet_01v8 0.5  20   cp1   cas     cas}
    {pfet_01v8 0.5  20   vdd   cas     cp1}
}

# Cascodes of the mirror reference leg and the sink of the cascode bias
set cascode_n {
    {nfet_01v8_lvt 20 1  ref_top ib_adda mir_g}
    {nfet_01v8     5  10 vss     ib_adda cas}
    {nfet_01v8_lvt 20 1  ref_top ib_adda mir_g}
}

# ----------------------------------------------------------------------------
# Extractor
# ----------------------------------------------------------------------------

# The upper (U) and lower (L) stacks of the self-cascode interleave as
# ULLU over LUUL, a common centroid in two rows; the input units take a row
# of their own, their cascodes the next in the same order. The feeds to mid
# take the ends of their row, and each cascode stands above its feed.
set vth_map {ULLU LUUL}
set vth_legend {
    U {nfet_01v8 1.5 20 up}
    L {nfet_01v8 1.5 20 low}
}
set vth_units {
    up  {{up1 vth vth} {up2 vth up1} {up3 vth up2} {mid vth up3}}
    low {{low1 vth mid} {low2 vth low1} {low3 vth low2} {vss vth low3}}
}
set vth_inputs {
    {nfet_01v8 20 20 vss ib_vth n1}
    {nfet_01v8 20 20 vss ib_vth n3}
    {nfet_01v8 20 20 vss ib_vth n1}
}
set vth_input_cascodes {
    {nfet_01v8_lvt 20 1  n1  ib_vth ib_vth}
    {nfet_01v8_lvt 20 1  n3  ib_vth pb}
    {nfet_01v8_lvt 20 1  n1  ib_vth ib_vth}
    {nfet_01v8     5  20 vss ib_vth vcp}
}
set vth_p {
    {pfet_01v8 20 20 vdd pb     p3}
    {pfet_01v8 20 20 vdd pb     p1}
    {pfet_01v8 20 20 vdd pb     p2}
    {pfet_01v8 20 20 vdd pb     p4}
}
set vth_p_cascodes {
    {pfet_01v8 40  1  p3  vcp mid}
    {pfet_01v8 40  1  p1  vcp pb}
    {pfet_01v8 40  1  p2  vcp vth}
    {pfet_01v8 40  1  p4  vcp mid}
    {pfet_01v8 0.5 20 pb1 vcp vcp}
    {pfet_01v8 0.5 20 vdd vcp pb1}
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Bands from the bottom, each a left and a right stack of groups. A group is
# {well side rows}; the left stack's tracks run to the left spine field and
# the right stack's to the right one.
proc mapped {map legend} {
    set rows {}
    foreach line $map {
        set devices {}
        foreach letter [split $line ""] { lappend devices [dict get $legend $letter] }
        lappend rows $devices
    }
    return $rows
}

# Units of each stack are handed out in map order, top of the stack first.
proc stacked {map legend units} {
    set next [dict create up 0 low 0]
    set rows {}
    foreach line $map {
        set devices {}
        foreach letter [split $line ""] {
            set device [dict get $legend $letter]
            if {[llength $device] == 4} {
                set stack [lindex $device 3]
                set index [dict get $next $stack]
                dict incr next $stack
                set device [list {*}[lrange $device 0 2] {*}[lindex [dict get $units $stack] $index]]
            }
            lappend devices $device
        }
        lappend rows $devices
    }
    return $rows
}

set vth_n [list {*}[stacked $vth_map $vth_legend $vth_units] $vth_inputs $vth_input_cascodes]

set groups [dict create \
    bias    [list n left  [mapped [list $bias_map] $bias_legend]] \
    trim    [list p left  [mapped $trim_map $trim_legend]] \
    pair    [list n right [list $pair]] \
    logic_n [list n left  [list $logic_n]] \
    logic_p [list p left  [list $logic_p]] \
    cascode_n [list n left [list $cascode_n]] \
    stage_n [list n right [list $stage_n]] \
    stage_p [list p right $stage_p] \
    miller_a [list cap right $miller] \
    miller_b [list cap right $miller] \
    vth_n   [list n left  $vth_n] \
    vth_p   [list p right [list $vth_p $vth_p_cascodes]]]

set bands {
    {bias}                    {}
    {trim logic_n logic_p cascode_n}    {pair stage_n stage_p miller_a miller_b}
    {vth_n}                   {vth_p}
}

set net_order {vdd vss ib_adda ib_vth cs mir_g ref_mid1 ref_mid2 ref_top mir_d vth fb fdrain vcore
               cas cp1 pb n1 n3 p1 p2 p3 p4 vcp pb1 mid up1 up2 up3 low1 low2 low3 head fixed
               bit0 bit1 bit2 bit3 bit4 select0 select1 select2 select3 select4
               trim0 trim1 trim2 trim3 trim4}
set ports {vdd vss ib_vth ib_adda trim0 trim1 trim2 trim3 trim4 fb vcore}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc grid {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { square m1 $x $y 0.40; square m2 $x $y 0.40; square via1 $x $y 0.26 }
proc via2 {x y} { square m2 $x $y 0.48; square m3 $x $y 0.52; square via2 $x $y 0.28 }
proc via3 {x y} { square m3 $x $y 0.52; square m4 $x $y 0.52; square via3 $x $y 0.32 }

# Each size is generated once at a scratch place, then placed by getcell
# with its origin at the given point.
set units [dict create]

proc unit {type args} {
    global units
    set key [list $type {*}$args]
    if {![dict exists $units $key]} {
        set before [cellname list children suivet_core]
        box -500um -500um -500um -500um
        if {$type eq "cap_mim_m3_1"} {
            magic::gencell sky130::sky130_fd_pr__$type scratch {*}$args
        } else {
            magic::gencell sky130::sky130_fd_pr__$type scratch {*}$args \
                nf 1 guard 0 topc 1 botc 0
        }
        foreach cell [cellname list children suivet_core] {
            if {$cell ni $before} { dict set units $key $cell }
        }
        select cell scratch
        delete
    }
    return [dict get $units $key]
}

proc place {cell x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------

proc spine_width {net} { return [expr {$net in {vdd vss} ? 1.6 : 0.52}] }

proc field {side x0 nets} {
    global spine
    set x $x0
    foreach net $nets {
        set width [spine_width $net]
        dict set spine $side $net [grid [expr {$x + $width / 2.0}]]
        set x [expr {$x + $width + 0.6}]
    }
    return $x
}

proc tap_spine {side net y} {
    global spine spine_y
    via2 [dict get $spine $side $net] $y
    dict lappend spine_y [list $side $net] $y
}

# ----------------------------------------------------------------------------
# Rows and groups
# ----------------------------------------------------------------------------

# Devices stand side by side, gates across the row, and every terminal rises
# on metal 1 to the track of its net. The generator's gate contact passes
# 0.05 um from the source and drain strips, so those jog outward first.
set gap 1.9
set pitch 0.7

proc row_width {devices} {
    global gap
    set width 2.0
    foreach device $devices { set width [expr {$width + [lindex $device 2] + $gap}] }
    return $width
}

proc group_width {name} {
    global groups
    lassign [dict get $groups $name] well side rows
    if {$well eq "cap"} { return [expr {[dict get $rows w] + 2.0}] }
    set width 0
    foreach devices $rows { set width [expr {max($width, [row_width $devices])}] }
    return $width
}

proc device {type w l xc rowy nets tracks} {
    lassign $nets source gate drain
    set yc [expr {$rowy + $w / 2.0 + 0.6}]
    place [unit $type w $w l $l] $xc $yc

    # contact strips of the generator sit a little below its origin
    set ys [expr {$yc + ($type eq "pfet_01v8" ? -0.18 : -0.155)}]
    foreach net [list $source $drain] sign {-1 1} {
        set xs [expr {$xc + $sign * ($l / 2.0 + 0.145)}]
        set xr [expr {$xc + $sign * ($l / 2.0 + 0.61)}]
        set ty [dict get $tracks $net]
        rect m1 [expr {min($xs, $xr)}] [expr {$ys - 0.1}] [expr {max($xs, $xr)}] [expr {$ys + 0.1}]
        rect m1 [expr {$xr - 0.15}] [expr {$ys - 0.1}] [expr {$xr + 0.15}] $ty
        via1 $xr $ty
    }

    set ty [dict get $tracks $gate]
    set top [expr {$ys + $w / 2.0}]
    rect m1 [expr {$xc - 0.115}] [expr {$top + 0.3}] [expr {$xc + 0.115}] $ty
    via1 $xc $ty
}

# Tap line across a row, drawn as one side of the kit's guard ring.
proc tap_line {well x0 x1 y} {
    lassign [expr {$well eq "p" ? "nsc nsd" : "psc psd"}] contact diffusion
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect $contact [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    rect $diffusion $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
}

# Rows of one well inside one tap ring. Tracks run from the spine field on
# the group's side to the far side of the ring.
proc draw_group {well side rows x0 y0} {
    global gap pitch spine
    set supply [expr {$well eq "p" ? "vdd" : "vss"}]
    set width 0
    foreach devices $rows { set width [expr {max($width, [row_width $devices])}] }
    set x1 [expr {$x0 + $width}]

    set rowy [expr {$y0 + 0.8}]
    set runs {}
    foreach devices $rows {
        set nets [list $supply]
        set tall 0
        foreach device $devices {
            foreach net [lrange $device 3 5] { if {$net ni $nets} { lappend nets $net } }
            set tall [expr {max($tall, [lindex $device 1])}]
        }

        # A tap above every row, because a drain more than 15 um from a tap
        # fails the latch-up rule LU.3.
        tap_line $well $x0 $x1 [expr {$rowy + $tall + 1.25}]

        set tracks [dict create]
        set ty [expr {$rowy + $tall + 1.8}]
        foreach net $nets {
            dict set tracks $net $ty
            lappend runs $net $ty
            set ty [expr {$ty + $pitch}]
        }

        set xc [expr {$x0 + 1.0 + $gap / 2.0}]
        foreach device $devices {
            lassign $device type w l
            set xc [expr {$xc + $l / 2.0}]
            device $type $w $l $xc $rowy [lrange $device 3 5] $tracks
            set xc [expr {$xc + $l / 2.0 + $gap}]
        }
        set rowy [expr {$ty + 0.2}]
    }
    set y1 [expr {$rowy + 0.5}]

    set xring [expr {$side eq "left" ? $x0 : $x1}]
    foreach {net ty} $runs {
        set xspine [dict get $spine $side $net]
        rect m2 [expr {min($xspine, $x0 + 0.5)}] [expr {$ty - 0.2}] \
            [expr {max($xspine, $x1 - 0.5)}] [expr {$ty + 0.2}]
        tap_spine $side $net $ty
        if {$net eq $supply} {
            square viali $xring $ty 0.17
            via1 $xring $ty
        }
    }

    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    if {$well eq "p"} {
        sky130::guard_ring_draw nsc nsd
        rect nwell [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
    } else {
        sky130::guard_ring_draw psc psd
    }
    return $y1
}

# The MIM capacitor's plates rise on metal 4 to tracks above it, so no
# metal 3 runs under it.
proc draw_cap {side cap x0 y0} {
    global spine
    set w [dict get $cap w]
    set l [dict get $cap l]
    set cx [expr {$x0 + 1.0 + $w / 2.0 + 0.93}]
    set cy [expr {$y0 + $l / 2.0 + 0.2}]
    place [unit cap_mim_m3_1 w $w l $l] $cx $cy

    set ty [expr {$cy + $l / 2.0 + 2.0}]
    set xtop [expr {$cx - $w / 4.0}]
    set xbottom [expr {$cx + $w / 2.0 + 0.67}]
    foreach net [list [dict get $cap top] [dict get $cap bottom]] x [list $xtop $xbottom] \
            width {1.0 0.48} {
        rect m4 [expr {$x - $width / 2.0}] [expr {$cy + $l / 2.0 - 1.0}] [expr {$x + $width / 2.0}] $ty
        via3 $x $ty
        via2 $x $ty
        rect m2 [expr {$x - 0.2}] [expr {$ty - 0.2}] [dict get $spine $side $net] [expr {$ty + 0.2}]
        tap_spine $side $net $ty
        set ty [expr {$ty + 0.8}]
    }
    return $ty
}

proc draw_stack {names x0 x1 y0} {
    global groups
    set y $y0
    foreach name $names {
        lassign [dict get $groups $name] well side rows
        set x [expr {$side eq "left" ? $x0 : $x1 - [group_width $name]}]
        if {$well eq "cap"} {
            set y [draw_cap $side $rows $x $y]
        } else {
            set y [draw_group $well $side $rows $x $y]
        }
        set y [expr {$y + 3.0}]
    }
    return $y
}

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

# Spine fields hold the nets of their side's groups, in one fixed order.
proc group_nets {name} {
    global groups
    lassign [dict get $groups $name] well side rows
    if {$well eq "cap"} { return [list [dict get $rows top] [dict get $rows bottom]] }
    set nets [list [expr {$well eq "p" ? "vdd" : "vss"}]]
    foreach devices $rows {
        foreach device $devices { lappend nets {*}[lrange $device 3 5] }
    }
    return $nets
}

# Nets missing from net_order follow it, in name order.
proc order {a b} {
    global net_order
    set ia [lsearch $net_order $a]
    set ib [lsearch $net_order $b]
    if {$ia < 0} { set ia 1000 }
    if {$ib < 0} { set ib 1000 }
    return [expr {$ia != $ib ? $ia - $ib : [string compare $a $b]}]
}

set used [dict create left {} right {}]
dict for {name group} $groups {
    dict lappend used [lindex $group 1] {*}[group_nets $name]
}
foreach side {left right} {
    set $side [lsort -unique -command order [dict get $used $side]]
}

set spine   [dict create]
set spine_y [dict create]
set x0 [expr {[field left 1.0 $left] + 2.0}]
# The right field stands beside the widest band that has a right stack; a
# band of left groups alone may run on under it.
set x1 0
foreach {left_stack right_stack} $bands {
    if {$right_stack eq ""} continue
    set width 4.0
    foreach stack [list $left_stack $right_stack] {
        set width [expr {$width + [tcl::mathfunc::max 0 {*}[lmap name $stack {group_width $name}]]}]
    }
    set x1 [expr {max($x1, $x0 + $width)}]
}
field right [expr {$x1 + 2.0}] $right

set y 2.0
foreach {left_stack right_stack} $bands {
    set y [expr {max([draw_stack $left_stack $x0 $x1 $y], [draw_stack $right_stack $x0 $x1 $y])}]
}

# Nets of both fields cross over the top on metal 4.
foreach net $left {
    if {$net ni $right} continue
    set width [expr {$net in {vdd vss} ? 2.0 : 0.6}]
    set y [expr {$y + $width / 2.0}]
    set xl [dict get $spine left $net]
    set xr [dict get $spine right $net]
    rect m4 $xl [expr {$y - $width / 2.0}] $xr [expr {$y + $width / 2.0}]
    foreach side {left right} x [list $xl $xr] {
        via3 $x $y
        dict lappend spine_y [list $side $net] $y
    }
    set y [expr {$y + $width / 2.0 + 1.0}]
}
set y [expr {$y + 1.0}]

foreach net $ports {
    set side [expr {$net in $left ? "left" : "right"}]
    set x [dict get $spine $side $net]
    tap_spine $side $net $y
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    label $net c metal2
    port make
}

dict for {key ys} $spine_y {
    set half [expr {[spine_width [lindex $key 1]] / 2.0}]
    set x [dict get $spine {*}$key]
    rect m3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.26}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.26}]
}

select top cell
puts "suivet_core [box values]"
gds write build/layout/suivet_core.gds
quit -noprompt
