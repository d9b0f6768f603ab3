# ============================================================================
# pex.tcl : merged flat extraction of the core, capacitance only
# ============================================================================
# Run by Magic in batch from the project root after core.tcl (make layout).
# Parallel fingers merge into one device with M=n, which is what every
# bench simulates; signoff checks that it matches the schematic.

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
set file [open $out w]
puts -nonewline $file $text
close $file
puts "core_pex: [regexp -all -line {^X} $text] devices, [regexp -all -line {^C} $text] capacitors"
quit -noprompt
