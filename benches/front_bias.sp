bias mirror outputs over pin voltage
.option num_threads=1

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* outputs held at the lowest pin voltage, the amplifier output at a swept one
vosc ib_osc 0 0.3
vamp ib_amp 0 0.3
vgm ib_gm 0 0.3
vint ib_int 0 0.3
vdis ib_dis 0 0.3

xdut vdd 0 iref ib_osc ib_amp ib_gm ib_int ib_dis bias

.control
op
let iref_v = v(iref)
let ib_low_ua = -i(vamp) * 1e6
let supply = v(vdd)
print iref_v ib_low_ua

dc vamp 0.3 $&supply 0.01
let ib = -i(vamp) * 1e6
meas dc ib_min_ua min ib
meas dc ib_max_ua max ib
let ib_span_pct = 100 * (ib_max_ua - ib_min_ua) / ib_max_ua
print ib_span_pct
.endc
.end
