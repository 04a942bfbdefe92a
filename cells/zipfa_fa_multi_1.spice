* zipfa_fa_multi_1: multi-output dynamic full adder, M6 in its final position, keepers and a restoring stage
.subckt zipfa_fa_multi_1 A B CI CLK S_N CO VDD VSS
* input inverters, for the carry network on the inverted inputs
XP1 an A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN1 an A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP2 bn B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN2 bn B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP3 cn CI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN3 cn CI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* precharge of both outputs while CLK is low, and the foot
XP4 CO CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP5 S_N CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN4 f CLK VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
* bridge network on the inverted inputs: CO falls when the carry is 0
XN5 CO an p VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN6 CO bn q VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN7 p cn q VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN8 p bn f VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN9 q an f VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
* sum from equation (4): S_N through M6 and A || B || CI onto the carry network, or through A B CI in series
XM6 x x S_N VDD sg13_lv_pmos w=2u l=0.13u ng=1
XN10 x A CO VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN11 x B CO VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN12 x CI CO VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN13 S_N A s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN14 s1 B s2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XN15 s2 CI f VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
* CO keeper, a weak pmos driven by an inverter on the node
XN16 cb CO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP6 cb CO VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP7 CO cb VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
* S_N keeper and restoring nmos, both driven by a high-switching inverter on the node
XN17 sb S_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP8 sb S_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XP9 S_N sb VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1
XN18 S_N sb VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
.ends
