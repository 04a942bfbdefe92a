* zipfa_fa_multi_1: multi-output dynamic full adder, M6 in its final position, keepers and static output stages
.subckt zipfa_fa_multi_1 A B CI CLK S_N CO VDD VSS
* input inverters, for the carry network on the inverted inputs
XP1 an A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN1 an A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP2 bn B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN2 bn B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP3 cn CI VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN3 cn CI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* precharge of the carry node, the sum node and x while CLK is low, and the foot
XP4 c CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP5 sn CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP6 x CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN4 f CLK VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
* bridge network on the inverted inputs: c falls when the carry is 0
XN5 c an p VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XN6 c bn q VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XN7 p cn q VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XN8 p bn f VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XN9 q an f VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
* sum from equation (4): sn through M6 and A || B || CI onto the carry network, or through A B CI in series
XM6 x x sn VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN10 x A c VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XN11 x B c VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XN12 x CI c VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XN13 sn A s1 VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XN14 s1 B s2 VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XN15 s2 CI f VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
* carry: an inverter on c drives the keeper of c and the output inverter
XN16 cb c VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP7 cb c VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP8 c cb VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
XN17 CO cb VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XP9 CO cb VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
* sum: sb = !(sn & x) rises when sn falls through the series stack or x through the carry network
XN18 sb x sm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN19 sm sn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP10 sb x VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP11 sb sn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP12 sn sb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XP13 x sb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XN20 S_N sb VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XP14 S_N sb VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
.ends
