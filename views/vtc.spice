* vtc, written by pulden (python3 -m pulden build); edit the generator, not this file
.subckt vtc VDD VSS VIN EN SMP START OUT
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
XMCN CMP_P SW_RAMP DRAIN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMCP CMP_P SW_RAMPB DRAIN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMRB1 CMP_N CMP_N VSS VSS sg13_lv_nmos w=4.1u l=2u ng=1 m=1
XMRB2 CMP_N CMP_N VSS VSS sg13_lv_nmos w=4.1u l=2u ng=1 m=1
XMRB3 CMP_N CMP_N VSS VSS sg13_lv_nmos w=4.1u l=2u ng=1 m=1
XMCHAIN CHAIN ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XRCH1 CHAIN PRE VSS rppd w=0.5u l=12.74u b=59 ps=0.18u m=1
XRTAP PRE CMP_N VSS rppd w=0.5u l=9.49u b=3 ps=0.18u m=1
XMPRE CMP_P SW_PRE PRE VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XREF_MND1 VSS VSS VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XREF_MNA1 REF_N1 SREF REF_TAIL VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XREF_MNB1 REF_N2 REF_TAP REF_TAIL VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XREF_MNB2 REF_N2 REF_TAP REF_TAIL VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XREF_MNA2 REF_N1 SREF REF_TAIL VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XREF_MND2 VSS VSS VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XREF_MPD1 VDD VDD VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1
XREF_MPA1 REF_N1 REF_N1 VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1
XREF_MPB1 REF_N2 REF_N2 VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1
XREF_MPB2 REF_N2 REF_N2 VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1
XREF_MPA2 REF_N1 REF_N1 VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1
XREF_MPD2 VDD VDD VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1
XREF_MPO1 REF_N3 REF_N1 VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1
XREF_MPO2 PB REF_N2 VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1
XREF_MPO3 REF_N3 REF_N1 VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1
XREF_MPO4 PB REF_N2 VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1
XREF_MNO1 REF_N3 REF_N3 VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
XREF_MNO2 PB REF_N3 VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
XREF_RT REF_TAIL REF_TAILB VSS rppd w=0.5u l=31.985u b=19 ps=0.18u m=1
XREF_MTAIL REF_TAILB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XREF_MDIV REF_DIVB EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XREF_RD1 VSS VSS VSS rppd w=0.5u l=32.205u b=0 ps=0.18u m=1
XREF_RL11 VDD REF_L1_1 VSS rppd w=0.5u l=32.205u b=3 ps=0.18u m=1
XREF_RL21 REF_TAP REF_L2_1 VSS rppd w=0.5u l=32.205u b=3 ps=0.18u m=1
XREF_RL31 REF_DIV1 REF_L3_1 VSS rppd w=0.5u l=32.205u b=3 ps=0.18u m=1
XREF_RL32 REF_L3_1 REF_DIVB VSS rppd w=0.5u l=32.205u b=3 ps=0.18u m=1
XREF_RL22 REF_L2_1 REF_DIV1 VSS rppd w=0.5u l=32.205u b=3 ps=0.18u m=1
XREF_RL12 REF_L1_1 REF_TAP VSS rppd w=0.5u l=32.205u b=3 ps=0.18u m=1
XREF_RD2 VSS VSS VSS rppd w=0.5u l=32.205u b=0 ps=0.18u m=1
XREF_MPU1 REF_N1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XREF_MPU2 REF_N2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XREF_MPU3 PB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XREF_MNPD REF_N3 REF_ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XREF_MPI REF_ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XREF_MNI REF_ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XCMP_MD1 VDD VDD VDD VDD sg13_lv_pmos w=6.065u l=0.5u ng=1 m=1
XCMP_MA1 CMP_FIRST CMP_P CMP_TAIL VDD sg13_lv_pmos w=6.065u l=0.5u ng=1 m=1
XCMP_MB1 CMP_MIRROR CMP_N CMP_TAIL VDD sg13_lv_pmos w=6.065u l=0.5u ng=1 m=1
XCMP_MB2 CMP_MIRROR CMP_N CMP_TAIL VDD sg13_lv_pmos w=6.065u l=0.5u ng=1 m=1
XCMP_MA2 CMP_FIRST CMP_P CMP_TAIL VDD sg13_lv_pmos w=6.065u l=0.5u ng=1 m=1
XCMP_MA3 CMP_FIRST CMP_P CMP_TAIL VDD sg13_lv_pmos w=6.065u l=0.5u ng=1 m=1
XCMP_MB3 CMP_MIRROR CMP_N CMP_TAIL VDD sg13_lv_pmos w=6.065u l=0.5u ng=1 m=1
XCMP_MB4 CMP_MIRROR CMP_N CMP_TAIL VDD sg13_lv_pmos w=6.065u l=0.5u ng=1 m=1
XCMP_MA4 CMP_FIRST CMP_P CMP_TAIL VDD sg13_lv_pmos w=6.065u l=0.5u ng=1 m=1
XCMP_MD2 VDD VDD VDD VDD sg13_lv_pmos w=6.065u l=0.5u ng=1 m=1
XCMP_MTAIL CMP_TAIL CMP_BIAS VDD VDD sg13_lv_pmos w=6.5u l=1u ng=1 m=1
XCMP_MBIASP CMP_BIAS CMP_BIAS VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XCMP_MBIASN CMP_BIAS EN CMP_STACK VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=1
XCMP_MBIASS CMP_STACK EN VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=1
XCMP_MMIR CMP_MIRROR CMP_MIRROR VSS VSS sg13_lv_nmos w=5u l=4u ng=1 m=1
XCMP_MCOPY CMP_FIRST CMP_MIRROR VSS VSS sg13_lv_nmos w=5u l=4u ng=1 m=1
XCMP_MGAIN CMP_SECOND CMP_FIRST VSS VSS sg13_lv_nmos w=0.77u l=4u ng=1 m=1
XCMP_MLOAD CMP_SECOND CMP_BIAS VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XCMP_MOUTN CROSSED CMP_SECOND VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XCMP_MOUTP CROSSED CMP_SECOND VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XCMP_MENN CMP_ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XCMP_MENP CMP_ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XCMP_MOFFB CMP_BIAS EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XCMP_MOFFS CMP_SECOND EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XCMP_MOFFF CMP_FIRST CMP_ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MNENB ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPENB ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNCLRB_0 LOGIC_CLRB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPCLRB_0 LOGIC_STACK_CLRB_0 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNCLRB_1 LOGIC_CLRB SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPCLRB_1 LOGIC_CLRB SMP LOGIC_STACK_CLRB_0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNCLR LOGIC_CLR LOGIC_CLRB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPCLR LOGIC_CLR LOGIC_CLRB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNSMPB LOGIC_SMPB SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPSMPB LOGIC_SMPB SMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNLS_0 SW_LS SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPLS_0 LOGIC_STACK_LS_0 SMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNLS_1 SW_LS LOGIC_SMPF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPLS_1 SW_LS LOGIC_SMPF LOGIC_STACK_LS_0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNBOT_0 SW_BOT LOGIC_SMPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPBOT_0 LOGIC_STACK_BOT_0 LOGIC_SMPB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNBOT_1 SW_BOT LOGIC_LSX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPBOT_1 SW_BOT LOGIC_LSX LOGIC_STACK_BOT_0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNLSD LOGIC_LSD SW_LS VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XLOGIC_MPLSD LOGIC_LSD SW_LS VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 m=1
XLOGIC_MNLSX LOGIC_LSX LOGIC_LSD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPLSX LOGIC_LSX LOGIC_LSD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNSMPD LOGIC_SMPD SW_BOT VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1 m=1
XLOGIC_MPSMPD LOGIC_SMPD SW_BOT VDD VDD sg13_lv_pmos w=0.3u l=1.5u ng=1 m=1
XLOGIC_MNSMP SW_SMP LOGIC_SMPD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPSMP SW_SMP LOGIC_SMPD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNSMPE LOGIC_SMPE SW_SMP VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1 m=1
XLOGIC_MPSMPE LOGIC_SMPE SW_SMP VDD VDD sg13_lv_pmos w=0.3u l=1.5u ng=1 m=1
XLOGIC_MNSMPF LOGIC_SMPF LOGIC_SMPE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPSMPF LOGIC_SMPF LOGIC_SMPE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNSTARTB LOGIC_STARTB START VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPSTARTB LOGIC_STARTB START VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNREADYB_A LOGIC_READYB LOGIC_STARTB LOGIC_STACK_READYB_N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPREADYB_A LOGIC_STACK_READYB_P LOGIC_STARTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNREADYB_B LOGIC_STACK_READYB_N LOGIC_CLRB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPREADYB_B LOGIC_STACK_READYB_P LOGIC_CLRB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNREADYB_C LOGIC_READYB LOGIC_READY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPREADYB_C LOGIC_READYB LOGIC_READY LOGIC_STACK_READYB_P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNREADY_0 LOGIC_READY LOGIC_CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPREADY_0 LOGIC_STACK_READY_0 LOGIC_CLR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNREADY_1 LOGIC_READY LOGIC_READYB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPREADY_1 LOGIC_READY LOGIC_READYB LOGIC_STACK_READY_0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNARMB_A LOGIC_ARMB START LOGIC_STACK_ARMB_N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPARMB_A LOGIC_STACK_ARMB_P START VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNARMB_B LOGIC_STACK_ARMB_N LOGIC_READY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPARMB_B LOGIC_STACK_ARMB_P LOGIC_READY VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNARMB_C LOGIC_ARMB LOGIC_ARM VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPARMB_C LOGIC_ARMB LOGIC_ARM LOGIC_STACK_ARMB_P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNARM_0 LOGIC_ARM LOGIC_CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPARM_0 LOGIC_STACK_ARM_0 LOGIC_CLR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNARM_1 LOGIC_ARM LOGIC_ARMB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPARM_1 LOGIC_ARM LOGIC_ARMB LOGIC_STACK_ARM_0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNDONEB_A LOGIC_DONEB LOGIC_ARM LOGIC_STACK_DONEB_N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPDONEB_A LOGIC_STACK_DONEB_P LOGIC_ARM VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNDONEB_B LOGIC_STACK_DONEB_N CROSSED VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPDONEB_B LOGIC_STACK_DONEB_P CROSSED VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNDONEB_C LOGIC_DONEB LOGIC_DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPDONEB_C LOGIC_DONEB LOGIC_DONE LOGIC_STACK_DONEB_P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNDONE_0 LOGIC_DONE LOGIC_CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPDONE_0 LOGIC_STACK_DONE_0 LOGIC_CLR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNDONE_1 LOGIC_DONE LOGIC_DONEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPDONE_1 LOGIC_DONE LOGIC_DONEB LOGIC_STACK_DONE_0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNOUTB LOGIC_OUTB LOGIC_DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPOUTB LOGIC_OUTB LOGIC_DONE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNOUT OUT LOGIC_OUTB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MPOUT OUT LOGIC_OUTB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XLOGIC_MNRAMP_0 LOGIC_RAMP LOGIC_ARMB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPRAMP_0 LOGIC_STACK_RAMP_0 LOGIC_ARMB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNRAMP_1 LOGIC_RAMP LOGIC_DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPRAMP_1 LOGIC_RAMP LOGIC_DONE LOGIC_STACK_RAMP_0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNRAMPB LOGIC_RAMPB LOGIC_RAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPRAMPB LOGIC_RAMPB LOGIC_RAMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNDIO_0 SW_DIO LOGIC_RAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPDIO_0 LOGIC_STACK_DIO_0 LOGIC_RAMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNDIO_1 SW_DIO LOGIC_RAMPX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPDIO_1 SW_DIO LOGIC_RAMPX LOGIC_STACK_DIO_0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNHOLDB LOGIC_HOLDB SW_DIO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPHOLDB LOGIC_HOLDB SW_DIO VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNPRE SW_PRE LOGIC_HOLDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPPRE SW_PRE LOGIC_HOLDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNHOLD LOGIC_HOLD LOGIC_HOLDB VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1 m=1
XLOGIC_MPHOLD LOGIC_HOLD LOGIC_HOLDB VDD VDD sg13_lv_pmos w=0.3u l=1.5u ng=1 m=1
XLOGIC_MNRSW_0 SW_RAMP LOGIC_RAMPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPRSW_0 LOGIC_STACK_RSW_0 LOGIC_RAMPB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNRSW_1 SW_RAMP LOGIC_HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPRSW_1 SW_RAMP LOGIC_HOLD LOGIC_STACK_RSW_0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNRSWB SW_RAMPB SW_RAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLOGIC_MPRSWB SW_RAMPB SW_RAMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLOGIC_MNRAMPX LOGIC_RAMPX SW_RAMPB VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XLOGIC_MPRAMPX LOGIC_RAMPX SW_RAMPB VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 m=1
.ends vtc
