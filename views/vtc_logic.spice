* vtc_logic, written by pulden (python3 -m pulden build); edit the generator, not this file
.subckt vtc_logic VDD VSS EN SMP START CROSSED SW_SMP SW_BOT SW_LS SW_DIO SW_RAMP SW_RAMPB SW_PRE ENB OUT
XMNENB ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPENB ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNCLRB_0 CLRB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPCLRB_0 STACK_CLRB_0 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNCLRB_1 CLRB SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPCLRB_1 CLRB SMP STACK_CLRB_0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNCLR CLR CLRB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPCLR CLR CLRB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNSMPB SMPB SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPSMPB SMPB SMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNLS_0 SW_LS SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPLS_0 STACK_LS_0 SMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNLS_1 SW_LS SMPF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPLS_1 SW_LS SMPF STACK_LS_0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNBOT_0 SW_BOT SMPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPBOT_0 STACK_BOT_0 SMPB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNBOT_1 SW_BOT LSX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPBOT_1 SW_BOT LSX STACK_BOT_0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNLSD LSD SW_LS VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XMPLSD LSD SW_LS VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 m=1
XMNLSX LSX LSD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPLSX LSX LSD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNSMPD SMPD SW_BOT VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1 m=1
XMPSMPD SMPD SW_BOT VDD VDD sg13_lv_pmos w=0.3u l=1.5u ng=1 m=1
XMNSMP SW_SMP SMPD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPSMP SW_SMP SMPD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNSMPE SMPE SW_SMP VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1 m=1
XMPSMPE SMPE SW_SMP VDD VDD sg13_lv_pmos w=0.3u l=1.5u ng=1 m=1
XMNSMPF SMPF SMPE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPSMPF SMPF SMPE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNSTARTB STARTB START VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPSTARTB STARTB START VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNREADYB_A READYB STARTB STACK_READYB_N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPREADYB_A STACK_READYB_P STARTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNREADYB_B STACK_READYB_N CLRB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPREADYB_B STACK_READYB_P CLRB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNREADYB_C READYB READY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPREADYB_C READYB READY STACK_READYB_P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNREADY_0 READY CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPREADY_0 STACK_READY_0 CLR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNREADY_1 READY READYB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPREADY_1 READY READYB STACK_READY_0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNARMB_A ARMB START STACK_ARMB_N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPARMB_A STACK_ARMB_P START VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNARMB_B STACK_ARMB_N READY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPARMB_B STACK_ARMB_P READY VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNARMB_C ARMB ARM VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPARMB_C ARMB ARM STACK_ARMB_P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNARM_0 ARM CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPARM_0 STACK_ARM_0 CLR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNARM_1 ARM ARMB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPARM_1 ARM ARMB STACK_ARM_0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNDONEB_A DONEB ARM STACK_DONEB_N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPDONEB_A STACK_DONEB_P ARM VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNDONEB_B STACK_DONEB_N CROSSED VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPDONEB_B STACK_DONEB_P CROSSED VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNDONEB_C DONEB DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPDONEB_C DONEB DONE STACK_DONEB_P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNDONE_0 DONE CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPDONE_0 STACK_DONE_0 CLR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNDONE_1 DONE DONEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPDONE_1 DONE DONEB STACK_DONE_0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNOUTB OUTB DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPOUTB OUTB DONE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNOUT OUT OUTB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMPOUT OUT OUTB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMNRAMP_0 RAMP ARMB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPRAMP_0 STACK_RAMP_0 ARMB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNRAMP_1 RAMP DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPRAMP_1 RAMP DONE STACK_RAMP_0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNRAMPB RAMPB RAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPRAMPB RAMPB RAMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNDIO_0 SW_DIO RAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPDIO_0 STACK_DIO_0 RAMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNDIO_1 SW_DIO RAMPX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPDIO_1 SW_DIO RAMPX STACK_DIO_0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNHOLDB HOLDB SW_DIO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPHOLDB HOLDB SW_DIO VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNPRE SW_PRE HOLDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPPRE SW_PRE HOLDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNHOLD HOLD HOLDB VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1 m=1
XMPHOLD HOLD HOLDB VDD VDD sg13_lv_pmos w=0.3u l=1.5u ng=1 m=1
XMNRSW_0 SW_RAMP RAMPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPRSW_0 STACK_RSW_0 RAMPB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNRSW_1 SW_RAMP HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPRSW_1 SW_RAMP HOLD STACK_RSW_0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNRSWB SW_RAMPB SW_RAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPRSWB SW_RAMPB SW_RAMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNRAMPX RAMPX SW_RAMPB VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XMPRAMPX RAMPX SW_RAMPB VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 m=1
.ends vtc_logic
