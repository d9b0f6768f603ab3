# ============================================================================
# core.tcl : layout of the LNA and mixer core
# ============================================================================
# Run by Magic in batch from the project root (make layout). Every device
# comes from the kit's generators at the schematic's sizes; wires are
# painted rectangles in microns. Writes build/layout/core.gds.

crashbackups stop
drc off
units microns
load core -silent

# ----------------------------------------------------------------------------
# Wires and vias
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    if {!$::draw} return
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
proc via {layer x y half} { rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }

# A pin: channel, net, x, start y, layer of its vertical (metal2 or metal4).
set pins {}
proc pin {chan net x y layer} { lappend ::pins [list $chan $net $x $y $layer] }

# Place a generated cell with its own origin at x y.
proc place {gen x y args} {
    if {!$::draw} return
    box values 0 0 0 0
    magic::gencell sg13g2::$gen tmp {*}$args
    select cell tmp
    set def [lindex [lindex [what -list] 2] 0 1]
    delete
    getcell $def child 0 0 parent $x $y
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# One MOS of nf fingers, left edge at the cursor. Gate contacts on top only,
# bridged by a Metal1 bar; sources join in a Metal2 bus above the gate bar,
# drains in a Metal2 bus below the diffusion. Gate and source leave upward
# into the row's upper channel, the drain downward into its lower one.
proc mos {model d g s w l nf} {
    global row cursor
    set wf [expr {double($w)/$nf}]
    set p  [expr {$l + 0.38}]
    set x0 [expr {$cursor + 0.9}]
    set xc [expr {$x0 + $nf*$p/2.0}]
    set y  [dict get $row y]
    set dt [expr {$y + $wf/2.0 - 0.095}]
    set db [expr {$y - $wf/2.0 - 0.095}]
    set xn [expr {$x0 + $nf*$p}]
    set cursor [expr {$xn + 1.2}]
    dict set row top [expr {max([dict get $row top], $dt + 0.9)}]
    dict set row bot [expr {min([dict get $row bot], $db - 0.9)}]
    dict set row right $cursor
    place $model $xc $y w $wf l $l nf $nf viagate 0 botc 0
    # gate bar and its exit
    set gc [expr {$dt + 0.22}]
    rect metal1 [expr {$x0-0.75}] [expr {$dt+0.115}] [expr {$xn-$p/2+0.215}] [expr {$dt+0.325}]
    via via1 [expr {$x0-0.55}] $gc 0.2
    pin [dict get $row name]_up $g [expr {$x0-0.55}] $gc metal2
    # source and drain buses
    set xs {}; set xd {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + $i*$p}]
        if {$i % 2} {
            rect metal2 [expr {$x-0.1}] [expr {$dt-0.3}] [expr {$x+0.1}] [expr {$dt+0.9}]
            lappend xs $x
        } else {
            rect metal2 [expr {$x-0.1}] [expr {$db+0.3}] [expr {$x+0.1}] [expr {$db-0.9}]
            lappend xd $x
        }
    }
    rect metal2 [expr {[lindex $xs 0]-0.1}] [expr {$dt+0.6}] [expr {[lindex $xs end]+0.1}] [expr {$dt+0.9}]
    rect metal2 [expr {[lindex $xd 0]-0.1}] [expr {$db-0.9}] [expr {[lindex $xd end]+0.1}] [expr {$db-0.6}]
    pin [dict get $row name]_up $s [expr {([lindex $xs 0]+[lindex $xs end])/2.0}] [expr {$dt+0.75}] metal2
    pin [dict get $row name]_dn $d [expr {([lindex $xd 0]+[lindex $xd end])/2.0}] [expr {$db-0.75}] metal2
}

# One rppd, upright; its ends leave up and down. bar 0: contacts without
# the bar that trips CntB.h1.
proc res {top bottom w l} {
    global row cursor
    set x [expr {$cursor + 1.5}]
    set y [dict get $row y]
    set e [expr {$l/2.0 + 0.28}]
    set cursor [expr {$x + 3.0}]
    dict set row top [expr {max([dict get $row top], $y + $e + 0.5)}]
    dict set row bot [expr {min([dict get $row bot], $y - $e - 0.5)}]
    dict set row right $cursor
    place rppd $x $y w $w l $l bar 0 guard 0
    pin [dict get $row name]_up $top $x [expr {$y+$e}] metal2
    pin [dict get $row name]_dn $bottom $x [expr {$y-$e}] metal2
}

# A MIM capacitor of nx by ny square units of side a, joined in parallel.
# The kit's MIM may not exceed 5625 um2 in one piece, so the 21 pF
# capacitors are four units of 60 um. Bottom plate (Metal5) and top plate
# (TopMetal1) each leave upward by a via stack to Metal4.
proc cap {top bottom a n} {
    global row cursor
    set pitch [expr {$a + 4.0}]
    set x1 [expr {$cursor + 1.0}]
    set x2 [expr {$x1 + $n*$pitch - 4.0 + 1.2}]
    set y  [dict get $row y]
    set y2 [expr {$y + $n*$pitch - 4.0 + 1.2}]
    set cursor [expr {$x2 + 6.0}]
    dict set row top [expr {max([dict get $row top], $y2 + 3.5)}]
    dict set row bot [expr {min([dict get $row bot], $y)}]
    dict set row right $cursor
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            place cap_cmim [expr {$x1 + 0.6 + $a/2.0 + $i*$pitch}] [expr {$y + 0.6 + $a/2.0 + $j*$pitch}] w $a l $a wmax 0 lmax 0
        }
    }
    rect metal5 $x1 $y $x2 $y2
    rect metal6 [expr {$x1+1.0}] [expr {$y+1.0}] [expr {$x2-1.0}] [expr {$y2-1.0}]
    # bottom plate tab, top plate strap
    rect metal5 [expr {$x1+1.0}] $y2 [expr {$x1+3.0}] [expr {$y2+3.0}]
    via via4 [expr {$x1+2.0}] [expr {$y2+2.0}] 0.5
    pin [dict get $row name]_up $bottom [expr {$x1+2.0}] [expr {$y2+2.0}] metal4
    set xt [expr {$x2 - 3.0}]
    rect metal6 [expr {$xt-1.0}] [expr {$y2-3.0}] [expr {$xt+1.0}] [expr {$y2+3.0}]
    rect metal5 [expr {$xt-1.0}] [expr {$y2+1.0}] [expr {$xt+1.0}] [expr {$y2+3.0}]
    via via5 $xt [expr {$y2+2.0}] 0.5
    via via4 $xt [expr {$y2+2.0}] 0.5
    pin [dict get $row name]_up $top $xt [expr {$y2+2.0}] metal4
}

# A row starts at x0; its tap strip lies under the drains.
proc row {name y x0 {tap ""}} {
    global row cursor rows
    if {[info exists row]} { dict set rows [dict get $row name] $row }
    set row [dict create name $name y $y top $y bot $y right $x0 draw $::draw tap $tap left $x0]
    set cursor $x0
}
proc endrow {} {
    global row rows
    set tap [dict get $row tap]
    if {$tap ne ""} {
        lassign [expr {$tap eq "vss" ? {psd psc} : {nsd nsc}}] diff cont
        set x1 [expr {[dict get $row left] - 1.5}]; set x2 [dict get $row right]
        set yb [dict get $row bot]
        rect $diff $x1 [expr {$yb-0.9}] $x2 [expr {$yb-0.3}]
        rect $cont [expr {$x1+0.1}] [expr {$yb-0.8}] [expr {$x2-0.1}] [expr {$yb-0.4}]
        if {$tap eq "vdd"} { rect nwell [expr {$x1-0.5}] [expr {$yb-1.4}] [expr {$x2+0.5}] [expr {[dict get $row top]-0.4}] }
        via via1 [expr {$x1+0.5}] [expr {$yb-0.6}] 0.2
        pin [dict get $row name]_dn $tap [expr {$x1+0.5}] [expr {$yb-0.6}] metal2
    }
    if {$tap ne ""} { dict set row bot [expr {[dict get $row bot] - 1.4}] }
    dict set rows [dict get $row name] $row
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Bottom to top: the MIM capacitors, the resistors, the NMOS row, the PMOS
# row, each row with a routing channel above and below. The pad side is on
# the left: mute shunt, N_CG and P_CS sit at the left ends of their rows,
# beside the capacitors that they share nets with (rf_in, g_cs, rf_p, rf_n).
# The quads follow, lower quad then upper quad, and the four LO buffers
# after them in one repeated pattern, so each phase's buffer is drawn
# alike. The gate routes to the quads are not yet matched in length.
proc floorplan {y} {
    row caps [dict get $y caps] 0
    cap rf_in   mute_p  60 2
    cap rf_in   g_cs    60 1
    cap g_cg    vss     45 1
    cap rf_p    mute_bp 60 2
    cap rf_n    mute_bn 60 2
    endrow
    row res [dict get $y res] 0
    res mute_p  vss     0.5 40
    res mute_bp vss     0.5 40
    res mute_bn vss     0.5 40
    res vb_cg   g_cg    1   12
    res vb_p    g_cs    1   5.6
    endrow
    row nmos [dict get $y nmos] 0 vss
    mos sg13_lv_nmos mute_p  mute_g vss     200 0.13 50
    mos sg13_lv_nmos mute_bp mute_g mute_bn 120 0.13 30
    mos sg13_lv_nmos rf_p    g_cg   rf_in   96  0.13 24
    mos sg13_lv_nmos mute_b  mute   vss     0.5 0.13 1
    mos sg13_lv_nmos mute_g  mute_b vss     2   0.13 1
    foreach {m ph} {ip 0 qp 90 in 180 qn 270} { mos sg13_lv_nmos rf_p g$ph mix_$m 30 0.13 15 }
    foreach {m ph} {in 0 qn 90 ip 180 qp 270} { mos sg13_lv_nmos rf_n g$ph mix_$m 45 0.13 22 }
    mos sg13_lv_nmos en_b    en     vss     0.5 0.13 1
    mos sg13_lv_nmos en_i    en_b   vss     1   0.13 1
    foreach ph {0 90 180 270} {
        mos sg13_lv_nmos lob$ph lo$ph  s$ph 12  0.26 2
        mos sg13_lv_nmos s$ph   en_i   vss  16  0.13 2
        mos sg13_lv_nmos g$ph   lob$ph vss  4.5 0.13 1
        mos sg13_lv_nmos g$ph   lob$ph vss  4.5 0.13 1
    }
    endrow
    row pmos [dict get $y pmos] 0 vdd
    mos sg13_lv_pmos rf_n    g_cs   vdd     160 0.13 40
    mos sg13_lv_pmos mute_b  mute   vdd     1   0.13 1
    mos sg13_lv_pmos mute_g  mute_b vdd     4   0.13 2
    mos sg13_lv_pmos en_b    en     vdd     1   0.13 1
    mos sg13_lv_pmos en_i    en_b   vdd     2   0.13 1
    foreach ph {0 90 180 270} {
        mos sg13_lv_pmos lob$ph lo$ph  vdd  10  0.26 2
        mos sg13_lv_pmos lob$ph en_i   vdd  0.5 0.13 1
        foreach f {a b c d} { mos sg13_lv_pmos g$ph lob$ph vdd 4.5 0.13 1 }
    }
    endrow
}

# First pass: each row's height and each channel's nets. The second pass
# draws with the rows stacked between their channels.
set draw 0
floorplan {caps 0 res 0 nmos 0 pmos 0}
set pitch 0.9
set y 0.0
foreach name {caps res nmos pmos} {
    foreach side {dn up} { set nets($name,$side) {} }
}
foreach p $pins {
    lassign $p chan net
    lassign [split $chan _] name side
    if {$net ni $nets($name,$side)} { lappend nets($name,$side) $net }
}
foreach name {caps res nmos pmos} {
    set r [dict get $rows $name]
    if {[llength $nets($name,dn)]} {
        set track($name,dn) [expr {$y + 0.5}]
        set y [expr {$y + [llength $nets($name,dn)]*$pitch + 1.0}]
    }
    dict set at $name [expr {$y + 1.0 - [dict get $r bot]}]
    set y [expr {[dict get $at $name] + [dict get $r top] + 1.5}]
    set track($name,up) [expr {$y + 0.5}]
    set y [expr {$y + [llength $nets($name,up)]*$pitch + 1.0}]
}
set pins {}
set draw 1
floorplan $at

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# Each net has one Metal3 track in each channel that it reaches; pins drop
# onto it in Metal2 (caps in Metal4), and a Metal4 trunk joins its tracks.
set ports {rf_in lo0 lo90 lo180 lo270 en mute vb_cg vb_p mix_ip mix_in mix_qp mix_qn vdd vss}
set m4 {}

# Internal nets carry the schematic's flat names, so that the extracted
# netlist has them too (benches probe xcore.rf_p and xcore.rf_n).
proc flat {net} {
    if {$net in $::ports || $net in {rf_p rf_n}} { return $net }
    if {$net in {g_cg g_cs mute_p mute_bp mute_bn mute_g mute_b}} { return xlna_$net }
    return xmix_$net
}
proc m4free {x y1 y2} {
    foreach seg $::m4 {
        lassign $seg sx s1 s2
        if {abs($sx-$x) < 1.2 && $y1 < $s2 + 1.0 && $s1 < $y2 + 1.0} { return 0 }
    }
    return 1
}
proc ytrack {chan net} {
    lassign [split $chan _] name side
    expr {$::track($name,$side) + [lsearch $::nets($name,$side) $net]*$::pitch}
}
foreach p $pins {
    lassign $p chan net x y layer
    set yt [ytrack $chan $net]
    lappend span($net,$chan) $x
    if {$layer eq "metal2"} {
        rect metal2 [expr {$x-0.15}] $y [expr {$x+0.15}] $yt
        via via2 $x $yt 0.2
    } else {
        rect metal4 [expr {$x-0.2}] $y [expr {$x+0.2}] $yt
        via via3 $x $yt 0.25
        lappend m4 [list $x $y $yt]
    }
}
foreach key [lsort [array names span]] {
    lassign [split $key ,] net chan
    lappend chans($net) $chan
}
foreach net [lsort [array names chans]] {
    set ys {}; set xs {}
    foreach chan $chans($net) {
        lappend ys [ytrack $chan $net]
        lappend xs {*}$span($net,$chan)
    }
    set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
    if {[llength $ys] > 1} {
        set xm [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs])/2.0}]
        for {set k 0} {![m4free [set xt [expr {$xm + (($k%2)*2-1)*($k/2)*1.3}]] $y1 $y2]} {incr k} {}
        lappend m4 [list $xt $y1 $y2]
        rect metal4 [expr {$xt-0.2}] $y1 [expr {$xt+0.2}] $y2
        foreach chan $chans($net) {
            lappend span($net,$chan) $xt
            via via3 $xt [ytrack $chan $net] 0.25
        }
    }
    foreach chan $chans($net) {
        set yt [ytrack $chan $net]
        set xa [tcl::mathfunc::min {*}$span($net,$chan)]
        set xb [tcl::mathfunc::max {*}$span($net,$chan)]
        rect metal3 [expr {$xa-0.3}] [expr {$yt-0.15}] [expr {$xb+0.3}] [expr {$yt+0.15}]
    }
    set chan [lindex $chans($net) 0]
    set xa [tcl::mathfunc::min {*}$span($net,$chan)]
    set yt [ytrack $chan $net]
    box values [expr {$xa-0.3}] [expr {$yt-0.15}] [expr {$xa+0.3}] [expr {$yt+0.15}]
    label [flat $net] c metal3
    if {$net in $ports} { port make }
}

select top cell
file mkdir build/layout
gds write build/layout/core.gds
puts "core: [llength $pins] pins"
quit -noprompt
