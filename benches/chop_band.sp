CHOP placement at the ends of the band
.include ../design/spice/oscillator.spice
.include ../design/spice/chop_trim.spice
.include resonator_load.spice
* Plain Newton diverges on the delay line's inverter chain and leaves NaN behind for the homotopy that
* follows, so the operating point goes straight to gmin stepping.
.option method=gear reltol=1e-4 noopiter
.param code={code_2p89}

vdd vdd 0 {vdd}

* references and bias, through their own source impedance
ib ibias 0 10u
rib ibias 0 100meg
vrh vrh_src 0 0.84
rrh vrh_src vrh 1k
crh vrh 0 100n
vrl vrl_src 0 0.22
rrl vrl_src vrl 1k
crl vrl 0 100n

* code and delay bits
vth62 THERM[62] 0 {(62 < floor(code/16)) ? vdd : 0}
vth61 THERM[61] 0 {(61 < floor(code/16)) ? vdd : 0}
vth60 THERM[60] 0 {(60 < floor(code/16)) ? vdd : 0}
vth59 THERM[59] 0 {(59 < floor(code/16)) ? vdd : 0}
vth58 THERM[58] 0 {(58 < floor(code/16)) ? vdd : 0}
vth57 THERM[57] 0 {(57 < floor(code/16)) ? vdd : 0}
vth56 THERM[56] 0 {(56 < floor(code/16)) ? vdd : 0}
vth55 THERM[55] 0 {(55 < floor(code/16)) ? vdd : 0}
vth54 THERM[54] 0 {(54 < floor(code/16)) ? vdd : 0}
vth53 THERM[53] 0 {(53 < floor(code/16)) ? vdd : 0}
vth52 THERM[52] 0 {(52 < floor(code/16)) ? vdd : 0}
vth51 THERM[51] 0 {(51 < floor(code/16)) ? vdd : 0}
vth50 THERM[50] 0 {(50 < floor(code/16)) ? vdd : 0}
vth49 THERM[49] 0 {(49 < floor(code/16)) ? vdd : 0}
vth48 THERM[48] 0 {(48 < floor(code/16)) ? vdd : 0}
vth47 THERM[47] 0 {(47 < floor(code/16)) ? vdd : 0}
vth46 THERM[46] 0 {(46 < floor(code/16)) ? vdd : 0}
vth45 THERM[45] 0 {(45 < floor(code/16)) ? vdd : 0}
vth44 THERM[44] 0 {(44 < floor(code/16)) ? vdd : 0}
vth43 THERM[43] 0 {(43 < floor(code/16)) ? vdd : 0}
vth42 THERM[42] 0 {(42 < floor(code/16)) ? vdd : 0}
vth41 THERM[41] 0 {(41 < floor(code/16)) ? vdd : 0}
vth40 THERM[40] 0 {(40 < floor(code/16)) ? vdd : 0}
vth39 THERM[39] 0 {(39 < floor(code/16)) ? vdd : 0}
vth38 THERM[38] 0 {(38 < floor(code/16)) ? vdd : 0}
vth37 THERM[37] 0 {(37 < floor(code/16)) ? vdd : 0}
vth36 THERM[36] 0 {(36 < floor(code/16)) ? vdd : 0}
vth35 THERM[35] 0 {(35 < floor(code/16)) ? vdd : 0}
vth34 THERM[34] 0 {(34 < floor(code/16)) ? vdd : 0}
vth33 THERM[33] 0 {(33 < floor(code/16)) ? vdd : 0}
vth32 THERM[32] 0 {(32 < floor(code/16)) ? vdd : 0}
vth31 THERM[31] 0 {(31 < floor(code/16)) ? vdd : 0}
vth30 THERM[30] 0 {(30 < floor(code/16)) ? vdd : 0}
vth29 THERM[29] 0 {(29 < floor(code/16)) ? vdd : 0}
vth28 THERM[28] 0 {(28 < floor(code/16)) ? vdd : 0}
vth27 THERM[27] 0 {(27 < floor(code/16)) ? vdd : 0}
vth26 THERM[26] 0 {(26 < floor(code/16)) ? vdd : 0}
vth25 THERM[25] 0 {(25 < floor(code/16)) ? vdd : 0}
vth24 THERM[24] 0 {(24 < floor(code/16)) ? vdd : 0}
vth23 THERM[23] 0 {(23 < floor(code/16)) ? vdd : 0}
vth22 THERM[22] 0 {(22 < floor(code/16)) ? vdd : 0}
vth21 THERM[21] 0 {(21 < floor(code/16)) ? vdd : 0}
vth20 THERM[20] 0 {(20 < floor(code/16)) ? vdd : 0}
vth19 THERM[19] 0 {(19 < floor(code/16)) ? vdd : 0}
vth18 THERM[18] 0 {(18 < floor(code/16)) ? vdd : 0}
vth17 THERM[17] 0 {(17 < floor(code/16)) ? vdd : 0}
vth16 THERM[16] 0 {(16 < floor(code/16)) ? vdd : 0}
vth15 THERM[15] 0 {(15 < floor(code/16)) ? vdd : 0}
vth14 THERM[14] 0 {(14 < floor(code/16)) ? vdd : 0}
vth13 THERM[13] 0 {(13 < floor(code/16)) ? vdd : 0}
vth12 THERM[12] 0 {(12 < floor(code/16)) ? vdd : 0}
vth11 THERM[11] 0 {(11 < floor(code/16)) ? vdd : 0}
vth10 THERM[10] 0 {(10 < floor(code/16)) ? vdd : 0}
vth9 THERM[9] 0 {(9 < floor(code/16)) ? vdd : 0}
vth8 THERM[8] 0 {(8 < floor(code/16)) ? vdd : 0}
vth7 THERM[7] 0 {(7 < floor(code/16)) ? vdd : 0}
vth6 THERM[6] 0 {(6 < floor(code/16)) ? vdd : 0}
vth5 THERM[5] 0 {(5 < floor(code/16)) ? vdd : 0}
vth4 THERM[4] 0 {(4 < floor(code/16)) ? vdd : 0}
vth3 THERM[3] 0 {(3 < floor(code/16)) ? vdd : 0}
vth2 THERM[2] 0 {(2 < floor(code/16)) ? vdd : 0}
vth1 THERM[1] 0 {(1 < floor(code/16)) ? vdd : 0}
vth0 THERM[0] 0 {(0 < floor(code/16)) ? vdd : 0}
vbin3 BIN[3] 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vbin2 BIN[2] 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vbin1 BIN[1] 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vbin0 BIN[0] 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vdly3 DLY[3] 0 {vdd*(floor(dly_code/8) - 2*floor(dly_code/16))}
vdly2 DLY[2] 0 {vdd*(floor(dly_code/4) - 2*floor(dly_code/8))}
vdly1 DLY[1] 0 {vdd*(floor(dly_code/2) - 2*floor(dly_code/4))}
vdly0 DLY[0] 0 {vdd*(floor(dly_code/1) - 2*floor(dly_code/2))}

xosc vdd 0 ibias vrh vrl
+ THERM[62] THERM[61] THERM[60] THERM[59] THERM[58] THERM[57] THERM[56] THERM[55] THERM[54] THERM[53] THERM[52] THERM[51]
+ THERM[50] THERM[49] THERM[48] THERM[47] THERM[46] THERM[45] THERM[44] THERM[43] THERM[42] THERM[41] THERM[40] THERM[39]
+ THERM[38] THERM[37] THERM[36] THERM[35] THERM[34] THERM[33] THERM[32] THERM[31] THERM[30] THERM[29] THERM[28] THERM[27]
+ THERM[26] THERM[25] THERM[24] THERM[23] THERM[22] THERM[21] THERM[20] THERM[19] THERM[18] THERM[17] THERM[16] THERM[15]
+ THERM[14] THERM[13] THERM[12] THERM[11] THERM[10] THERM[9] THERM[8] THERM[7] THERM[6] THERM[5] THERM[4] THERM[3]
+ THERM[2] THERM[1] THERM[0]
+ BIN[3] BIN[2] BIN[1] BIN[0] DLY[3] DLY[2] DLY[1] DLY[0]
+ vsw chop chopb oscillator
xload vsw resonator_load
cchop chop 0 100f
cchopb chopb 0 100f

* oscillator state at t = 0
* VSW starts at the mid-level on the rising slope, so that the operating point loads VRH as the running
* triangle does on average. The ramp sinks from VG, and the comparators and the latch match that slope.
.ic v(vsw)=0.53 v(xosc.vg)=0.375 v(xosc.feed)=0.35
.ic v(xosc.set)=0 v(xosc.reset)=0 v(xosc.mid)=0
.ic v(xosc.xlatch.qi)=0 v(xosc.xlatch.qbi)={vdd}

.control
save v(vsw) v(chop)

* top of the band, the held code nearest 2.89 MHz, recorded after about a period of settling
tran 1n 1.45u 0.3u 0.7n
rusage all
wrdata chop_top.txt v(vsw) v(chop)

* bottom of the band, code 89 (1.31 MHz at tt), with about three periods recorded
alterparam code = 89
echo counts restart
reset
tran 1n 2.6u 0.3u 0.7n
rusage all
wrdata chop_bottom.txt v(vsw) v(chop)
.endc
.end
