set out [file normalize $::env(REVIEW_OUT)]
file mkdir $out
addpath [file normalize lib/leaf]
addpath [file normalize build/mag]
foreach cell $::env(REVIEW_CELLS) {
    load $cell -silent
    select top cell
    set here [pwd]
    cd $out
    extract path .
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o [file join $out $cell.spice]
    cd $here
}
