input-referred noise of the amplifier and transconductor at 2.89 MHz
.option num_threads=1
* Shunt every node with 1 Tohm, because the transconductor has no converging operating point at ss_cold without it.
.option rshunt=1e12
.option sparse

* supply and bias mirror
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vdd ib_amp ib_gm vdd vdd bias

* plate network at resonance, VSW at AC ground
* The plate nodes get noiseless 1 Gohm paths because a capacitor-only node has no operating point.
vsw vsw 0 0.53
cplate_drive vsw plate_a 15p
cfeed plate_a plate_b 1p
rmotional plate_a plate_b 750k
cplate_sense plate_b vin 15p
rfloat_a plate_a 0 1g noisy=0
rfloat_b plate_b 0 1g noisy=0
iplate 0 vin dc 0 ac 1

* return capacitor
cret vret cret_esr 1u
rret cret_esr 0 0.1

* commutator static
vchop chop 0 {vdd}
vchopb chopb 0 0
ven en 0 {vdd}

* integrator inputs as virtual grounds, output current read as voltage
viop iop 0 0.35
vion ion 0 0.35
hiop iop_sense 0 viop 10k
hion ion_sense 0 vion 10k

xamp vdd 0 ib_amp vin vret va input_amp
xgm vdd 0 ib_gm va chop chopb en iop ion transconductor

.control
* gain from the voltage across RREAD
ac lin 1 2.89meg 2.89meg
let gain = mag(v(iop_sense, ion_sense) / v(vin, vret))
set gain = $&gain
let gm_a_ms = mag((i(viop) - i(vion)) / 2 / v(vin, vret)) * 1e3
print gm_a_ms

* output noise referred to the input
noise v(iop_sense, ion_sense) iplate lin 1 2.89meg 2.89meg
setplot noise1
let input_nv = onoise_spectrum / $gain * 1e9
print input_nv
.endc
.end
