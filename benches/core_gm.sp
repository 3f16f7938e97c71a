* core transconductance, high-pass corner and input noise
.include ../design/spice/core.spice

* supplies, one per leaf for their currents
vddg vddg 0 {vdd}
vddi vddi 0 {vdd}
ibgm ib_gm 0 10u
ibint ib_int 0 10u

* transconductor into held virtual grounds, CHOP and EN static high
vamp amp 0 dc 0.55 ac 1
* The source resistance is noiseless so that only the core is counted.
ramp amp va 2k noisy=0
venable en 0 {vdd}
vchop chop 0 {vdd}
vchopb chopb 0 0
* virtual grounds at the input common mode that the transconductor's loop holds
vgp iop 0 {0.373*vdd}
vgn ion 0 {0.373*vdd}
xgm vddg 0 ib_gm va chop chopb en iop ion transconductor

* integrator with its own supply, held in reset
vrst rst 0 {vdd}
xint vddi 0 ib_int iopi ioni rst vopi voni integrator
ciop iopi 0 20f
cion ioni 0 20f
cvop vopi 0 40f
cvon voni 0 40f

* output currents read as voltages for noise
hsense sense 0 vgp 1k
hsensen sensen 0 vgn 1k

.control
set num_threads=1

* measure supply current and DC levels
op
let gm_ua = -i(vddg)*1e6
let int_ua = -i(vddi)*1e6
let cm_reset_mv = 0.5*(v(vopi) + v(voni))*1e3
let idc = i(vgp) - i(vgn)
print gm_ua
print int_ua
print cm_reset_mv

* Stop if the operating point fell back to a transient one, which leaves the AC-coupled inputs unsettled.
let gate_error = abs(v(xgm.gp) - v(xgm.vgb)) + abs(v(xgm.gn) - v(xgm.vgb))
if gate_error > 0.02
  echo "core_gm: transconductor inputs not at their bias, operating point failed"
  quit 1
end

* sweep the transconductor
ac dec 50 10 1e8
let idiff = i(vgp) - i(vgn)
let gm = abs(idiff)
meas ac gm_mid find gm at=2.89e6
let gm_us = gm_mid*1e6
let corner = gm_mid/sqrt(2)
meas ac hp_hz when gm=corner rise=1
let hp_khz = hp_hz/1e3
let yin = -i(vamp)/v(va)
let cin = imag(yin)/(2*pi*frequency)
meas ac cin_f find cin at=2.89e6
let cin_ff = cin_f*1e15
print gm_us
print hp_khz
print cin_ff

* input-referred offset from the DC output current difference
let offset_mv = op1.idc/gm_mid*1e3
print offset_mv

* input-referred noise of the core at 2.89 MHz
noise v(sense,sensen) vamp lin 1 2.89e6 2.89e6
setplot noise1
let gm_input_nv = inoise_spectrum*1e9
print gm_input_nv
.endc
.end
