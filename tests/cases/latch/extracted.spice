* satlink_latch_1 as Magic extracts it, cut to every tail finger and a few other devices
.subckt satlink_latch_1 D D_N CLK CLK_N Q Q_N VBN VDD VSS
X0 Q_N VDD VSS rppd l=2.6u w=0.5u
X1 Q D_N nt VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.544p ps=3.88u w=1.6u l=0.13u pre_layout=0
X2 tl ck nt VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.13u pre_layout=0
X3 nt ck tl VSS sg13_lv_nmos ad=0.5831p pd=4.11u as=0.32585p ps=2.095u w=1.715u l=0.13u pre_layout=0
X4 nh Q Q_N VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.13u pre_layout=0
X7 VDD ck VSS rppd l=5.5u w=0.5u
X24 nh ck_n tl VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.5831p ps=4.11u w=1.715u l=0.13u pre_layout=0
X10 tl VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X15 tl VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X16 VSS VBN tl VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X18 VSS VBN tl VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X20 VSS VBN tp VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X21 tp VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X33 VSS VBN tl VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X34 tl VBN VSS VSS sg13_lv_nmos ad=0.5831p pd=4.11u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X38 tl VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X39 VSS VBN tl VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X41 tp VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X42 VSS VBN tp VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X44 VSS VBN tp VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X45 tp VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X46 VSS VBN tp VSS sg13_lv_nmos ad=0.5831p pd=4.11u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X51 VSS VBN tp VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X52 tp VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X54 tp VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.5831p ps=4.11u w=1.715u l=0.3u pre_layout=0
X56 VSS VBN tl VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X60 VSS VBN tl VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X61 tl VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X62 tl VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X63 tl VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.5831p ps=4.11u w=1.715u l=0.3u pre_layout=0
Cw57 VBN VSS 5.12902e-15
Cw64 VBN tl 7.6655e-16
Cw65 VBN tp 5.6604e-16
Rfloat0 net_13_45_4_6 0 1e15
.ends satlink_latch_1
