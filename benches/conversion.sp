* SHURI conversion
* The driver (benches/conversion.py) writes the corner's models, the cells and these parameters ahead of
* this deck: vdd, code, dly_code, cp, rm, lm, cm, the resonator's start state (inductor_current,
* inductor_voltage, plate_a, plate_b), the oscillator's start (vsw_start, rising),
* start_time (past stop_time for an idle run), stop_time and largest_step.
* Gear's second order rule damps the ringing that stopped trapezoidal runs at a comparator's regeneration,
* and at these steps it leaves the resonator's Q as it is (see the design notes).
.option method=gear reltol=1e-4 gmin=1e-10 itl1=500 itl2=500

* supply, reference current and window levels
vsupply vsup 0 {vdd}
rsupply vsup vdd 0.5
csupply vdd 0 100n
iref vdd iref 10u
* The window levels see a load that follows VSW, so the operating point, taken at one VSW, leaves them off
* their running mean. A 10 ohm source settles them within a microsecond, where 1 kohm took 100 us and
* drifted the period through the window.
vrh_source vrh_s 0 0.84
rvrh vrh_s vrh 10
cvrh vrh 0 100n
vrl_source vrl_s 0 0.22
rvrl vrl_s vrl 10
cvrl vrl 0 100n

* held CHOP delay code
vdly3 dly3 0 {vdd * (floor(dly_code / 8) - 2 * floor(dly_code / 16))}
vdly2 dly2 0 {vdd * (floor(dly_code / 4) - 2 * floor(dly_code / 8))}
vdly1 dly1 0 {vdd * (floor(dly_code / 2) - 2 * floor(dly_code / 4))}
vdly0 dly0 0 {vdd * (floor(dly_code / 1) - 2 * floor(dly_code / 2))}

* bench clock, a 100 MHz sine through 50 ohm
vclock clk_s 0 sin({vdd / 2} {vdd / 2} 100meg)
rclock clk_s clk 50

* reset, start, code and settle
vreset rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
vstart start 0 pwl(0 0 {start_time} 0 {start_time + 1e-10} {vdd} {start_time + 1e-8} {vdd} {start_time + 1.01e-8} 0)
vcode9 code9 0 {vdd * (floor(code / 512) - 2 * floor(code / 1024))}
vcode8 code8 0 {vdd * (floor(code / 256) - 2 * floor(code / 512))}
vcode7 code7 0 {vdd * (floor(code / 128) - 2 * floor(code / 256))}
vcode6 code6 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}
vcode5 code5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vcode4 code4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vcode3 code3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode0 code0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vsettle settle 0 0

* readout_ctrl in Icarus, one input vector and one output vector
alogic_in [clk rst_n start code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ settle settle settle settle settle settle settle settle settle settle chop zc]
+ [d_clk d_rst_n d_start d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_settle9 d_settle8 d_settle7 d_settle6 d_settle5 d_settle4 d_settle3 d_settle2 d_settle1 d_settle0 d_chop d_zc]
+ logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
alogic [d_clk d_rst_n d_start d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_settle9 d_settle8 d_settle7 d_settle6 d_settle5 d_settle4 d_settle3 d_settle2 d_settle1 d_settle0 d_chop d_zc]
+ [d_t31 d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20 d_t19 d_t18 d_t17 d_t16
+ d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_t62 d_t61 d_t60 d_t59 d_t58 d_t57 d_t56 d_t55 d_t54 d_t53 d_t52 d_t51 d_t50 d_t49 d_t48 d_t47
+ d_t46 d_t45 d_t44 d_t43 d_t42 d_t41 d_t40 d_t39 d_t38 d_t37 d_t36 d_t35 d_t34 d_t33 d_t32
+ d_zc_clk d_en d_rst_b d_dis d_pol d_b3 d_b2 d_b1 d_b0
+ d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_sign d_ovf d_ready]
+ null logic
.model logic d_cosim simulation="ivlng" sim_args=["readout.vvp"] delay=1e-12
alogic_out [d_t31 d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20 d_t19 d_t18 d_t17 d_t16
+ d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_t62 d_t61 d_t60 d_t59 d_t58 d_t57 d_t56 d_t55 d_t54 d_t53 d_t52 d_t51 d_t50 d_t49 d_t48 d_t47
+ d_t46 d_t45 d_t44 d_t43 d_t42 d_t41 d_t40 d_t39 d_t38 d_t37 d_t36 d_t35 d_t34 d_t33 d_t32
+ d_zc_clk d_en d_rst_b d_dis d_pol d_b3 d_b2 d_b1 d_b0
+ d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_sign d_ovf d_ready]
+ [l_t31 l_t30 l_t29 l_t28 l_t27 l_t26 l_t25 l_t24 l_t23 l_t22 l_t21 l_t20 l_t19 l_t18 l_t17 l_t16
+ l_t15 l_t14 l_t13 l_t12 l_t11 l_t10 l_t9 l_t8 l_t7 l_t6 l_t5 l_t4 l_t3 l_t2 l_t1 l_t0
+ l_t62 l_t61 l_t60 l_t59 l_t58 l_t57 l_t56 l_t55 l_t54 l_t53 l_t52 l_t51 l_t50 l_t49 l_t48 l_t47
+ l_t46 l_t45 l_t44 l_t43 l_t42 l_t41 l_t40 l_t39 l_t38 l_t37 l_t36 l_t35 l_t34 l_t33 l_t32
+ zc_clk_d en_d rst_b_d dis_d pol_d l_b3 l_b2 l_b1 l_b0
+ result10 result9 result8 result7 result6 result5 result4 result3 result2 result1 result0 sign ovf ready]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* zero-cross strobe from the logic's clock gate
* Each bridge edge is a breakpoint, so the time step is small where a strobe starts. Gated from the sine clock
* in the kit's cells instead, a step could span a whole strobe edge and send Newton away (see the design notes).
xdrive_zc_clk zc_clk zc_clk_d vdd 0 sg13g2_buf_2

* output drivers of the switch controls
xdrive_rst rst rst_b_d vdd 0 sg13g2_inv_2
xdrive_en en en_d vdd 0 sg13g2_buf_2
xdrive_dis dis dis_d vdd 0 sg13g2_buf_2
xdrive_pol pol pol_d vdd 0 sg13g2_buf_2

* DAC code through the operating point
* The co-simulated logic drives its outputs low until its first input event, a few picoseconds into the
* run, so each DAC input holds the decoder's value for the first nanosecond. The oscillator then starts at
* its own code instead of settling from code 0 for microseconds.
bhold_t62 therm62 0 v = time < 1e-9 ? {(62 < floor(code / 16)) ? vdd : 0} : v(l_t62)
bhold_t61 therm61 0 v = time < 1e-9 ? {(61 < floor(code / 16)) ? vdd : 0} : v(l_t61)
bhold_t60 therm60 0 v = time < 1e-9 ? {(60 < floor(code / 16)) ? vdd : 0} : v(l_t60)
bhold_t59 therm59 0 v = time < 1e-9 ? {(59 < floor(code / 16)) ? vdd : 0} : v(l_t59)
bhold_t58 therm58 0 v = time < 1e-9 ? {(58 < floor(code / 16)) ? vdd : 0} : v(l_t58)
bhold_t57 therm57 0 v = time < 1e-9 ? {(57 < floor(code / 16)) ? vdd : 0} : v(l_t57)
bhold_t56 therm56 0 v = time < 1e-9 ? {(56 < floor(code / 16)) ? vdd : 0} : v(l_t56)
bhold_t55 therm55 0 v = time < 1e-9 ? {(55 < floor(code / 16)) ? vdd : 0} : v(l_t55)
bhold_t54 therm54 0 v = time < 1e-9 ? {(54 < floor(code / 16)) ? vdd : 0} : v(l_t54)
bhold_t53 therm53 0 v = time < 1e-9 ? {(53 < floor(code / 16)) ? vdd : 0} : v(l_t53)
bhold_t52 therm52 0 v = time < 1e-9 ? {(52 < floor(code / 16)) ? vdd : 0} : v(l_t52)
bhold_t51 therm51 0 v = time < 1e-9 ? {(51 < floor(code / 16)) ? vdd : 0} : v(l_t51)
bhold_t50 therm50 0 v = time < 1e-9 ? {(50 < floor(code / 16)) ? vdd : 0} : v(l_t50)
bhold_t49 therm49 0 v = time < 1e-9 ? {(49 < floor(code / 16)) ? vdd : 0} : v(l_t49)
bhold_t48 therm48 0 v = time < 1e-9 ? {(48 < floor(code / 16)) ? vdd : 0} : v(l_t48)
bhold_t47 therm47 0 v = time < 1e-9 ? {(47 < floor(code / 16)) ? vdd : 0} : v(l_t47)
bhold_t46 therm46 0 v = time < 1e-9 ? {(46 < floor(code / 16)) ? vdd : 0} : v(l_t46)
bhold_t45 therm45 0 v = time < 1e-9 ? {(45 < floor(code / 16)) ? vdd : 0} : v(l_t45)
bhold_t44 therm44 0 v = time < 1e-9 ? {(44 < floor(code / 16)) ? vdd : 0} : v(l_t44)
bhold_t43 therm43 0 v = time < 1e-9 ? {(43 < floor(code / 16)) ? vdd : 0} : v(l_t43)
bhold_t42 therm42 0 v = time < 1e-9 ? {(42 < floor(code / 16)) ? vdd : 0} : v(l_t42)
bhold_t41 therm41 0 v = time < 1e-9 ? {(41 < floor(code / 16)) ? vdd : 0} : v(l_t41)
bhold_t40 therm40 0 v = time < 1e-9 ? {(40 < floor(code / 16)) ? vdd : 0} : v(l_t40)
bhold_t39 therm39 0 v = time < 1e-9 ? {(39 < floor(code / 16)) ? vdd : 0} : v(l_t39)
bhold_t38 therm38 0 v = time < 1e-9 ? {(38 < floor(code / 16)) ? vdd : 0} : v(l_t38)
bhold_t37 therm37 0 v = time < 1e-9 ? {(37 < floor(code / 16)) ? vdd : 0} : v(l_t37)
bhold_t36 therm36 0 v = time < 1e-9 ? {(36 < floor(code / 16)) ? vdd : 0} : v(l_t36)
bhold_t35 therm35 0 v = time < 1e-9 ? {(35 < floor(code / 16)) ? vdd : 0} : v(l_t35)
bhold_t34 therm34 0 v = time < 1e-9 ? {(34 < floor(code / 16)) ? vdd : 0} : v(l_t34)
bhold_t33 therm33 0 v = time < 1e-9 ? {(33 < floor(code / 16)) ? vdd : 0} : v(l_t33)
bhold_t32 therm32 0 v = time < 1e-9 ? {(32 < floor(code / 16)) ? vdd : 0} : v(l_t32)
bhold_t31 therm31 0 v = time < 1e-9 ? {(31 < floor(code / 16)) ? vdd : 0} : v(l_t31)
bhold_t30 therm30 0 v = time < 1e-9 ? {(30 < floor(code / 16)) ? vdd : 0} : v(l_t30)
bhold_t29 therm29 0 v = time < 1e-9 ? {(29 < floor(code / 16)) ? vdd : 0} : v(l_t29)
bhold_t28 therm28 0 v = time < 1e-9 ? {(28 < floor(code / 16)) ? vdd : 0} : v(l_t28)
bhold_t27 therm27 0 v = time < 1e-9 ? {(27 < floor(code / 16)) ? vdd : 0} : v(l_t27)
bhold_t26 therm26 0 v = time < 1e-9 ? {(26 < floor(code / 16)) ? vdd : 0} : v(l_t26)
bhold_t25 therm25 0 v = time < 1e-9 ? {(25 < floor(code / 16)) ? vdd : 0} : v(l_t25)
bhold_t24 therm24 0 v = time < 1e-9 ? {(24 < floor(code / 16)) ? vdd : 0} : v(l_t24)
bhold_t23 therm23 0 v = time < 1e-9 ? {(23 < floor(code / 16)) ? vdd : 0} : v(l_t23)
bhold_t22 therm22 0 v = time < 1e-9 ? {(22 < floor(code / 16)) ? vdd : 0} : v(l_t22)
bhold_t21 therm21 0 v = time < 1e-9 ? {(21 < floor(code / 16)) ? vdd : 0} : v(l_t21)
bhold_t20 therm20 0 v = time < 1e-9 ? {(20 < floor(code / 16)) ? vdd : 0} : v(l_t20)
bhold_t19 therm19 0 v = time < 1e-9 ? {(19 < floor(code / 16)) ? vdd : 0} : v(l_t19)
bhold_t18 therm18 0 v = time < 1e-9 ? {(18 < floor(code / 16)) ? vdd : 0} : v(l_t18)
bhold_t17 therm17 0 v = time < 1e-9 ? {(17 < floor(code / 16)) ? vdd : 0} : v(l_t17)
bhold_t16 therm16 0 v = time < 1e-9 ? {(16 < floor(code / 16)) ? vdd : 0} : v(l_t16)
bhold_t15 therm15 0 v = time < 1e-9 ? {(15 < floor(code / 16)) ? vdd : 0} : v(l_t15)
bhold_t14 therm14 0 v = time < 1e-9 ? {(14 < floor(code / 16)) ? vdd : 0} : v(l_t14)
bhold_t13 therm13 0 v = time < 1e-9 ? {(13 < floor(code / 16)) ? vdd : 0} : v(l_t13)
bhold_t12 therm12 0 v = time < 1e-9 ? {(12 < floor(code / 16)) ? vdd : 0} : v(l_t12)
bhold_t11 therm11 0 v = time < 1e-9 ? {(11 < floor(code / 16)) ? vdd : 0} : v(l_t11)
bhold_t10 therm10 0 v = time < 1e-9 ? {(10 < floor(code / 16)) ? vdd : 0} : v(l_t10)
bhold_t9 therm9 0 v = time < 1e-9 ? {(9 < floor(code / 16)) ? vdd : 0} : v(l_t9)
bhold_t8 therm8 0 v = time < 1e-9 ? {(8 < floor(code / 16)) ? vdd : 0} : v(l_t8)
bhold_t7 therm7 0 v = time < 1e-9 ? {(7 < floor(code / 16)) ? vdd : 0} : v(l_t7)
bhold_t6 therm6 0 v = time < 1e-9 ? {(6 < floor(code / 16)) ? vdd : 0} : v(l_t6)
bhold_t5 therm5 0 v = time < 1e-9 ? {(5 < floor(code / 16)) ? vdd : 0} : v(l_t5)
bhold_t4 therm4 0 v = time < 1e-9 ? {(4 < floor(code / 16)) ? vdd : 0} : v(l_t4)
bhold_t3 therm3 0 v = time < 1e-9 ? {(3 < floor(code / 16)) ? vdd : 0} : v(l_t3)
bhold_t2 therm2 0 v = time < 1e-9 ? {(2 < floor(code / 16)) ? vdd : 0} : v(l_t2)
bhold_t1 therm1 0 v = time < 1e-9 ? {(1 < floor(code / 16)) ? vdd : 0} : v(l_t1)
bhold_t0 therm0 0 v = time < 1e-9 ? {(0 < floor(code / 16)) ? vdd : 0} : v(l_t0)
bhold_b3 bin3 0 v = time < 1e-9 ? {vdd * (floor(code / 8) - 2 * floor(code / 16))} : v(l_b3)
bhold_b2 bin2 0 v = time < 1e-9 ? {vdd * (floor(code / 4) - 2 * floor(code / 8))} : v(l_b2)
bhold_b1 bin1 0 v = time < 1e-9 ? {vdd * (floor(code / 2) - 2 * floor(code / 4))} : v(l_b1)
bhold_b0 bin0 0 v = time < 1e-9 ? {vdd * (floor(code / 1) - 2 * floor(code / 2))} : v(l_b0)

* readout
xshuri vdd 0 iref vrh vrl vsw vin vret zc_clk en rst dis pol
+ therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55 therm54 therm53 therm52 therm51
+ therm50 therm49 therm48 therm47 therm46 therm45 therm44 therm43 therm42 therm41 therm40 therm39
+ therm38 therm37 therm36 therm35 therm34 therm33 therm32 therm31 therm30 therm29 therm28 therm27
+ therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15
+ therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3
+ therm2 therm1 therm0 bin3 bin2 bin1 bin0 dly3 dly2 dly1 dly0 chop zc shuri

* plates, feedthrough and motional branch
cplate_a vsw pa 15p
cpara pa pb {cp}
cplate_b pb vin 15p
rmotional pa pm {rm}
vinductor pm pl pwl(0 {inductor_voltage} 1p 0)
lmotional pl pn {lm}
cmotional pn pb {cm}
imotional pn pb pwl(0 {inductor_current} 1p 0)

* plate leakage, the floating plates' DC path
rleak_a pa vret 10g
rleak_b pb vret 10g

* return of the read resistor
cret vret 0 1u


* start state
.ic v(vsw)={vsw_start} v(pa)={plate_a} v(pb)={plate_b}
.ic v(xshuri.xosc.vg)={0.22 + 0.25 * (0.84 - 0.22)} v(xshuri.xosc.feed)=0.45
.ic v(xshuri.xosc.xlatch.qi)={rising ? 0 : vdd} v(xshuri.xosc.xlatch.qbi)={rising ? vdd : 0}
.ic v(xshuri.xdis.do_q)=0 v(xshuri.xdis.do_q_b)={vdd}
.nodeset v(xshuri.xosc.vbn)=0.47 v(xshuri.xosc.idac)=0.64 v(xshuri.xosc.xdac.ref)=0.41
.nodeset v(xshuri.xcore.xgm.gp)={0.24 * vdd} v(xshuri.xcore.xgm.gn)={0.24 * vdd} v(xshuri.xcore.xgm.vgb)={0.24 * vdd}
.nodeset v(xshuri.iop)={0.373 * vdd} v(xshuri.ion)={0.373 * vdd} v(xshuri.vop)={0.373 * vdd} v(xshuri.von)={0.373 * vdd}
.nodeset v(vret)=0.3
.csparam stop_time={stop_time}
.csparam largest_step={largest_step}
.csparam half_supply={vdd / 2}
.csparam converting={start_time < stop_time}

.control
* run to READY
* XSPICE lowers trtol from 7 to 1 for the whole circuit when the logic is present, which only cut the time
* step further at the mid comparator's edge. Keep ngspice's default truncation control instead.
set xtrtol=7
save v(vsw) v(vin) v(vret) v(chop) v(en) v(ready) v(sign) v(ovf) i(vinductor) i(vsupply)
+ v(xshuri.vop) v(xshuri.von) v(result10) v(result9) v(result8) v(result7) v(result6) v(result5)
+ v(result4) v(result3) v(result2) v(result1) v(result0)
stop when v(ready) > $&half_supply
tran 1n $&stop_time 0 $&largest_step
rusage all

* read the result at READY
if converting
  meas tran ready_time when v(ready)=$&half_supply rise=1
  meas tran supply_current avg i(vsupply) from=0.1u to=$&ready_time
  meas tran sign_level find v(sign) at=ready_time
  meas tran overflow_level find v(ovf) at=ready_time
  meas tran result10_level find v(result10) at=ready_time
  meas tran result9_level find v(result9) at=ready_time
  meas tran result8_level find v(result8) at=ready_time
  meas tran result7_level find v(result7) at=ready_time
  meas tran result6_level find v(result6) at=ready_time
  meas tran result5_level find v(result5) at=ready_time
  meas tran result4_level find v(result4) at=ready_time
  meas tran result3_level find v(result3) at=ready_time
  meas tran result2_level find v(result2) at=ready_time
  meas tran result1_level find v(result1) at=ready_time
  meas tran result0_level find v(result0) at=ready_time
end
wrdata conversion.txt v(vsw) v(vin,vret) v(chop) v(en) i(vinductor) v(xshuri.vop,xshuri.von)
.endc
.end
