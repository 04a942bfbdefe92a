* zipfa_fa_cmos_1: conventional 28-transistor CMOS full adder (mirror carry and sum stages)
.subckt zipfa_fa_cmos_1 A B CI S CO VDD VSS
* carry stage, con = !(A B + CI (A + B))
XN1 x1 A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XN2 con B x1 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XN3 con CI x2 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XN4 x2 A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XN5 x2 B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XP1 x1p A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 con B x1p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP3 con CI x2p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP4 x2p A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP5 x2p B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* sum stage, sn = !(A B CI + con (A + B + CI))
XN6 y2 A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XN7 y1 B y2 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XN8 sn CI y1 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XN9 sn con y3 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XN10 y3 A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XN11 y3 B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XN12 y3 CI VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XP6 y2p A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP7 y1p B y2p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP8 sn CI y1p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP9 sn con y3p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP10 y3p A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP11 y3p B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP12 y3p CI VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* output inverters
XN13 CO con VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XP13 CO con VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN14 S sn VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XP14 S sn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
