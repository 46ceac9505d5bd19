* satlink_mux2_1, extracted by Magic
.subckt satlink_mux2_1 A A_N B B_N S S_N Y Y_N VBN VDD VSS
X0 Y_N VDD VSS rppd l=2.6u w=0.5u
X1 Y B_N nb VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.544p ps=3.88u w=1.6u l=0.13u pre_layout=0
X2 tl sb nb VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.13u pre_layout=0
X3 nb sb tl VSS sg13_lv_nmos ad=0.5831p pd=4.11u as=0.32585p ps=2.095u w=1.715u l=0.13u pre_layout=0
X4 na A Y_N VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.13u pre_layout=0
X5 Y_N A na VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.13u pre_layout=0
X6 na A_N Y VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.13u pre_layout=0
X7 VDD sb VSS rppd l=5.5u w=0.5u
X8 Y_N B nb VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.544p ps=3.88u w=1.6u l=0.13u pre_layout=0
X9 nb B_N Y VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.13u pre_layout=0
X10 tl VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X11 na A Y_N VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.13u pre_layout=0
X12 Y A_N na VSS sg13_lv_nmos ad=0.544p pd=3.88u as=0.304p ps=1.98u w=1.6u l=0.13u pre_layout=0
X13 nb B Y_N VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.13u pre_layout=0
X14 Y B_N nb VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.13u pre_layout=0
X15 tl VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X16 VSS VBN tl VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X17 na sa tl VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.13u pre_layout=0
X18 VSS VBN tl VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X19 Y_N A na VSS sg13_lv_nmos ad=0.544p pd=3.88u as=0.304p ps=1.98u w=1.6u l=0.13u pre_layout=0
X20 VSS VBN tp VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X21 tp VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X22 Y_N B nb VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.13u pre_layout=0
X23 nb B_N Y VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.13u pre_layout=0
X24 na sa tl VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.5831p ps=4.11u w=1.715u l=0.13u pre_layout=0
X25 tl sa na VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.13u pre_layout=0
X26 VDD Y VSS rppd l=2.6u w=0.5u
X27 sb S_N tp VSS sg13_lv_nmos ad=0.2546p pd=1.72u as=0.4556p ps=3.36u w=1.34u l=0.13u pre_layout=0
X28 nb B Y_N VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.13u pre_layout=0
X29 Y B_N nb VSS sg13_lv_nmos ad=0.544p pd=3.88u as=0.304p ps=1.98u w=1.6u l=0.13u pre_layout=0
X30 tl sa na VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.13u pre_layout=0
X31 na sa tl VSS sg13_lv_nmos ad=0.5831p pd=4.11u as=0.32585p ps=2.095u w=1.715u l=0.13u pre_layout=0
X32 sa VDD VSS rppd l=5.5u w=0.5u
X33 VSS VBN tl VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X34 tl VBN VSS VSS sg13_lv_nmos ad=0.5831p pd=4.11u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X35 na sa tl VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.13u pre_layout=0
X36 tp S_N sb VSS sg13_lv_nmos ad=0.2546p pd=1.72u as=0.2546p ps=1.72u w=1.34u l=0.13u pre_layout=0
X37 Y_N B nb VSS sg13_lv_nmos ad=0.544p pd=3.88u as=0.304p ps=1.98u w=1.6u l=0.13u pre_layout=0
X38 tl VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X39 VSS VBN tl VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X40 tl sa na VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.13u pre_layout=0
X41 tp VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X42 VSS VBN tp VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X43 sb S_N tp VSS sg13_lv_nmos ad=0.4556p pd=3.36u as=0.2546p ps=1.72u w=1.34u l=0.13u pre_layout=0
X44 VSS VBN tp VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X45 tp VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X46 VSS VBN tp VSS sg13_lv_nmos ad=0.5831p pd=4.11u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X47 nb sb tl VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.13u pre_layout=0
X48 sa S tp VSS sg13_lv_nmos ad=0.2546p pd=1.72u as=0.4556p ps=3.36u w=1.34u l=0.13u pre_layout=0
X49 tl sb nb VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.13u pre_layout=0
X50 tp S sa VSS sg13_lv_nmos ad=0.2546p pd=1.72u as=0.2546p ps=1.72u w=1.34u l=0.13u pre_layout=0
X51 VSS VBN tp VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X52 tp VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X53 sa S tp VSS sg13_lv_nmos ad=0.4556p pd=3.36u as=0.2546p ps=1.72u w=1.34u l=0.13u pre_layout=0
X54 tp VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.5831p ps=4.11u w=1.715u l=0.3u pre_layout=0
X55 nb sb tl VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.13u pre_layout=0
X56 VSS VBN tl VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X57 Y A_N na VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.544p ps=3.88u w=1.6u l=0.13u pre_layout=0
X58 nb sb tl VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.5831p ps=4.11u w=1.715u l=0.13u pre_layout=0
X59 tl sb nb VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.13u pre_layout=0
X60 VSS VBN tl VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X61 tl VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X62 tl VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X63 tl VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.5831p ps=4.11u w=1.715u l=0.3u pre_layout=0
X64 Y_N A na VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.544p ps=3.88u w=1.6u l=0.13u pre_layout=0
X65 na A_N Y VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.13u pre_layout=0
X66 Y A_N na VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.13u pre_layout=0
Cw0 A A_N 1.441e-17
Cw1 A VDD 1.8694e-16
Cw2 A VSS 4.9091e-16
Cw3 A Y 9.4e-18
Cw4 A Y_N 1.9231e-16
Cw5 A na 1.4397e-16
Cw6 A sa 1.083e-17
Cw7 A tl 1.03e-18
Cw8 A_N VDD 1.8694e-16
Cw9 A_N VSS 4.8216e-16
Cw10 A_N Y 1.9219e-16
Cw11 A_N Y_N 2.12e-18
Cw12 A_N na 1.4101e-16
Cw13 A_N net_40_16_4_6 1.615e-17
Cw14 B B_N 1.441e-17
Cw15 B S_N 5.4e-18
Cw16 B VBN 2.13e-17
Cw17 B VDD 1.8694e-16
Cw18 B VSS 4.7521e-16
Cw19 B Y 1.18e-18
Cw20 B Y_N 1.9529e-16
Cw21 B nb 1.4329e-16
Cw22 B net_13_45_4_6 1.219e-17
Cw23 B sb 5.9e-18
Cw24 B_N VBN 1.931e-17
Cw25 B_N VDD 1.908e-16
Cw26 B_N VSS 4.871e-16
Cw27 B_N Y 1.8202e-16
Cw28 B_N Y_N 2.58e-18
Cw29 B_N nb 1.4336e-16
Cw30 B_N sb 1.313e-17
Cw31 B_N tl 2e-18
Cw32 S VBN 3.76e-18
Cw33 S VDD 6.407e-17
Cw34 S VSS 3.1391e-16
Cw35 S net_1_49_6_2 1.91e-18
Cw36 S sa 1.0858e-16
Cw37 S tp 7.281e-17
Cw38 S_N VBN 1.181e-17
Cw39 S_N VDD 6.407e-17
Cw40 S_N VSS 2.9601e-16
Cw41 S_N nb 3.98e-18
Cw42 S_N net_6_18_4_6 7.02e-18
Cw43 S_N sb 9.526e-17
Cw44 S_N tp 7.077e-17
Cw45 VBN VDD 1.75205e-15
Cw46 VBN VSS 2.32e-18
Cw47 VBN VSS 5.12902e-15
Cw48 VBN Y 6.851e-17
Cw49 VBN Y_N 6.497e-17
Cw50 VBN na 2.57e-18
Cw51 VBN nb 5.482e-17
Cw52 VBN net_1_49_6_2 1.11e-17
Cw53 VBN net_6_18_4_6 3.027e-17
Cw54 VBN sa 7.0893e-16
Cw55 VBN sb 2.11422e-15
Cw56 VBN tl 7.6655e-16
Cw57 VBN tp 5.6604e-16
Cw58 VDD VSS 4.1635e-16
Cw59 VDD VSS 2.14497e-15
Cw60 VDD Y 3.1244e-16
Cw61 VDD Y_N 2.5149e-16
Cw62 VDD na 3.426e-17
Cw63 VDD nb 3.267e-17
Cw64 VDD net_13_45_4_6 8.686e-17
Cw65 VDD net_1_49_6_2 5.499e-17
Cw66 VDD net_40_16_4_6 8.686e-17
Cw67 VDD net_6_18_4_6 1.9548e-16
Cw68 VDD sa 8.6888e-16
Cw69 VDD sb 5.8743e-16
Cw70 VDD tl 9.59e-17
Cw71 VDD tp 4.375e-17
Cw72 VSS Y 2.785e-17
Cw73 VSS Y 1.10104e-15
Cw74 VSS Y_N 7.625e-17
Cw75 VSS Y_N 1.35189e-15
Cw76 VSS na 8.1737e-16
Cw77 VSS nb 9.6219e-16
Cw78 VSS net_13_45_4_6 5.65e-18
Cw79 VSS net_13_45_4_6 2.9404e-16
Cw80 VSS net_1_49_6_2 6.759e-17
Cw81 VSS net_1_49_6_2 6.8839e-16
Cw82 VSS net_40_16_4_6 5.65e-18
Cw83 VSS net_40_16_4_6 2.8865e-16
Cw84 VSS net_6_18_4_6 1.068e-17
Cw85 VSS net_6_18_4_6 5.9288e-16
Cw86 VSS sa 4.469e-17
Cw87 VSS sa 1.85251e-15
Cw88 VSS sb 6.03e-18
Cw89 VSS sb 9.7053e-16
Cw90 VSS tl 4.92e-18
Cw91 VSS tl 2.7728e-15
Cw92 VSS tp 2.15e-18
Cw93 VSS tp 2.36356e-15
Cw94 Y Y_N 3.80408e-15
Cw95 Y na 1.02574e-15
Cw96 Y nb 1.04909e-15
Cw97 Y net_13_45_4_6 1.18e-18
Cw98 Y net_40_16_4_6 3.958e-17
Cw99 Y sa 2.9296e-15
Cw100 Y sb 5.437e-17
Cw101 Y tl 1.2902e-16
Cw102 Y_N na 1.15351e-15
Cw103 Y_N nb 1.14897e-15
Cw104 Y_N net_13_45_4_6 4.455e-17
Cw105 Y_N net_40_16_4_6 5.47e-18
Cw106 Y_N net_6_18_4_6 4.44e-18
Cw107 Y_N sa 3.3847e-16
Cw108 Y_N sb 1.8688e-16
Cw109 Y_N tl 1.231e-17
Cw110 na net_40_16_4_6 1.45e-18
Cw111 na sa 2.1314e-16
Cw112 na tl 1.9899e-15
Cw113 nb net_13_45_4_6 1.54e-18
Cw114 nb sa 1.09e-18
Cw115 nb sb 3.0118e-16
Cw116 nb tl 2.2489e-15
Cw117 nb tp 1.303e-17
Cw118 net_13_45_4_6 sa 5.31e-18
Cw119 net_1_49_6_2 net_6_18_4_6 8.79e-18
Cw120 net_1_49_6_2 sa 4.269e-17
Cw121 net_1_49_6_2 tp 3.32e-18
Cw122 net_6_18_4_6 sa 1.754e-17
Cw123 net_6_18_4_6 sb 3.037e-17
Cw124 net_6_18_4_6 tp 6.21e-18
Cw125 sa sb 2.0215e-15
Cw126 sa tl 2.6509e-16
Cw127 sa tp 5.895e-16
Cw128 sb tl 2.467e-16
Cw129 sb tp 5.1829e-16
Rfloat0 net_13_45_4_6 0 1e15
Rfloat1 net_1_49_6_2 0 1e15
Rfloat2 net_40_16_4_6 0 1e15
Rfloat3 net_6_18_4_6 0 1e15
.ends satlink_mux2_1
