source [file join [file dirname [info script]] .. eistile.tcl]
set nfet nfet_g5v0d10v5
set pfet pfet_g5v0d10v5
eis::block -name osc_core -ports {VDD VSS IO OUTI OUTQ}

# F TAILS, OUTPUT AND COPY PAIRS
eis::devices -block osc_core -name f_tails -dev $nfet -grid 10x2 -devices {
    {f_ra f_nz VSS 8} {f_rb f_nz VSS 8} {f_nzm f_nz VSS 4}
}
eis::devices -block osc_core -name f_out -dev $nfet -grid 20x2 -devices {
    {f_t gd VSS 26} {a1 f_q2 f_t 1} {b1 f_vg f_t 1}
    {f_ts gd VSS 10} {r5 f_q2 f_ts 1} {r6 f_vg f_ts 1}
}

# CONTROL DIODE, ITS COPIES, CLAMP SINKS, SERVO INPUT DIODES, FLOOR STACK
eis::devices -block osc_core -name control -dev $nfet -grid 19x2 -devices {
    {gd gd VSS 5} {hp gd VSS 5} {tp gd VSS 13} {fk gd VSS 1} {gc gd VSS 2}
    {nk nk VSS 2} {gd nk VSS 1} {sa sa VSS 1} {sb sb VSS 1}
    {kn iob VSS 1} {VDD kn gc 1}
    {ls1 iob VSS 1} {ls2 iob ls1 1} {ls3 iob ls2 1} {kl iob ls3 1} {lp iob VSS 1}
}

# RECTIFIER, DETECTOR AND GAIN CONTROL
eis::devices -block osc_core -name rectifier -dev $pfet -grid 12x2 -devices {
    {hp hp VDD 1} {r5 hp VDD 1} {r6 hp VDD 1} {r5 r5 VDD 1} {r6 r6 VDD 1}
    {fq fq VDD 4} {fk fk fq 4} {nk fk r5 1} {nk fk r6 1}
    {sa r6 VDD 1} {sb r5 VDD 1} {la hp VDD 1} {gc r5 la 3} {gc r6 la 3}
}
eis::devices -block osc_core -name gain -dev $pfet -grid 3x2 -devices {
    {gm pb VDD 1} {gd gc gm 1}
    {ec1 gc VDD 1} {ec2 gc ec1 1} {ec3 gc ec2 1} {kn gc ec3 1}
}

# GAIN FLOOR, Z CEILING, CATCH COPY AND x2 CEILING
eis::devices -block osc_core -name guards -dev $pfet -grid 8x2 -devices {
    {kl gc VDD 1} {lp kl gc 1}
    {zh pb VDD 2} {zh zh VDD 1} {zm zh VDD 1} {kap kap VDD 1} {kx kap km 1} {km pb VDD 2}
    {ch2 pb VDD 2} {ch2 ch2 VDD 1} {cx ch2 VDD 1}
}

# INPUT, CASCODE BIASES, STATE COPIES, CLAMPS, F STAGES
eis::devices -block osc_core -name bias -dev $nfet -grid 8x2 -devices {
    {IO IO iob 2} {iob iob VSS 2} {rsm iob VSS 2} {pb IO rsm 2}
    {pcsm iob VSS 2} {pcas IO pcsm 2} {nc1 nc1 VSS 2} {nc2 nc2 nc1 2}
}
eis::devices -block osc_core -name copies -dev $nfet -grid 9x2 -devices {
    {a1 x1 VSS 4} {b2 x1 VSS 2} {OUTI x1 VSS 1} {f_xfm x1 VSS 2}
    {a1 x2 VSS 2} {OUTQ x2 VSS 1} {f_zcm z VSS 2}
    {a1 a1 VSS 1} {b1 b1 VSS 1} {a2 a2 VSS 1} {b2 b2 VSS 1}
}
eis::devices -block osc_core -name clamps -dev $nfet -grid 21x2 -devices {
    {k1_cb k1_cb VSS 16} {k1_ct k1_ct k1_cb 2} {VDD k1_ct x1 2}
    {kap k1_ct a1 1} {VDD k1_ct b1 1}
    {k2_cb k2_cb VSS 16} {k2_ct k2_ct k2_cb 2} {VDD k2_ct x2 2}
}
eis::pair -block osc_core -name stage_a -dev $nfet -pattern {AB BA} \
    -nets {DA f_xin GA f_xin DB f_q2 GB f_vg S f_ra}
eis::pair -block osc_core -name stage_b -dev $nfet -pattern {AB BA} \
    -nets {DA f_q2 GA f_q2 DB f_w GB f_xin S f_rb}

# INTEGRATOR AND SERVO CASCODES
foreach {name x} {i1 x1 i2 x2} {
    eis::devices -block osc_core -name ${name}_cascodes -dev $nfet -grid 16x2 -devices [subst {
        {${name}_s ${name}_dd VSS 4} {${name}_pa nc2 ${name}_ca 8} {${name}_dd nc2 ${name}_cd 20}
    }]
}
eis::devices -block osc_core -name servo_cascodes -dev $nfet -grid 6x2 -devices {
    {sv_s sv_dd VSS 2} {sv_pa nc2 sv_ca 2} {sv_dd nc2 sv_cd 8}
}

# TRANSLINEAR LOOPS, Z START-UP CLAMP
eis::devices -block osc_core -name i1_loop -dev $nfet -grid 12x3 -devices {
    {i1_ca a1 i1_s 8} {x1 b1 i1_s 8} {i1_cd x1 i1_s 20}
}
eis::devices -block osc_core -name i2_loop -dev $nfet -grid 12x3 -devices {
    {i2_ca a2 i2_s 8} {x2 b2 i2_s 8} {i2_cd x2 i2_s 20}
}
eis::devices -block osc_core -name servo_loop -dev $nfet -grid 7x3 -devices {
    {sv_ca sa sv_s 2} {z sb sv_s 2} {sv_cd z sv_s 8} {zk z VSS 1} {VDD zk z 1}
    {zh z VSS 1} {zm zm VSS 1} {zl1 zm VSS 1} {zl2 zm zl1 1} {zl3 zm zl2 1} {z zm zl3 1}
}
# x2 CEILING
eis::devices -block osc_core -name x2_ceiling -dev $nfet -grid 2x3 -devices {
    {cy x2 VSS 1} {ch2 x2 cy 1} {cv iob VSS 1} {cx iob cv 1} {cx cx VSS 1} {x2 cx VSS 1}
}
# F BIAS AND CATCH SINK ON x1
eis::devices -block osc_core -name f_bias -dev $nfet -grid 10x3 -devices {
    {VDD f_vgg f_w 4} {f_nz f_vg f_nzm 4} {f_xin nc2 f_xfm 2} {f_pz nc2 f_zcm 2}
    {f_vgg f_vgg f_vg 8} {f_vg f_vg f_vgr 4} {f_vgr f_vgr VSS 1}
    {kw iob VSS 1} {kx iob kw 1} {kx kx VSS 1} {x1 kx VSS 1}
}

# PFET SOURCES, MIRRORS AND CASCODES
eis::mirror -block osc_core -name sources -dev $pfet -ratio {2 9 3 2 4 2 5 5 1 1 1 1} -grid 36x1 -nets {
    G pb S VDD D1 pb D2 sa1m D3 sb1m D4 sa2m D5 sb2m D6 sncm D7 i1_sdm D8 i2_sdm
    D9 sv_sdm D10 f_pgm D11 k1_scm D12 k2_scm
}
eis::devices -block osc_core -name startup -dev $pfet -grid 2x2 -devices {
    {zp1 pb VDD 1} {zp2 pb zp1 1} {zp3 pb zp2 1} {zk pb zp3 1}
}
eis::devices -block osc_core -name source_cascodes -dev $pfet -grid 15x2 -devices {
    {a1 pcas sa1m 3} {b1 pcas sb1m 1} {a2 pcas sa2m 1} {b2 pcas sb2m 1} {nc2 pcas sncm 1}
    {i1_dd pcas i1_sdm 1} {i2_dd pcas i2_sdm 1} {x1 pcas i1_mo 1} {x2 pcas i2_mo 1}
    {sv_dd pcas sv_sdm 1} {z pcas sv_mo 1} {f_pz pcas f_pzm 1} {f_nz pcas f_pnm 2}
    {f_xin pcas f_pf1m 1} {f_q2 pcas f_pf2m 1} {f_vgg pcas f_pgm 1}
    {k1_ct pcas k1_scm 1} {k2_ct pcas k2_scm 1} {pcas pcas pc1 8}
}
eis::devices -block osc_core -name mirrors -dev $pfet -grid 11x2 -devices {
    {pc1 pc1 VDD 8} {i1_pa i1_pa VDD 1} {i1_mo i1_pa VDD 1} {i2_pa i2_pa VDD 1}
    {i2_mo i2_pa VDD 1} {sv_pa sv_pa VDD 2} {sv_mo sv_pa VDD 2}
    {tp tp VDD 2} {sa1m tp VDD 2} {sb1m tp VDD 2}
}
eis::mirror -block osc_core -name f_mirror -dev $pfet -ratio {1 1 2 2} -grid 24x2 \
    -nets {G f_pz S VDD D1 f_pzm D2 f_pnm D3 f_pf1m D4 f_pf2m}

# CAPACITORS, BOTTOM PLATES ON THE QUIET RAIL
eis::caparray -block osc_core -name c_gc -unit cap_mim_m3_1 -count 4 -centroid {G} -nets {C1 gc VSS VSS}
eis::caparray -block osc_core -name c_z -unit cap_mim_m3_1 -count 4 -centroid {Z} -nets {C1 z VSS VSS}
eis::caparray -block osc_core -name c_int -unit cap_mim_m3_1 -count 8 -centroid {A B} -nets {C1 x1 C2 x2 VSS VSS}

# The gc array stands low, beside the control devices, because a third
# array in the top band would widen the block and lengthen every x1, x2 and z track.
eis::assemble -block osc_core -bands {
    {f_tails f_out control}
    {rectifier gain guards}
    {c_gc}
    {servo_cascodes i1_cascodes i2_cascodes}
    {sources}
    {mirrors startup f_mirror source_cascodes}
    {f_bias i1_loop servo_loop i2_loop x2_ceiling}
    {bias stage_a stage_b clamps copies}
    {c_z c_int}
} -sensitive {x1 x2 z gc}
eis::ring -cell osc_core -type ptap
eis::netlist osc_core ; eis::lef osc_core
eis::gds osc_core
