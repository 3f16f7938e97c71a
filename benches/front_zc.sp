zero-cross offset after auto-zero
.option num_threads=1
.option method=gear reltol=1e-4

.param vcm='0.375 * vdd'

* supply and bias
vdd vdd 0 {vdd}
ibias ibias 0 10u
cibias ibias 0 20f

* integrator inputs held at their common mode, discharge parked
viop iop 0 0.35
vion ion 0 0.35
vdis dis_src 0 0
rdis dis_src dis 50
vpol pol_src 0 {vdd}
rpol pol_src pol 50

* reset from the start to 200 ns, as the logic's 20 clocks
vrst rst_src 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
rrst rst_src rst 50

* 100 MHz strobe from the start of the ramp
vclk clk_src 0 pulse(0 {vdd} 5.305u 100p 100p 4.9n 10n)
rclk clk_src clk 50

* integrator outputs around vcm
vod od 0 pwl(0 0 1 0)
evop vop_src 0 vol='{vcm} + v(od) / 2'
evon von_src 0 vol='{vcm} - v(od) / 2'
rvop vop_src vop 1k
rvon von_src von 1k

* ZC into the logic
czc zc 0 5f

xdut vdd 0 ibias clk iop ion vop von dis pol rst zc discharge

.save v(vdd) v(xdut.vref) v(xdut.ncommon) v(xdut.ncommon2) v(zc) v(clk) v(od) v(xdut.pre_p) v(xdut.pre_n) v(xdut.az_p) v(xdut.az_n) v(xdut.amp_p) v(xdut.amp_n)

.control
op
let supply = v(vdd)
let half = supply / 2
set half = $&half
let vref_v = v(xdut.vref)
print vref_v

* The integrator comes out of the last conversion at 60 mV, is reset to zero with the storage switches closed,
* then holds 60 mV of the other sign for 5 us before the ramp, so settling and hold are both in the figure.
* Each strobe costs a few hundred iterations, so the ramps step 0.2 mV a clock over +-4 mV, 5 sigma of the
* residual offset.

* rising ramp through zero after a negative hold
alter @vod[pwl] = [ 0 60m 2n 60m 12n 0 300n 0 310n -60m 5.3u -60m 5.31u -4m 5.71u 4m ]
tran 0.5n 5.72u 0 2n
meas tran t_up when v(zc)=$half rise=1 td=5.3u
let edge_up = floor((t_up - 5.305u) / 10n) * 10n + 5.30505u
let up_mv = -4 + 20 * (edge_up - 5.31u) / 1u
set up_mv = $&up_mv
let az_diff = v(xdut.az_p) - v(xdut.az_n)
meas tran az_in_up find az_diff at=5.29u

* kick of one strobe on the preamplifier output, 3.5 mV below the crossing
meas tran pre_before find v(xdut.pre_p) at=5.3345u
let pre_step = abs(v(xdut.pre_p) - pre_before)
meas tran pre_kick max pre_step from=5.335u to=5.3445u
meas tran pre_last when pre_step=1m fall=last from=5.335u to=5.3445u
let pre_kick_mv = pre_kick * 1e3
let pre_recover_ns = (pre_last - 5.335u) * 1e9
print pre_kick_mv pre_recover_ns

* falling ramp through zero after a positive hold
alter @vod[pwl] = [ 0 -60m 2n -60m 12n 0 300n 0 310n 60m 5.3u 60m 5.31u 4m 5.71u -4m ]
tran 0.5n 5.72u 0 2n
meas tran t_down when v(zc)=$half fall=1 td=5.3u
let edge_down = floor((t_down - 5.305u) / 10n) * 10n + 5.30505u
let down_mv = 4 - 20 * (edge_down - 5.31u) / 1u

let zc_offset_mv = ($up_mv + down_mv) / 2
let zc_hysteresis_mv = $up_mv - down_mv
print zc_offset_mv zc_hysteresis_mv

* cost of the runs above
rusage all
.endc
.end
