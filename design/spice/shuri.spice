* SHURI analog macro

.subckt shuri VDD VSS IREF VRH VRL VSW VIN VRET ZC_CLK EN RST DIS POL
+ THERM[62] THERM[61] THERM[60] THERM[59] THERM[58] THERM[57] THERM[56] THERM[55] THERM[54] THERM[53] THERM[52] THERM[51]
+ THERM[50] THERM[49] THERM[48] THERM[47] THERM[46] THERM[45] THERM[44] THERM[43] THERM[42] THERM[41] THERM[40] THERM[39]
+ THERM[38] THERM[37] THERM[36] THERM[35] THERM[34] THERM[33] THERM[32] THERM[31] THERM[30] THERM[29] THERM[28] THERM[27]
+ THERM[26] THERM[25] THERM[24] THERM[23] THERM[22] THERM[21] THERM[20] THERM[19] THERM[18] THERM[17] THERM[16] THERM[15]
+ THERM[14] THERM[13] THERM[12] THERM[11] THERM[10] THERM[9] THERM[8] THERM[7] THERM[6] THERM[5] THERM[4] THERM[3]
+ THERM[2] THERM[1] THERM[0]
+ BIN[3] BIN[2] BIN[1] BIN[0] DLY[3] DLY[2] DLY[1] DLY[0] CHOP ZC

* bias currents
xbias VDD VSS IREF ib_osc ib_amp ib_gm ib_int ib_dis bias

* oscillator and CHOP
xosc VDD VSS ib_osc VRH VRL
+ THERM[62] THERM[61] THERM[60] THERM[59] THERM[58] THERM[57] THERM[56] THERM[55] THERM[54] THERM[53] THERM[52] THERM[51]
+ THERM[50] THERM[49] THERM[48] THERM[47] THERM[46] THERM[45] THERM[44] THERM[43] THERM[42] THERM[41] THERM[40] THERM[39]
+ THERM[38] THERM[37] THERM[36] THERM[35] THERM[34] THERM[33] THERM[32] THERM[31] THERM[30] THERM[29] THERM[28] THERM[27]
+ THERM[26] THERM[25] THERM[24] THERM[23] THERM[22] THERM[21] THERM[20] THERM[19] THERM[18] THERM[17] THERM[16] THERM[15]
+ THERM[14] THERM[13] THERM[12] THERM[11] THERM[10] THERM[9] THERM[8] THERM[7] THERM[6] THERM[5] THERM[4] THERM[3]
+ THERM[2] THERM[1] THERM[0]
+ BIN[3] BIN[2] BIN[1] BIN[0] DLY[3] DLY[2] DLY[1] DLY[0]
+ VSW CHOP chopb oscillator

* read amplifier
xamp VDD VSS ib_amp VIN VRET va input_amp

* transconductor, commutator and integrator
xcore VDD VSS ib_gm ib_int va CHOP chopb EN RST iop ion vop von core

* dual-slope discharge and zero cross
xdis VDD VSS ib_dis ZC_CLK iop ion vop von DIS POL RST ZC discharge

* estimated wire loads between blocks
Cw_ib_osc ib_osc VSS 20f
Cw_ib_amp ib_amp VSS 20f
Cw_ib_gm ib_gm VSS 20f
Cw_ib_int ib_int VSS 20f
Cw_ib_dis ib_dis VSS 20f
Cw_va va VSS 20f
Cw_chop CHOP VSS 30f
Cw_chopb chopb VSS 30f
Cw_zc ZC VSS 10f
.ends
