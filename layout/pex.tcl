# ============================================================================
# pex.tcl : merged flat extraction of the core, capacitance only
# ============================================================================
# Run by Magic in batch from the project root after core.tcl (make layout).
# Parallel fingers merge into one device, written with ng fingers, which is
# what every bench simulates; signoff checks that it matches the schematic.

crashbackups stop
drc off
set out build/layout/core_pex.spice

gds read build/layout/core.gds
load core
flatten core_flat
load core_flat
cd build/layout
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o core_flat.spice
cd ../..

# Magic names the flattened copy: give the netlist the cell's own name.
set file [open build/layout/core_flat.spice]
set text [read $file]
close $file
regsub -all -line {^(\.subckt|\.ends) core_flat\M} $text {\1 core} text

# Merged fingers as one device of ng fingers
# Magic writes n merged fingers as one finger with M=n, which ngspice would
# give one finger's mismatch draw. Written as the whole device (w, areas
# and perimeters times n, ng = n), its draw covers the device's whole area,
# as the schematic's does. The LO drivers, drawn as one device of
# interleaved fingers each, merge as well, so a mismatch run of this
# netlist gives each driver one draw; the LO mismatch bench simulates the
# mixer's schematic.
proc fingers {line} {
    if {![regexp {^X.* M=([0-9]+)} $line -> n]} { return $line }
    regsub { M=[0-9]+} $line {} line
    foreach key {w ad as pd ps} {
        if {[regexp " $key=(\[0-9.e+-\]+)(\[a-z\]*)" $line -> value unit]} {
            regsub " $key=\[^ \]+" $line " $key=[format %.6g [expr {$value * $n}]]$unit" line
        }
    }
    return "$line ng=$n"
}
# Devices that benches probe
# Magic numbers the devices. Those that benches read (stack currents,
# headroom) take their schematic instance's flat name, with drain and
# source in the schematic's order, found by model, gate and channel nets.
set probed {
    xlna_xmcg  {sg13_lv_nmos xlna_g_cg rf_p rf_in}
    xlna_xmcs  {sg13_lv_pmos xlna_g_cs rf_n vdd}
    xmix_xs5   {sg13_lv_nmos xmix_g0   rf_n mix_in}
    xmix_xs6   {sg13_lv_nmos xmix_g90  rf_n mix_qn}
    xmix_xs7   {sg13_lv_nmos xmix_g180 rf_n mix_ip}
    xmix_xs8   {sg13_lv_nmos xmix_g270 rf_n mix_qp}
}
proc named {line} {
    set words [split $line " "]
    if {[llength $words] < 6 || ![string match X* [lindex $words 0]]} { return $line }
    lassign $words - d g s b model
    dict for {name key} $::probed {
        lassign $key m gate drain source
        if {$model ne $m || $g ne $gate} continue
        if {"$d $s" eq "$drain $source"} {
            dict unset ::probed $name
            return [join [list $name {*}[lrange $words 1 end]] " "]
        }
        if {"$d $s" eq "$source $drain"} {
            # drain and source change places, and so do their areas
            dict unset ::probed $name
            set rest [string map {ad= AS= as= AD= pd= PS= ps= PD=} [join [lrange $words 5 end] " "]]
            return [string tolower "$name $drain $g $source $b $rest"]
        }
    }
    return $line
}
# Resistor bodies
# Magic gives each rppd body a node of its own that only capacitors reach,
# so the DC operating point has a floating node and falls back on
# ngspice's transient one. Each capacitor on a body is split in halves,
# one to each end of its resistor.
set bodies {}
set file [open build/layout/core_flat.ext]
foreach line [split [read $file] \n] {
    if {[regexp {^device rsubckt rppd .*? "[^"]*" "([^"]+)" \S+ \S+ "([^"]+)" \S+ \S+ "([^"]+)"} $line -> body end1 end2]} {
        dict set bodies $body [list $end1 $end2]
    }
}
close $file
proc unbody {line} {
    if {![regexp {^(C\S+) (\S+) (\S+) ([0-9.eE+-]+)([a-zA-Z]*)} $line -> name a b value unit]} { return $line }
    if {![dict exists $::bodies $a] && ![dict exists $::bodies $b]} { return $line }
    set as [expr {[dict exists $::bodies $a] ? [dict get $::bodies $a] : [list $a]}]
    set bs [expr {[dict exists $::bodies $b] ? [dict get $::bodies $b] : [list $b]}]
    set part [expr {$value / ([llength $as] * [llength $bs])}]
    set out {}
    set k 0
    foreach x $as {
        foreach y $bs {
            if {$x ne $y} { lappend out "${name}_[incr k] $x $y [format %.6g $part]$unit" }
        }
    }
    return [join $out \n]
}
set lines {}
foreach line [split $text \n] { lappend lines [unbody [named [fingers $line]]] }
set text [join $lines \n]
if {[dict size $bodies] != 3 || [regexp {a_[0-9_]+#} $text]} {
    puts "core_pex: resistor bodies not all joined to their ends"
    exit 1
}
if {[dict size $probed]} {
    puts "core_pex: no device for [dict keys $probed]"
    exit 1
}
set file [open $out w]
puts -nonewline $file $text
close $file
puts "core_pex: [regexp -all -line {^X} $text] devices, [regexp -all -line {^C} $text] capacitors"
quit -noprompt
