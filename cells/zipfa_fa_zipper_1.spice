* zipfa_fa_zipper_1: Zipper NP-CMOS full adder, bridge carry stage and keepers
.subckt zipfa_fa_zipper_1 A B CI CLK CLK_N S_N CO_N VDD VSS
* n-stage, CO_N = !(CLK (A B + A CI + B CI)), precharged high while CLK is low
XP1 CO_N CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN1 f CLK VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
* bridge network between CO_N and the foot node f
XN2 CO_N A p VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN3 CO_N B q VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN4 p CI q VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN5 p B f VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN6 q A f VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
* CO_N keeper, a weak pmos driven by an inverter on the node
XN7 cb CO_N VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XP2 cb CO_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP3 CO_N cb VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
* p-stage, S_N = CLK !(A ^ B ^ CI) from Sum = CO_N (A + B + CI) + A B CI with CO_N = !CO, predischarged low while CLK_N is high
XN8 S_N CLK_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP4 h CLK_N VDD VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
XP5 m A h VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
XP6 h B m VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
XP7 m CI h VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
XP8 u B m VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
XP9 v A u VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
XP10 S_N CI v VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
XP11 m CO_N S_N VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
* S_N keeper, a weak nmos driven by an inverter on the node
XN9 sb S_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP12 sb S_N VDD VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
XN10 S_N sb VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
.ends
