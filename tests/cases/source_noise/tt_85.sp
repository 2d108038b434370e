* vtc_isrc output noise, written by pulden.noise.source_noise_deck
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 85
.param vdd=1.2
.include vtc_isrc.spice

* BENCH
VVDD VDD 0 1.2
* The noise input needs an AC value, or ngspice 45 aborts the sweep.
VSET SREF_SET 0 0.8 ac 1
EPB PB 0 SREF_SET SREF 10000
VDREF DREF 0 0.25
VOTA OTA 0 0.25
VRAMP DRAMP OTA 0
HOUT OUT 0 VRAMP 1
xdut VDD PB SREF DREF DRAMP vtc_isrc

.control
op
let current = i(vramp)
print current
noise v(out) vset dec 20 1000 1e+09
setplot noise1
wrdata tt_85.noise onoise_spectrum
.endc
.end
