set cell $::env(EIS_CELL)
set folder [file normalize build/pex]
file mkdir $folder build/ext/pex
addpath [file normalize build/mag]
load $cell -silent
select top cell
cd build/ext/pex
extract path .
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o [file join $folder $cell.spice]
