* vtc_logic switch timing at one corner; replace CORNER by mos_tt, mos_ff or mos_ss and TEMP by the temperature
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib CORNER
.include ../../../build/vtc_logic/vtc_logic.spice
.temp TEMP
VDD vdd 0 1.2
VEN en 0 PWL(0 0 100n 0 101n 1.2)
VSMP smp 0 PWL(0 0 100n 0 101n 1.2 700n 1.2 701n 0 3000n 0 3001n 1.2 3200n 1.2 3201n 0)
VSTART start 0 PWL(0 0 800n 0 801n 1.2 850n 1.2 851n 0 3300n 0 3301n 1.2 3350n 1.2 3351n 0)
VCR crossed 0 PWL(0 0 1500n 0 1501n 1.2 1600n 1.2 1601n 0 3500n 0 3501n 1.2 3600n 1.2 3601n 0)
x1 vdd 0 en smp start crossed sw_smp sw_bot sw_ls sw_dio sw_ramp sw_rampb sw_pre enb out vtc_logic
C1 sw_smp 0 10f
C2 sw_bot 0 10f
C3 sw_ls 0 10f
C4 sw_dio 0 10f
C5 sw_ramp 0 20f
C6 sw_rampb 0 20f
C7 sw_pre 0 10f
C9 enb 0 10f
C8 out 0 20f
.control
tran 0.01n 3.7u 0 0.05n
meas tran a1 when v(sw_bot)=0.6 fall=1
meas tran a2 when v(sw_smp)=0.6 fall=1
meas tran a3 when v(sw_ls)=0.6 rise=1
meas tran b1 when v(sw_ls)=0.6 fall=1 from=2.9u
meas tran b2 when v(sw_bot)=0.6 rise=1 from=2.9u
meas tran c1 when v(sw_dio)=0.6 fall=1
meas tran c2 when v(sw_pre)=0.6 fall=1
meas tran c3 when v(sw_ramp)=0.6 rise=1
meas tran c4 when v(sw_rampb)=0.6 fall=1
meas tran d1 when v(out)=0.6 rise=1
meas tran d2 when v(sw_ramp)=0.6 fall=1
meas tran d3 when v(sw_rampb)=0.6 rise=1
meas tran d4 when v(sw_dio)=0.6 rise=1 from=1.5u
meas tran d5 when v(sw_pre)=0.6 rise=1
let smp_gap = (a2 - a1)*1e9
let ls_gap = (a3 - a2)*1e9
let bot_gap = (b2 - b1)*1e9
let dio_gap = (min(c3,c4) - c1)*1e9
let hold_gap = (min(c3,c4) - c2)*1e9
let start_ramp = (min(c3,c4) - 800.5e-9)*1e9
let crossed_out = (d1 - 1500.5e-9)*1e9
let stop_gap = (d4 - max(d2,d3))*1e9
let stop_hold = (d5 - max(d2,d3))*1e9
print smp_gap ls_gap bot_gap dio_gap hold_gap start_ramp crossed_out stop_gap stop_hold
.endc
.end
