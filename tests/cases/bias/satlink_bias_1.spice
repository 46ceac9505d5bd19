* satlink_bias_1 in the extracted form, cut down by hand to its replica, its output stage and a few parasitics as a test case
.subckt satlink_bias_1 VBN REF VDD VSS
X0 rp VDD VSS rppd l=18.4u w=0.5u
X3 VSS VBN VSS VSS sg13_lv_nmos ad=0.342p pd=2.18u as=0.13299n ps=0.67437m w=1.8u l=1u pre_layout=0
X4 VSS VBN rl VSS sg13_lv_nmos ad=0.5831p pd=4.11u as=0.32585p ps=2.095u w=1.715u l=0.3u pre_layout=0
X15 VSS ma VBN VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X41 VBN fr ta VDD sg13_lv_pmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.5u pre_layout=0
X58 VDD rn fn VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X61 rp REF rt VSS sg13_lv_nmos ad=0.4182p pd=3.14u as=0.4182p ps=3.14u w=1.23u l=0.13u pre_layout=0
X70 rn VDD VSS rppd l=18.4u w=0.5u
X76 rn VDD rt VSS sg13_lv_nmos ad=0.4182p pd=3.14u as=0.4182p ps=3.14u w=1.23u l=0.13u pre_layout=0
X77 rt VDD rl VSS sg13_lv_nmos ad=0.6273p pd=4.37u as=0.6273p
+ ps=4.37u w=1.845u l=0.13u pre_layout=0
X89 rl VBN VSS VSS sg13_lv_nmos ad=0.32585p pd=2.095u as=0.5831p ps=4.11u w=1.715u l=0.3u pre_layout=0
Cw41 VBN rl 1.2718e-16
Cw44 VBN rt 1.826e-17
Cw67 VDD rl 2.825e-17
Cw70 VDD rt 6.766e-17
.ends satlink_bias_1
