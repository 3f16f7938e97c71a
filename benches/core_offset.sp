* core offset with a CHOP duty error
.include ../design/spice/core.spice
.option method=gear

* CHOP rises late and falls early by 0.25% of the period, so it is low 1% longer than high
.param period=346n edge=100p late={0.0025*346n}

* two windows: the first without signal (2% off the peak), the second with the peak's sine
.param t_en1={4*346n + 0.3n + 0.0025*346n} t_end1={20*346n + 0.3n + 0.0025*346n}
.param t_rst2=7.15u t_sine={22*346n}
.param t_en2={26*346n + 0.3n + 0.0025*346n} t_end2={42*346n + 0.3n + 0.0025*346n}

* supply and bias
vdd vdd 0 {vdd}
ibgm ib_gm 0 10u
ibint ib_int 0 10u

* in-phase sine of the peak reading at the amplifier output from the second reset on, 2 kohm source
vamp amp 0 dc 0.55 sin(0.55 236u 2.89meg {t_sine} 0 0)
ramp amp va 2k

* controls with 100 ps edges through the logic's output resistance
vchop chop_s 0 pulse(0 {vdd} {late} {edge} {edge} {period/2 - edge - 2*late} {period})
rchop chop_s chop 500
vchopb chopb_s 0 pulse({vdd} 0 {late} {edge} {edge} {period/2 - edge - 2*late} {period})
rchopb chopb_s chopb 500
ven en_s 0 pwl(0 0 {t_en1} 0 {t_en1 + edge} {vdd} {t_end1} {vdd} {t_end1 + edge} 0
+ {t_en2} 0 {t_en2 + edge} {vdd} {t_end2} {vdd} {t_end2 + edge} 0)
ren en_s en 500
vrst rst_s 0 pwl(0 {vdd} 1u {vdd} {1u + edge} 0 {t_rst2} 0 {t_rst2 + edge} {vdd}
+ {t_sine + 1u} {vdd} {t_sine + 1u + edge} 0)
rrst rst_s rst 500

xdut vdd 0 ib_gm ib_int va chop chopb en rst iop ion vop von core

* discharge source and zero-cross preamplifier
cdisp iop 0 20f
cdisn ion 0 20f
cprep vop 0 50f
cpren von 0 50f

.save v(vop) v(von)

.control
set num_threads=1

* +5 mV: MPP's threshold shift, which the pair takes as VA 5 mV higher
alter @n.xdut.xgm.xmpp.nsg13_lv_pmos[delvto] = 5m
tran 1n 14.75u
let vod = v(vop) - v(von)
meas tran zero_plus find vod at=7.07u
meas tran peak_plus find vod at=14.68u
let zero_plus_code = zero_plus/0.12m
let peak_plus_code = peak_plus/0.12m

* -5 mV
alter @n.xdut.xgm.xmpp.nsg13_lv_pmos[delvto] = -5m
tran 1n 14.75u
let vod = v(vop) - v(von)
meas tran zero_minus find vod at=7.07u
meas tran peak_minus find vod at=14.68u
let zero_minus_code = zero_minus/0.12m
let peak_minus_code = peak_minus/0.12m

* gather the readings, in codes of 0.12 mV of VOD
setplot tran1
let zero_minus_code = tran2.zero_minus_code
let peak_minus_code = tran2.peak_minus_code
print zero_plus_code
print peak_plus_code
print zero_minus_code
print peak_minus_code

* contrast of each sign, a zero reading counting as half a code, and the worse of the two
let off_plus = 0.5*(abs(zero_plus_code) + 0.5 + abs(abs(zero_plus_code) - 0.5))
let off_minus = 0.5*(abs(zero_minus_code) + 0.5 + abs(abs(zero_minus_code) - 0.5))
let contrast_plus_db = 20*log10(abs(peak_plus_code)/off_plus)
let contrast_minus_db = 20*log10(abs(peak_minus_code)/off_minus)
let contrast_db = 0.5*(contrast_plus_db + contrast_minus_db - abs(contrast_plus_db - contrast_minus_db))
print contrast_plus_db
print contrast_minus_db
print contrast_db

* cost of the runs above
rusage all
.endc
.end
