# Capacitance-only extraction of the drawn block, with the settings of the sign-off extraction.
# Fingers stay separate here. weaver.fingers merges them for the benches.
crashbackups stop
drc off
gds read build/layout/ml_quad.gds
load ml_quad
select top cell
expand

file mkdir build/extracted
cd build/extracted
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ml_quad_magic.spice
quit -noprompt
