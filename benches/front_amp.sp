input amplifier gain, pole and bias
.option num_threads=1
* Shunt every node with 1 Tohm, because the transconductor has no converging operating point at ss_cold without it.
.option rshunt=1e12

* supply and bias, the amplifier on its own supply source
vdd vdd 0 {vdd}
vamp vdd_amp 0 {vdd}
ibias ibias 0 10u

* plate current into VIN, return capacitor
iplate 0 vin dc 0 ac 1m
cret vret cret_esr 1u
rret cret_esr 0 0.1

* transconductor as load, commutator static
vchop chop 0 {vdd}
vchopb chopb 0 0
ven en 0 {vdd}
igm ibias_gm 0 10u
viop iop 0 0.35
vion ion 0 0.35
xload vdd 0 ibias_gm vout chop chopb en iop ion transconductor

xdut vdd_amp 0 ibias vin vret vout input_amp

.control
op
let current_ma = -i(vamp) * 1e3
let vret_v = v(vret)
let vout_v = v(vout)
let vds_margin_v = v(vout) - @n.xdut.xmnin.nsg13_lv_nmos[vdss]
let gm_ms = @n.xdut.xmnin.nsg13_lv_nmos[gm] * 1e3
print current_ma vret_v vout_v vds_margin_v gm_ms

ac dec 40 100k 1g
let gain = vm(vout) / vm(vin, vret)
meas ac gain_vv find gain at=1e6
let corner = gain_vv / sqrt(2)
meas ac pole_hz when gain=corner fall=1
let pole_mhz = pole_hz / 1e6
print gain_vv pole_mhz
.endc
.end
