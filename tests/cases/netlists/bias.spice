* The bias cell's schematic for ngspice, with the substrate on VSS, the NWell on VDD and the ties left out
.subckt satlink_bias_1 VBN REF VDD VSS
XMRT RL VBN VSS VSS sg13_lv_nmos w=3.43u l=0.3u ng=2
XMRC RT VDD RL VSS sg13_lv_nmos w=1.845u l=0.13u ng=1
XMRU1 RN VDD RT VSS sg13_lv_nmos w=1.23u l=0.13u ng=1
XMRU2 RP REF RT VSS sg13_lv_nmos w=1.23u l=0.13u ng=1
XRR1 VDD RN VSS rppd w=0.5u l=18.4u b=0
XRR2 VDD RP VSS rppd w=0.5u l=18.4u b=0
XMBP VBP VBP VDD VDD sg13_lv_pmos w=4.05u l=1u ng=3
XMBN VBP VBP VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XMF1 VDD RN FN VSS sg13_lv_nmos w=1u l=1u ng=1
XMF2 VDD REF FR VSS sg13_lv_nmos w=1u l=1u ng=1
XMS1 FN VBP VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XMS2 FR VBP VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XMAT TA VBP VDD VDD sg13_lv_pmos w=12u l=1u ng=8
XMA1 MA FN TA VDD sg13_lv_pmos w=8u l=0.5u ng=5
XMA2 VBN FR TA VDD sg13_lv_pmos w=8u l=0.5u ng=5
XMN1 MA MA VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMN2 VBN MA VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMCC VSS VBN VSS VSS sg13_lv_nmos w=48u l=1u ng=30
XMCB VSS VBN VSS VSS sg13_lv_nmos w=46.8u l=1u ng=26
XRD1 VDD D1 VSS rppd w=0.5u l=3.62u b=0
XRD2 D1 D2 VSS rppd w=0.5u l=3.62u b=0
XRD3 D2 REF VSS rppd w=0.5u l=3.62u b=0
XRD4 REF D4 VSS rppd w=0.5u l=3.62u b=0
XRD5 D4 D5 VSS rppd w=0.5u l=3.62u b=0
XRD6 D5 D6 VSS rppd w=0.5u l=3.62u b=0
XRD7 D6 D7 VSS rppd w=0.5u l=3.62u b=0
XRD8 D7 D8 VSS rppd w=0.5u l=3.62u b=0
XRD9 D8 D9 VSS rppd w=0.5u l=3.62u b=0
XRD10 D9 VSS VSS rppd w=0.5u l=3.62u b=0
.ends satlink_bias_1
