* vtc_core, written by pulden (python3 -m pulden build); edit the generator, not this file
.subckt vtc_core VDD VSS VIN SW_SMP SW_BOT SW_LS SW_DIO SW_RAMP SW_RAMPB SW_CIN SW_CINB SW_PRE ENB PB SREF CMP_P CMP_N TOP BOT GATE DRAIN PRE
XISRC_MD1 VDD VDD VDD VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XISRC_MA1 CMP_N PB SREF VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XISRC_MB1 GATE PB ISRC_SRAMP VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XISRC_MB2 GATE PB ISRC_SRAMP VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XISRC_MA2 CMP_N PB SREF VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XISRC_MD2 VDD VDD VDD VDD sg13_lv_pmos w=10u l=4u ng=1 m=1
XISRC_RA1 VDD ISRC_RA1 VDD rppd w=0.5u l=63.96u b=3 ps=0.18u m=1
XISRC_RA2 ISRC_RA1 ISRC_RA2 VDD rppd w=0.5u l=63.96u b=3 ps=0.18u m=1
XISRC_RA3 ISRC_RA2 ISRC_RA3 VDD rppd w=0.5u l=63.96u b=3 ps=0.18u m=1
XISRC_RA4 ISRC_RA3 SREF VDD rppd w=0.5u l=63.96u b=3 ps=0.18u m=1
XISRC_RB1 VDD ISRC_RB1 VDD rppd w=0.5u l=63.96u b=3 ps=0.18u m=1
XISRC_RB2 ISRC_RB1 ISRC_RB2 VDD rppd w=0.5u l=63.96u b=3 ps=0.18u m=1
XISRC_RB3 ISRC_RB2 ISRC_RB3 VDD rppd w=0.5u l=63.96u b=3 ps=0.18u m=1
XISRC_RB4 ISRC_RB3 ISRC_SRAMP VDD rppd w=0.5u l=63.96u b=3 ps=0.18u m=1
XISRC_RD1 VDD VDD VDD rppd w=0.5u l=63.96u b=0 ps=0.18u m=1
XISRC_RD2 VDD VDD VDD rppd w=0.5u l=63.96u b=0 ps=0.18u m=1
XCS TOP BOT cap_cmim w=27u l=27u m=1
XCREP CMP_N VSS cap_cmim w=29.6u l=29.6u m=1
XMN1 DRAIN GATE VSS VSS sg13_lv_nmos w=4.1u l=2u ng=1 m=1
XMREP CMP_N CMP_N VSS VSS sg13_lv_nmos w=4.1u l=2u ng=1 m=1
XMSMP TOP SW_SMP VIN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMBOT BOT SW_BOT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLS GATE SW_LS BOT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMDIO DRAIN SW_DIO GATE VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMRN DRAIN SW_RAMP TOP VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMRP DRAIN SW_RAMPB TOP VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMCN CMP_P SW_CIN DRAIN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMCP CMP_P SW_CINB DRAIN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMRB1 CMP_N CMP_N VSS VSS sg13_lv_nmos w=4.1u l=2u ng=1 m=1
XMRB2 CMP_N CMP_N VSS VSS sg13_lv_nmos w=4.1u l=2u ng=1 m=1
XMRB3 CMP_N CMP_N VSS VSS sg13_lv_nmos w=4.1u l=2u ng=1 m=1
XMCHAIN CHAIN ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XRCH1 CHAIN PRE VSS rppd w=0.5u l=12.74u b=59 ps=0.18u m=1
XRTAP PRE CMP_N VSS rppd w=0.5u l=9.49u b=3 ps=0.18u m=1
XMPRE CMP_P SW_PRE PRE VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends vtc_core
