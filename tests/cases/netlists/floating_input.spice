* The buffer with the gate of M1 on a net of its own, left floating; a deliberate test case
.subckt satlink_buf_1 A A_N Y Y_N VBN VDD VSS
XM1 Y_N A_FLOAT T VSS sg13_lv_nmos w=4.02u l=0.13u ng=3
XM2 Y A_N T VSS sg13_lv_nmos w=4.02u l=0.13u ng=3
XM3 T VBN VSS VSS sg13_lv_nmos w=24.01u l=0.3u ng=14
XR1 VDD Y_N VSS rppd w=0.5u l=2.6u b=0
XR2 VDD Y VSS rppd w=0.5u l=2.6u b=0
.ends satlink_buf_1
