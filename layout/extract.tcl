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
quit -noprompt
