# ============================================================================
# core.tcl : layout of the LNA and mixer core
# ============================================================================
# Run by Magic in batch from the project root (make layout). Every device
# comes from the kit's generators at the schematic's sizes; every wire is
# drawn net by net below. Writes build/layout/core.gds.

crashbackups stop
drc off
units microns
load core -silent

# ----------------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------------
# A flipped row (gates facing down) is drawn as its upright form mirrored
# about the row's centre line.
set flip 0
set axis 0.0
proc fy {y} { expr {$::flip ? 2.0*$::axis - $y : $y} }
proc rect {layer x1 y1 x2 y2} {
    set y1 [fy $y1]; set y2 [fy $y2]
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
proc via {layer x y half} { rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }

# Place a generated cell with its own origin at x y.
# The generator names a cell by a short hash of its parameters and draws
# into an existing cell of that name: w 1.0 nf 1 and w 2.0 nf 5 share
# one name, and the two devices were drawn on top of each other. A name
# already taken by other parameters is avoided by writing w with more
# decimals, which changes the hash and not the device.
proc place {gen x y args} {
    for {set k 4} {$k < 9} {incr k} {
        set pars [dict merge [sg13g2::${gen}_defaults] $args]
        catch {set pars [sg13g2::${gen}_check $pars]}
        set name ${gen}_[magic::get_gencell_hash $pars]
        if {![info exists ::made($name)] || $::made($name) eq $pars} break
        dict set args w [format %.${k}f [dict get $args w]]
    }
    set ::made($name) $pars
    # The generator drops its cell at the box; away from every placed
    # cell, since Magic refuses a copy on top of another.
    box values -500 -500 -500 -500
    magic::gencell sg13g2::$gen tmp {*}$args
    select cell tmp
    set def [lindex [lindex [what -list] 2] 0 1]
    delete
    if {$::flip} {
        getcell $def v child 0 0 parent $x [fy $y]
    } else {
        getcell $def child 0 0 parent $x $y
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# One MOS of nf fingers at the cursor. Gate contacts on one side only,
# bridged by a Metal1 bar; sources join in a Metal2 bus beyond the gate
# bar, drains in a Metal2 bus on the other side. Pins: pin(NAME,g|s|d).
proc mos {name model d g s w l nf} {
    global cursor rowy
    set wf [expr {double($w)/$nf}]
    set p  [expr {$l + 0.38}]
    set x0 [expr {$cursor + 0.9}]
    set xc [expr {$x0 + $nf*$p/2.0}]
    set dt [expr {$rowy + $wf/2.0 - 0.095}]
    set db [expr {$rowy - $wf/2.0 - 0.095}]
    set xn [expr {$x0 + $nf*$p}]
    set cursor [expr {$xn + 1.2}]
    place $model $xc $rowy w $wf l $l nf $nf viagate 0 botc 0
    rect metal1 [expr {$x0-0.75}] [expr {$dt+0.115}] [expr {$xn-$p/2+0.215}] [expr {$dt+0.325}]
    via via1 [expr {$x0-0.55}] [expr {$dt+0.22}] 0.2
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
    set ::pin($name,g) [list [expr {$x0-0.55}] [fy [expr {$dt+0.22}]]]
    set ::pin($name,s) [list [expr {([lindex $xs 0]+[lindex $xs end])/2.0}] [fy [expr {$dt+0.75}]]]
    set ::pin($name,d) [list [expr {([lindex $xd 0]+[lindex $xd end])/2.0}] [fy [expr {$db-0.75}]]]
    foreach t {d g s} { set ::pinnet($name,$t) [set $t] }
}

# One rppd, upright, centred at x y; pins name,t and name,b on Metal2.
# bar 0: contacts without the bar that trips CntB.h1.
proc res {name top bottom w l x y} {
    set e [expr {$l/2.0 + 0.28}]
    place rppd $x $y w $w l $l bar 0 guard 0
    set ::pin($name,t) [list $x [expr {$y+$e}]]
    set ::pin($name,b) [list $x [expr {$y-$e}]]
    set ::pinnet($name,t) $top
    set ::pinnet($name,b) $bottom
}

# A MIM capacitor of n by n square units of side a from x1 y, in parallel.
# The kit's MIM may not exceed 5625 um2 in one piece, so the 21 pF
# capacitors are four units of 60 um. Each plate leaves on the top edge
# (or the bottom edge where flipped) at its own x, through a via stack to
# a Metal4 pad: pin(NAME,t) for the top plate, pin(NAME,b) for the bottom.
proc cap {name top bottom a n x1 y xt xb {down 0}} {
    set pitch [expr {$a + 4.0}]
    set x2 [expr {$x1 + $n*$pitch - 4.0 + 1.2}]
    set y2 [expr {$y + $n*$pitch - 4.0 + 1.2}]
    set ::flip $down; set ::axis [expr {($y + $y2)/2.0}]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            place cap_cmim [expr {$x1 + 0.6 + $a/2.0 + $i*$pitch}] [expr {$y + 0.6 + $a/2.0 + $j*$pitch}] w $a l $a wmax 0 lmax 0
        }
    }
    rect metal5 $x1 $y $x2 $y2
    rect metal6 [expr {$x1+1.0}] [expr {$y+1.0}] [expr {$x2-1.0}] [expr {$y2-1.0}]
    set xt [expr {$x1 + $xt}]
    if {$xb ne ""} {
        set xb [expr {$x1 + $xb}]
        rect metal5 [expr {$xb-1.0}] $y2 [expr {$xb+1.0}] [expr {$y2+3.0}]
        via via4 $xb [expr {$y2+2.0}] 0.5
        set ::pin($name,b) [list $xb [fy [expr {$y2+2.0}]]]
    }
    rect metal6 [expr {$xt-1.0}] [expr {$y2-3.0}] [expr {$xt+1.0}] [expr {$y2+3.0}]
    rect metal5 [expr {$xt-1.0}] [expr {$y2+1.0}] [expr {$xt+1.0}] [expr {$y2+3.0}]
    via via5 $xt [expr {$y2+2.0}] 0.5
    via via4 $xt [expr {$y2+2.0}] 0.5
    set ::pin($name,t) [list $xt [fy [expr {$y2+2.0}]]]
    set ::flip 0
    return [list $x2 $y2]
}

# A bottom-plate tab on a capacitor's side edge, at height y.
proc sidetab {name x y dir} {
    rect metal5 $x [expr {$y-1.0}] [expr {$x+3.0*$dir}] [expr {$y+1.0}]
    set xv [expr {$x+2.0*$dir}]
    via via4 $xv $y 0.5
    set ::pin($name,b) [list $xv $y]
}

# Guard ring: p+ to vss, or n+ in its own n-well to vdd; 0.6 um strips.
proc ring {kind x1 y1 x2 y2} {
    lassign [expr {$kind eq "vss" ? {psd psc} : {nsd nsc}}] diff cont
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+0.6}]  $x1 [expr {$y2-0.6}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+0.6}] $y2  [expr {$x2-0.6}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect $cont [expr {$a+0.1}] [expr {$b+0.1}] [expr {$c-0.1}] [expr {$d-0.1}]
    }
    if {$kind eq "vdd"} { rect nwell [expr {$x1-0.6}] [expr {$y1-0.6}] [expr {$x2+0.6}] [expr {$y2+0.6}] }
}

# A tap strip, p+ (vss) or n+ (vdd), 0.6 um tall.
proc tapstrip {kind x1 x2 y} {
    lassign [expr {$kind eq "vss" ? {psd psc} : {nsd nsc}}] diff cont
    rect $diff $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
    rect $cont [expr {$x1+0.1}] [expr {$y-0.2}] [expr {$x2-0.1}] [expr {$y+0.2}]
}

# ----------------------------------------------------------------------------
# Wires
# ----------------------------------------------------------------------------
# Metal2 and Metal4 run vertically, Metal3 horizontally. Each wire is
# recorded with its net, so that the script stops on two nets' wires
# drawn too close, and so that each net's drawn length can be stated.
set wires {}
proc wire {layer net x1 y1 x2 y2} {
    set w [expr {$layer eq "metal4" ? 0.2 : 0.15}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1,$x2)-$w}] [expr {$y1-$w}] [expr {max($x1,$x2)+$w}] [expr {$y1+$w}]
    } else {
        rect $layer [expr {$x1-$w}] [expr {min($y1,$y2)-$w}] [expr {$x1+$w}] [expr {max($y1,$y2)+$w}]
    }
    lappend ::wires [list $layer $net [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
    if {![info exists ::length($net)]} { set ::length($net) 0.0 }
    set ::length($net) [expr {$::length($net) + abs($x2-$x1) + abs($y2-$y1)}]
}

# Metal2 from a pin to a Metal3 strap at y.
proc drop {pin y} {
    lassign $::pin($pin) x y0
    set net $::pinnet($pin)
    wire metal2 $net $x $y0 $x $y
    via via2 $x $y 0.2
    return $x
}

# Metal4 from a pin (through a Metal3 pad) to a Metal3 strap at y.
proc drop4 {pin y} {
    lassign $::pin($pin) x y0
    set net $::pinnet($pin)
    via via2 $x $y0 0.2
    via via3 $x $y0 0.25
    wire metal4 $net $x $y0 $x $y
    via via3 $x $y 0.25
    return $x
}

# A Metal3 strap at y over x1..x2; a Metal4 riser at x between two straps.
proc strap {net y x1 x2} { wire metal3 $net $x1 $y $x2 $y }
proc riser {net x y1 y2} {
    wire metal4 $net $x $y1 $x $y2
    via via3 $x $y1 0.25
    via via3 $x $y2 0.25
}

# Pins dropped to one strap, which spans them and any extra x.
proc join {net y pins {extra {}}} {
    set xs $extra
    foreach p $pins { lappend xs [drop $p $y] }
    strap $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# A Metal1 ring or strip to a Metal3 strap at y: via1 at x y0, Metal2 up or down.
proc tie {net x y0 y} {
    via via1 $x $y0 0.2
    wire metal2 $net $x $y0 $x $y
    via via2 $x $y 0.2
}

# Labels: ports on their metal in the top cell, internal nets by the
# schematic's flat names, so that the extracted netlist carries them.
proc mark {net layer x y {port 0}} {
    box values [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label $net c $layer
    if {$port} { port make }
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The pad is on the left. The stack's two RF nodes meet the switch quads
# on a vertical axis xa: rf_p, N_CG and the lower quad to the left, rf_n,
# P_CS and the upper quad mirrored to the right. Nothing but the stack
# devices and the switches joins the RF nodes: every capacitance on them
# is commutated by the LO (Design failures, section 20). N_CG sits nearest
# the pad so that rf_in stays short;
# g_cs, behind 5.3 pF, takes the long way to P_CS. The LO buffers sit
# above the quads and drive a four-track gate bus between them.
set xa 282.2

# bottom: the mute's pad-side capacitor
cap cmp  rf_in mute_p  60 2 0     0  122.2 3.0

# channel A, under the stack devices
array set ya {vss 130.0 mute_g 130.9 g_cs 131.8 g_cg 132.7 rf_in 133.6 vdd 134.5}

# pad side: mute shunt switch and its hold resistor, gate capacitor,
# coupling capacitor (plates leaving downward, into channel A)
set rowy 140.0
set cursor 1.0
mos mmp sg13_lv_nmos mute_p mute_g vss 200 0.13 50
tapstrip vss -1.0 28.0 148.8
res rmp mute_p vss 0.5 40 32.0 160.0
cap ccg g_cg  vss  45 1 40.0 139.0 43.2 3.0 1
cap cac rf_in g_cs 60 1 92.0 139.0 58.2 3.0 1
res rcg vb_cg g_cg 1 12  160.0 146.0
res rcs vb_p  g_cs 1 5.6 166.0 146.0

# stack devices, flipped so that each drain faces its quad; guard rings
set rowy 140.0; set flip 1; set axis $rowy
set cursor [expr {$xa - 30.0 - 7.02}]
mos ncg sg13_lv_nmos rf_p g_cg rf_in 96 0.13 24
set cursor [expr {$xa + 30.0 - 11.1}]
mos pcs sg13_lv_pmos rf_n g_cs vdd 160 0.13 40
set flip 0
ring vss [expr {$xa-30.0-8.7}] 135.1 [expr {$xa-30.0+8.5}] 144.9
ring vdd [expr {$xa+30.0-12.8}] 135.1 [expr {$xa+30.0+12.6}] 144.9

# switch quads, interdigitated
# Lower quad (rf_p, 21 um a switch): three 5-finger segments a switch in
# the order 0 90 180 270 180 0 270 90 270 90 180 0, so that opposite
# phases share a centroid (0 and 180 at 5.33 segments, 90 and 270 at
# 5.67). Upper quad (rf_n, 45 um): two 11-finger segments a switch,
# 0 90 180 270 270 180 90 0, all four centroids on its centre.
set wswl 21.0                ;# lower switch, as spice/mixer.sp
set yrf 147.0
set rowy 151.5
tapstrip vss [expr {$xa-58.0}] [expr {$xa+65.0}] 148.5
array set lower {0 mix_ip 90 mix_qp 180 mix_in 270 mix_qn}
array set upper {0 mix_in 90 mix_qn 180 mix_ip 270 mix_qp}
set cursor [expr {$xa - 57.6}]
set segs {}
foreach {ph k} {0 a 90 a 180 a 270 a 180 b 0 b 270 b 90 b 270 c 90 c 180 c 0 c} {
    mos sl$ph$k sg13_lv_nmos rf_p g$ph $lower($ph) [expr {$wswl/3.0}] 0.13 5
    lappend segs sl$ph$k
}
set cursor [expr {$xa + 1.8}]
foreach {ph k} {0 a 90 a 180 a 270 a 270 b 180 b 90 b 0 b} {
    mos su$ph$k sg13_lv_nmos rf_n g$ph $upper($ph) 22.5 0.13 11
    lappend segs su$ph$k
}

# LO buffers: NMOS row, middle channel, PMOS row (flipped), n-well tap.
# Each phase is the same drawing moved by one pitch, so the four drive
# alike. Both drivers are separate one-finger devices (matching).
# Heights from the block's foot yb: its lower straps, the NMOS row, the
# middle channel, the PMOS row, its upper straps, the n-well tap.
set yb 170.9
set ydn_lob $yb; set ydn_s [expr {$yb+0.9}]
set yn [expr {$yb+6.9}]
set yp [expr {$yb+22.9}]
foreach {net dy} {s 14.0 vss 14.9 lo 15.8 en_i 16.7 lob 17.6 vdd 18.5} { set ym($net) [expr {$yb+$dy}] }
set yup_lob [expr {$yb+27.4}]; set yup_g [expr {$yb+28.3}]
set yptap [expr {$yb+12.7}]; set yntap [expr {$yb+29.7}]
set bx0 [expr {$xa - 36.0}]
# driver fingers, NAND sizes, as spice/mixer.sp
set wdn 4.5; set wdp 5.5; set wnen 36; set wnlo 12
foreach ph {0 90 180 270} {
    set bx [expr {$bx0 + [lsearch {0 90 180 270} $ph]*18.0}]
    set rowy $yn; set cursor $bx
    mos nda$ph sg13_lv_nmos g$ph   lob$ph vss   $wdn 0.13 1
    mos ndb$ph sg13_lv_nmos g$ph   lob$ph vss   $wdn 0.13 1
    mos na$ph  sg13_lv_nmos lob$ph lo$ph  s$ph  $wnlo 0.26 2
    mos nb$ph  sg13_lv_nmos s$ph   en_i   vss   $wnen 0.13 6
    set rowy $yp; set cursor $bx; set flip 1; set axis $yp
    foreach f {a b c d} { mos pd$f$ph sg13_lv_pmos g$ph lob$ph vdd $wdp 0.13 1 }
    mos pa$ph  sg13_lv_pmos lob$ph lo$ph  vdd   10  0.26 2
    mos pb$ph  sg13_lv_pmos lob$ph en_i   vdd   0.5 0.13 1
    set flip 0
}

# enable and mute inverters, NMOS under PMOS at one x
set cx [expr {$bx0 + 72.0}]
set rowy $yn; set cursor $cx
mos mean sg13_lv_nmos en_b   en     vss 0.5 0.13 1
mos mebn sg13_lv_nmos en_i   en_b   vss 1   0.13 1
mos mi1n sg13_lv_nmos mute_b mute   vss 0.5 0.13 1
mos mi2n sg13_lv_nmos mute_g mute_b vss 2   0.13 1
set rowy $yp; set cursor $cx; set flip 1; set axis $yp
mos meap sg13_lv_pmos en_b   en     vdd 1   0.13 1
mos mebp sg13_lv_pmos en_i   en_b   vdd 2   0.13 1
mos mi1p sg13_lv_pmos mute_b mute   vdd 1   0.13 1
mos mi2p sg13_lv_pmos mute_g mute_b vdd 4   0.13 2
set flip 0
set xend [expr {$cx + 12.0}]
tapstrip vss [expr {$bx0-1.0}] $xend $yptap
tapstrip vdd [expr {$bx0-1.0}] $xend $yntap
rect nwell [expr {$bx0-1.6}] [expr {$yb+19.1}] [expr {$xend+0.6}] [expr {$yb+30.6}]

# ----------------------------------------------------------------------------
# Routes
# ----------------------------------------------------------------------------
# rf_p and rf_n: one strap each under its quad, mirrored about xa; the
# drains of the stack device and of every segment drop straight onto it.
set pp {ncg,d}; set pn {pcs,d}
foreach s $segs {
    if {[string match sl* $s]} { lappend pp $s,d } else { lappend pn $s,d }
}
join rf_p $yrf $pp
join rf_n $yrf $pn

# channel A: the stack devices' gates and sources, the pad side's plates
join rf_in $ya(rf_in) {ncg,s}
riser rf_in [lindex $pin(cmp,t) 0] [lindex $pin(cmp,t) 1] $ya(rf_in)
riser rf_in [lindex $pin(cac,t) 0] [lindex $pin(cac,t) 1] $ya(rf_in)
strap rf_in $ya(rf_in) [lindex $pin(cmp,t) 0] [lindex $pin(ncg,s) 0]
join g_cg $ya(g_cg) {ncg,g rcg,b} [list [lindex $pin(ccg,t) 0]]
riser g_cg [lindex $pin(ccg,t) 0] [lindex $pin(ccg,t) 1] $ya(g_cg)
join g_cs $ya(g_cs) {pcs,g rcs,b} [list [lindex $pin(cac,b) 0]]
riser g_cs [lindex $pin(cac,b) 0] [lindex $pin(cac,b) 1] $ya(g_cs)
join vdd $ya(vdd) {pcs,s} [list [expr {$xa+30.0-12.5}] [expr {$xa+52.0}]]
tie vdd [expr {$xa+30.0-12.5}] 135.4 $ya(vdd)
tie vss [expr {$xa-30.0-8.4}] 135.4 $ya(vss)

# mute: pad shunt, hold resistor, gate line
join mute_p 136.0 {mmp,d rmp,b} [list [lindex $pin(cmp,b) 0]]
riser mute_p [lindex $pin(cmp,b) 0] [lindex $pin(cmp,b) 1] 136.0
drop4 mmp,g $ya(mute_g)
set xmg [expr {$xa + 46.5}]
strap mute_g $ya(mute_g) [lindex $pin(mmp,g) 0] $xmg

# vss: channel A's strap, the pad side's column at x -1.5, the buffers'
# column at xa-60
set xv1 -1.5; set xv3 [expr {$xa-60.0}]
join vss $ya(vss) {} [list $xv1 [lindex $pin(ccg,b) 0] $xv3]
riser vss [lindex $pin(ccg,b) 0] [lindex $pin(ccg,b) 1] $ya(vss)
join vss 146.5 {mmp,s} [list $xv1]
join vss 182.0 {rmp,t} [list $xv1]
riser vss $xv1 $ya(vss) 146.5
riser vss $xv1 146.5 182.0
tie vss -0.5 148.8 146.5
tie vss [expr {$xa-57.5}] 148.5 $ya(vss)

# mix outputs and the gate bus over the quads
# Tracks from the quads up: the four IF nets, then g0 g90 g180 g270,
# each gate track between two vss shields, so that every phase sees the
# same neighbours (without them g270, on the edge, had 8% less wiring
# capacitance than the other three). Tracks and shields alternate at
# 1.5 um (1.2 um gaps): at 0.9 um the shields alone made a fifth of each
# bus's 50 fF.
set ymix [dict create mix_ip 154.4 mix_in 155.3 mix_qp 156.2 mix_qn 157.1]
set yg   [dict create 0 159.5 90 162.5 180 165.5 270 168.5]
set yshield {158.0 161.0 164.0 167.0 170.0}
set xbus1 [expr {$xa - 58.0}]; set xbus2 [expr {$xa + 66.0}]
dict for {net y} $ymix {
    set ps {}
    foreach s $segs { if {$pinnet($s,s) eq $net} { lappend ps $s,s } }
    join $net $y $ps [list [expr {$xa + 70.0}]]
}

# buffers' own wiring, one phase after another, all alike
foreach ph {0 90 180 270} {
    set bx [expr {$bx0 + [lsearch {0 90 180 270} $ph]*18.0}]
    # lob: NAND output, drivers' gates, a riser through both rows
    set xl [expr {$bx + 12.8}]
    join lob$ph $ydn_lob "na$ph,d" [list $xl]
    join lob$ph $ym(lob) "nda$ph,g ndb$ph,g pda$ph,g pdb$ph,g pdc$ph,g pdd$ph,g" [list $xl]
    join lob$ph $yup_lob "pa$ph,d pb$ph,d" [list $xl]
    riser lob$ph $xl $ydn_lob $ym(lob)
    riser lob$ph $xl $ym(lob) $yup_lob
    # s: between the LO input NMOS and the enable NMOS
    set xs [lindex $pin(na$ph,s) 0]
    join s$ph $ydn_s "nb$ph,d" [list $xs]
    join s$ph $ym(s) "na$ph,s" [list $xs]
    riser s$ph $xs $ydn_s $ym(s)
    # lo input
    join lo$ph $ym(lo) "na$ph,g pa$ph,g"
    # sources and tap ties
    foreach p "nda$ph,s ndb$ph,s nb$ph,s" { drop $p $ym(vss) }
    foreach p "pda$ph,s pdb$ph,s pdc$ph,s pdd$ph,s pa$ph,s pb$ph,s" { drop $p $ym(vdd) }
    tie vss [expr {$bx + 11.3}] $yptap $ym(vss)
    set xt [expr {$bx + 16.0}]
    via via1 $xt $yntap 0.2; via via2 $xt $yntap 0.2
    riser vdd $xt $yntap $ym(vdd)
    foreach p "nb$ph,g pb$ph,g" { drop $p $ym(en_i) }
}
strap vss  $ym(vss)  $xv3 $xend
strap en_i $ym(en_i) [expr {$bx0}] [expr {$cx + 3.6}]
strap vdd  $ym(vdd)  $bx0 [expr {$xa + 52.0}]
riser vss $xv3 $ya(vss) $ym(vss)
riser vdd [expr {$xa + 52.0}] $ya(vdd) $ym(vdd)

# inverters: gates joined straight through, outputs by risers
foreach {n p} {mean meap mebn mebp mi1n mi1p mi2n mi2p} {
    lassign $pin($n,g) x y1
    wire metal2 $pinnet($n,g) $x $y1 $x [lindex $pin($p,g) 1]
    drop $n,s $ym(vss)
    drop $p,s $ym(vdd)
}
# Each output's riser stands beside the devices, with a Metal3 jog to
# the next inverter's gate line.
foreach {net n p x next} [list en_b mean meap [expr {$cx-0.5}] mebn mute_b mi1n mi1p [expr {$cx+7.0}] mi2n] {
    join $net $ydn_lob "$n,d" [list $x]
    join $net $yup_lob "$p,d" [list $x]
    riser $net $x $ydn_lob $ym(lo)
    riser $net $x $ym(lo) $yup_lob
    set xg [lindex $pin($next,g) 0]
    strap $net $ym(lo) $x $xg
    via via2 $xg $ym(lo) 0.2
}
drop4 mebn,d $ym(en_i)
drop4 mebp,d $ym(en_i)
join mute_g $ydn_s {mi2n,d} [list $xmg]
join mute_g $yup_g {mi2p,d} [list $xmg]
riser mute_g $xmg $ydn_s $yup_g
riser mute_g $xmg $ya(mute_g) $ydn_s

# gate bus
# Each phase: the bus track over the whole quad row, five segment gate
# taps in Metal2, two driver drains and the PMOS drivers' riser in
# Metal4. The tracks lie at different heights, so the drawn lengths
# differ by 9 um a track; a stub on each shorter bus's right end makes
# them equal, with the same five gates, two drivers and two shields on
# each. Equal lengths left g0 1.9% lighter than g270 in Magic's
# extraction, so each stub carries a trim (trim, in um, set from the
# extraction): 44.51 to 44.52 fF of wiring a phase.
foreach ph {0 90 180 270} {
    set y [dict get $yg $ph]
    foreach s $segs { if {$pinnet($s,g) eq "g$ph"} { drop $s,g $y } }
    drop4 nda$ph,d $y
    drop4 ndb$ph,d $y
    join g$ph $yup_g "pda$ph,d pdb$ph,d pdc$ph,d pdd$ph,d"
    riser g$ph [lindex $pin(nda$ph,d) 0] [lindex $pin(nda$ph,d) 1] $yup_g
    strap g$ph $y $xbus1 $xbus2
}
set trim [dict create 0 10.0 90 6.5 180 2.4 270 0.0]
set longest 0
foreach ph {0 90 180 270} { set longest [expr {max($longest, $length(g$ph))}] }
set maxstub 0
foreach ph {0 90 180 270} {
    set stub [expr {$longest - $length(g$ph) + [dict get $trim $ph]}]
    set maxstub [expr {max($maxstub, $stub)}]
    if {$stub > 0.01} { strap g$ph [dict get $yg $ph] $xbus2 [expr {$xbus2 + $stub}] }
    puts [format "gate route g%s: %.2f um, stub %.2f um" $ph $length(g$ph) $stub]
}
foreach y $yshield {
    strap vss $y $xv3 [expr {$xbus2 + $maxstub}]
    via via3 $xv3 $y 0.25
}
foreach net {rf_p rf_n rf_in} { puts [format "route %s: %.2f um" $net $length($net)] }

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
mark rf_in  metal3 [lindex $pin(cmp,t) 0] $ya(rf_in) 1
mark vss    metal3 $xv1 $ya(vss) 1
mark vdd    metal3 [expr {$xa+52.0}] $ya(vdd) 1
mark vb_cg  metal2 {*}$pin(rcg,t) 1
mark vb_p   metal2 {*}$pin(rcs,t) 1
foreach ph {0 90 180 270} {
    mark lo$ph metal3 [lindex $pin(na$ph,g) 0] $ym(lo) 1
    mark xmix_g$ph   metal3 $xbus1 [dict get $yg $ph]
    mark xmix_lob$ph metal3 [lindex $pin(na$ph,d) 0] $ydn_lob
    mark xmix_s$ph   metal3 [lindex $pin(nb$ph,d) 0] $ydn_s
}
mark en   metal2 [lindex $pin(mean,g) 0] $ym(s) 1
mark mute metal2 [lindex $pin(mi1n,g) 0] $ym(s) 1
dict for {net y} $ymix { mark $net metal3 [expr {$xa + 70.0}] $y 1 }
mark rf_p         metal3 [lindex $pin(ncg,d) 0] $yrf
mark rf_n         metal3 [lindex $pin(pcs,d) 0] $yrf
mark xlna_g_cg    metal3 [lindex $pin(ncg,g) 0] $ya(g_cg)
mark xlna_g_cs    metal3 [lindex $pin(pcs,g) 0] $ya(g_cs)
mark xlna_mute_p  metal3 [lindex $pin(mmp,d) 0] 136.0
mark xlna_mute_g  metal3 $xmg $ya(mute_g)
mark xlna_mute_b  metal3 [lindex $pin(mi1n,d) 0] $ydn_lob
mark xmix_en_b    metal3 [lindex $pin(mean,d) 0] $ydn_lob
mark xmix_en_i    metal3 $bx0 $ym(en_i)

# ----------------------------------------------------------------------------
# Spacing check
# ----------------------------------------------------------------------------
# Wires of two nets on one layer closer than 0.7 um between centre lines
# (a via pad and the spacing rule) stop the script.
set clash 0
set n [llength $wires]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $wires $i] l1 n1 ax1 ay1 ax2 ay2
    for {set j [expr {$i+1}]} {$j < $n} {incr j} {
        lassign [lindex $wires $j] l2 n2 bx1 by1 bx2 by2
        if {$l1 ne $l2 || $n1 eq $n2} continue
        if {$ax1 < $bx2 + 0.7 && $bx1 < $ax2 + 0.7 && $ay1 < $by2 + 0.7 && $by1 < $ay2 + 0.7} {
            puts "clash: $l1 $n1 ($ax1 $ay1 $ax2 $ay2) and $n2 ($bx1 $by1 $bx2 $by2)"
            incr clash
        }
    }
}
if {$clash} { puts "clashes: $clash"; quit -noprompt }

select top cell
file mkdir build/layout
gds write build/layout/core.gds
puts "core: [llength $wires] wires"
quit -noprompt
