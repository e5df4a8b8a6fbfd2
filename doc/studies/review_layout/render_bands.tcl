source eistile.tcl
set nfet nfet_g5v0d10v5
set pfet pfet_g5v0d10v5

# NFET BAND UNDER PFET BAND, ONE TRACK EACH
eis::block -name rv_np -ports {VDD VSS A}
eis::devices -block rv_np -name n -dev $nfet -grid 3x1 -devices {{A A VSS 2}}
eis::devices -block rv_np -name p -dev $pfet -grid 3x1 -devices {{A A VDD 2}}
eis::assemble -block rv_np

# PFET BAND UNDER NFET BAND
eis::block -name rv_pn -ports {VDD VSS A}
eis::devices -block rv_pn -name p -dev $pfet -grid 3x1 -devices {{A A VDD 2}}
eis::devices -block rv_pn -name n -dev $nfet -grid 3x1 -devices {{A A VSS 2}}
eis::assemble -block rv_pn

# TWO CAPACITOR ARRAYS SIDE BY SIDE, SENSITIVE PORT
eis::block -name rv_cc -ports {VSS A B}
eis::devices -block rv_cc -name n -dev $nfet -grid 4x1 -devices {{A A VSS 1} {B B VSS 1}}
eis::caparray -block rv_cc -name c1 -unit cap_mim_m3_1 -count 2 -centroid {L} -nets {C1 A VSS VSS}
eis::caparray -block rv_cc -name c2 -unit cap_mim_m3_1 -count 2 -centroid {L} -nets {C1 B VSS VSS}
eis::assemble -block rv_cc -bands {{n} {c1 c2}} -sensitive {A}

foreach cell {rv_np rv_pn rv_cc} {
    load $cell -silent
    select top cell
    expand
    drc style drc(full)
    drc check
    drc catchup
    set total 0
    set kinds {}
    foreach {why boxes} [drc listall why] {
        incr total [llength $boxes]
        lappend kinds "[llength $boxes] x $why"
    }
    puts "review: $cell $total DRC errors [join $kinds {; }]"
}
