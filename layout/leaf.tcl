# a drawn leaf extracted as signoff extracts it, with parallel fingers merged into one with M=n, and its LEF
# run from the output folder with CELL, GDS, OUT and LEF set
crashbackups stop
drc off
gds read $::env(GDS)
load $::env(CELL)
select top cell
expand
port makeall
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o $::env(OUT)
lef write $::env(LEF)
quit -noprompt
