* core reset and integration window
.include ../design/spice/core.spice
.option method=gear

.param period=346n edge=100p
* EN follows a CHOP rising edge, as from a flip-flop clocked by CHOP
.param t_rst=1u t_en={4*346n + 0.3n} t_end={4*346n + 0.3n + 16*346n}

* supply and bias
vdd vdd 0 {vdd}
ibgm ib_gm 0 10u
ibint ib_int 0 10u

* in-phase sine of the peak reading at the amplifier output, 2 kohm source
.param amplitude=236u square=0 square_delay=0
vamp amp 0 dc 0.55 sin(0.55 {amplitude} 2.89meg 0 0 0)

* feedthrough square of 2.5 mV at VA, in phase or in quadrature with CHOP, 1 ns edges
vsquare amp_sq amp pulse({-square/2} {square/2} {square_delay} 1n 1n {period/2 - 1n} {period})
ramp amp_sq va 2k

* controls with 100 ps edges through the logic's output resistance
vchop chop_s 0 pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
rchop chop_s chop 500
vchopb chopb_s 0 pulse({vdd} 0 0 {edge} {edge} {period/2 - edge} {period})
rchopb chopb_s chopb 500
ven en_s 0 pwl(0 0 {t_en} 0 {t_en + edge} {vdd} {t_end} {vdd} {t_end + edge} 0)
ren en_s en 500
vrst rst_s 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst + edge} 0)
rrst rst_s rst 500

xdut vdd 0 ib_gm ib_int va chop chopb en rst iop ion vop von core

* discharge source and zero-cross preamplifier
cdisp iop 0 20f
cdisn ion 0 20f
cprep vop 0 50f
cpren von 0 50f

.save v(iop) v(ion) v(vop) v(von) v(vdd) v(xdut.xgm.outp) v(xdut.xgm.outn) v(xdut.xgm.tail) v(xdut.xint.tail)

.control
set num_threads=1
tran 1n 7.3u
let cm_in = 0.5*(v(iop) + v(ion))
let cm_out = 0.5*(v(vop) + v(von))
let vod = v(vop) - v(von)

* levels at the end of reset, at the start of the window and in its last period
meas tran reset_in find cm_in at=0.95u
meas tran reset_out find cm_out at=0.95u
meas tran start_in find cm_in at=1.38u
meas tran window_in avg cm_in from=6.55u to=6.9u
meas tran window_out avg cm_out from=6.55u to=6.9u
meas tran vod_end find vod at=7.2u
let reset_in_mv = reset_in*1e3
let reset_out_mv = reset_out*1e3
let start_in_mv = start_in*1e3
let window_in_mv = window_in*1e3
let window_out_mv = window_out*1e3
let start_step_mv = (start_in - window_in)*1e3
let vod_mv = vod_end*1e3
print reset_in_mv
print reset_out_mv
print start_in_mv
print window_in_mv
print window_out_mv
print start_step_mv
print vod_mv

* headroom in the window
let switch_drop = 0.5*(v(xdut.xgm.outp) + v(xdut.xgm.outn)) - cm_in
let pair_vsd = v(xdut.xgm.tail) - 0.5*(v(xdut.xgm.outp) + v(xdut.xgm.outn))
let gm_tail_vsd = v(vdd) - v(xdut.xgm.tail)
let int_tail_vsd = v(vdd) - v(xdut.xint.tail)
meas tran switch_drop_v avg switch_drop from=6.55u to=6.9u
meas tran pair_vsd_v avg pair_vsd from=6.55u to=6.9u
meas tran gm_tail_vsd_v avg gm_tail_vsd from=6.55u to=6.9u
meas tran int_tail_vsd_v avg int_tail_vsd from=6.55u to=6.9u
let switch_drop_mv = switch_drop_v*1e3
let pair_vsd_mv = pair_vsd_v*1e3
let gm_tail_vsd_mv = gm_tail_vsd_v*1e3
let int_tail_vsd_mv = int_tail_vsd_v*1e3
print switch_drop_mv
print pair_vsd_mv
print gm_tail_vsd_mv
print int_tail_vsd_mv

* repeat at 6.5 times the input for the gain at full swing
alterparam amplitude=1.534m
* report the counts, which the reset restarts
rusage all
echo counts restart
reset
tran 1n 7.3u
let vod = v(vop) - v(von)
meas tran vod_big find vod at=7.2u
let vod_big_mv = vod_big*1e3
let linearity_pct = (vod_big/(6.5*tran1.vod_end) - 1)*100
print vod_big_mv
print linearity_pct

* square alone in phase, then in quadrature
alterparam amplitude=0
alterparam square=2.5m
* report the counts, which the reset restarts
rusage all
echo counts restart
reset
tran 1n 7.3u
let vod = v(vop) - v(von)
meas tran vod_square find vod at=7.2u
alterparam square_delay=86.5n
* report the counts, which the reset restarts
rusage all
echo counts restart
reset
tran 1n 7.3u
let vod = v(vop) - v(von)
meas tran vod_quadrature find vod at=7.2u
let quadrature_pct = 100*vod_quadrature/tran3.vod_square
let square_mv = tran3.vod_square*1e3
print square_mv
print quadrature_pct

* cost of the runs above
rusage all
.endc
.end
