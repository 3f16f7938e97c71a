discharge current and latch resolving time
.option num_threads=1
.option method=gear reltol=1e-4

.param vcm=0.6

* supply and bias
vdd vdd 0 {vdd}
ibias ibias 0 10u
cibias ibias 0 20f

* integrator inputs held at their common mode
viop iop 0 0.35
vion ion 0 0.35

* control inputs through 50 ohm
vdis dis_src 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd})
rdis dis_src dis 50
vpol pol_src 0 {vdd}
rpol pol_src pol 50

* reset through the operating point, released before the first strobe
vrst rst_src 0 dc {vdd} pwl(0 {vdd} 2n {vdd} 2.1n 0)
rrst rst_src rst 50

* 100 MHz clock with 100 ps edges
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50

* integrator outputs around vcm
vod od 0 dc 0 ac 1 pwl(0 0 1 0)
evop vop_src 0 vol='{vcm} + v(od) / 2'
evon von_src 0 vol='{vcm} - v(od) / 2'
rvop vop_src vop 1k
rvon von_src von 1k

* ZC into the logic
czc zc 0 5f

xdut vdd 0 ibias clk iop ion vop von dis pol rst zc discharge

.control
* discharge current, both polarities
op
let supply = v(vdd)
set supply = $&supply
let half = supply / 2
set half = $&half
let idis_p_na = i(viop) * 1e9
let idis_n_na = -i(vion) * 1e9
print idis_p_na idis_n_na
set idis_p = $&idis_p_na
set idis_n = $&idis_n_na
alter vpol dc=0
op
let idis_p_rev_na = -i(viop) * 1e9
let idis_n_rev_na = i(vion) * 1e9
print idis_p_rev_na idis_n_rev_na

* leakage with DIS low
alter vdis dc=0
op
let leak_p_pa = abs(i(viop)) * 1e12
let leak_n_pa = abs(i(vion)) * 1e12
let ndump_v = v(xdut.ndump)
print leak_p_pa leak_n_pa ndump_v

* input capacitance of VOP
ac lin 1 1meg 1meg
let yin = (v(vop_src) - v(vop)) / 1k / v(vop)
let cin_vop_ff = imag(yin) / (2 * pi * 1e6) * 1e15
print cin_vop_ff

* resolving time for 0.1 mV after a low decision
alter @vod[pwl] = [ 0 0 2.5n 0 2.6n -0.1m 6n -0.1m 6.1n 0.1m ]
tran 5p 25n
meas tran t_clk when v(clk)=$half rise=2
meas tran t_zc when v(zc)=$half rise=1 td=12n
let t_resolve_ns = (t_zc - t_clk) * 1e9
meas tran ivdd avg i(vdd) from=5n to=25n
let current_ma = -ivdd * 1e3
print t_resolve_ns current_ma

* charge injected as DIS rises with POL high, beyond I_DIS itself
alter vpol dc=$supply
alter @vod[pwl] = [ 0 0.1m 1 0.1m ]
tran 10p 70n
meas tran q_iop integ i(viop) from=15n to=65n
meas tran q_ion integ i(vion) from=15n to=65n
let inject_p_fc = (q_iop - $idis_p * 1e-9 * 45n) * 1e15
let inject_n_fc = (-q_ion - $idis_n * 1e-9 * 45n) * 1e15
let inject_codes = (inject_p_fc + inject_n_fc) * 1e-15 / (($idis_p + $idis_n) * 1e-9 * 10n)
print inject_p_fc inject_n_fc inject_codes

* resolving time at the ends of the common-mode range
alterparam vcm=0.4
* report the counts, which the reset restarts
rusage all
echo counts restart
reset
alter @vod[pwl] = [ 0 0 2.5n 0 2.6n -0.1m 6n -0.1m 6.1n 0.1m ]
tran 5p 25n
meas tran t_clk_low when v(clk)=$half rise=2
meas tran t_zc_low when v(zc)=$half rise=1 td=12n
let t_resolve_low_ns = (t_zc_low - t_clk_low) * 1e9
print t_resolve_low_ns
alterparam vcm=0.8
* report the counts, which the reset restarts
rusage all
echo counts restart
reset
alter @vod[pwl] = [ 0 0 2.5n 0 2.6n -0.1m 6n -0.1m 6.1n 0.1m ]
tran 5p 25n
meas tran t_clk_high when v(clk)=$half rise=2
meas tran t_zc_high when v(zc)=$half rise=1 td=12n
let t_resolve_high_ns = (t_zc_high - t_clk_high) * 1e9
print t_resolve_high_ns

* cost of the runs above
rusage all
.endc
.end
