# capacitance-only extraction of ota_core, flattened from its GDS so that wiring in the top cell
# couples to the generated devices as it does in the sign-off's own extraction
# (run in build/layout after ota_core.tcl)

drc off
crashbackups stop
gds read ota_core.gds
load ota_core
flatten ota_core_flat
load ota_core_flat
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ota_core_flat.spice

# one lone unit of each MIM size in the cell, extracted alike. Magic counts the met4 plate over
# the met3 plate as wiring capacitance, which the kit's model already holds, so
# merge_fingers.py takes this figure off each unit.
set sizes {}
set netlist [open ota_core_flat.spice]
foreach line [split [read $netlist] "\n"] {
    if {[string first sky130_fd_pr__cap_mim_m3_1 $line] < 0} continue
    if {![regexp {\sw=(\S+)} $line - w] || ![regexp {\sl=(\S+)} $line - l]} {
        error "unparsed MIM unit: $line"
    }
    if {[lsearch -exact $sizes [list $w $l]] < 0} {lappend sizes [list $w $l]}
}
close $netlist

set units [open ota_core_mim_units.spice w]
units internal
foreach size $sizes {
    lassign $size w l
    set name mim_unit_[string map {. p} $w]_[string map {. p} $l]
    load $name -silent
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_0 w $w l $l nx 1 ny 1
    flatten ${name}_flat
    load ${name}_flat
    extract all
    ext2spice -o ${name}.spice
    set source [open ${name}.spice]
    puts $units [read $source]
    close $source
}
close $units
quit -noprompt
