* SHURI oscillator

.subckt oscillator VDD VSS IBIAS VRH VRL
+ THERM[62] THERM[61] THERM[60] THERM[59] THERM[58] THERM[57] THERM[56] THERM[55] THERM[54] THERM[53] THERM[52] THERM[51]
+ THERM[50] THERM[49] THERM[48] THERM[47] THERM[46] THERM[45] THERM[44] THERM[43] THERM[42] THERM[41] THERM[40] THERM[39]
+ THERM[38] THERM[37] THERM[36] THERM[35] THERM[34] THERM[33] THERM[32] THERM[31] THERM[30] THERM[29] THERM[28] THERM[27]
+ THERM[26] THERM[25] THERM[24] THERM[23] THERM[22] THERM[21] THERM[20] THERM[19] THERM[18] THERM[17] THERM[16] THERM[15]
+ THERM[14] THERM[13] THERM[12] THERM[11] THERM[10] THERM[9] THERM[8] THERM[7] THERM[6] THERM[5] THERM[4] THERM[3]
+ THERM[2] THERM[1] THERM[0]
+ BIN[3] BIN[2] BIN[1] BIN[0] DLY[3] DLY[2] DLY[1] DLY[0]
+ VSW CHOP CHOPB

* current DAC and ramp sources
xdac VDD VSS IBIAS
+ THERM[62] THERM[61] THERM[60] THERM[59] THERM[58] THERM[57] THERM[56] THERM[55] THERM[54] THERM[53] THERM[52] THERM[51]
+ THERM[50] THERM[49] THERM[48] THERM[47] THERM[46] THERM[45] THERM[44] THERM[43] THERM[42] THERM[41] THERM[40] THERM[39]
+ THERM[38] THERM[37] THERM[36] THERM[35] THERM[34] THERM[33] THERM[32] THERM[31] THERM[30] THERM[29] THERM[28] THERM[27]
+ THERM[26] THERM[25] THERM[24] THERM[23] THERM[22] THERM[21] THERM[20] THERM[19] THERM[18] THERM[17] THERM[16] THERM[15]
+ THERM[14] THERM[13] THERM[12] THERM[11] THERM[10] THERM[9] THERM[8] THERM[7] THERM[6] THERM[5] THERM[4] THERM[3]
+ THERM[2] THERM[1] THERM[0]
+ BIN[3] BIN[2] BIN[1] BIN[0]
+ idac dco_dac
xramp VDD VSS idac q qb vg VSW feed osc_ramp

* integrator that drives VSW
xamp VDD VSS IBIAS VRH VRL vg VSW VSW vmid vbn vswd feed vsw_amp

* window and mid-level comparators
xhigh VDD VSS vbn vswd VRH set osc_comparator
xlow VDD VSS vbn vmid vswd reset osc_comparator
xmid VDD VSS vbn VSW vmid mid osc_comparator

* ramp direction and CHOP
xlatch VDD VSS set reset q qb osc_latch
xchop VDD VSS mid DLY[3] DLY[2] DLY[1] DLY[0] CHOP CHOPB chop_delay

* wire estimates
Cw_vsw VSW VSS 60f
Cw_vg vg VSS 20f
Cw_q q VSS 10f
Cw_qb qb VSS 10f
Cw_mid mid VSS 10f
Cw_set set VSS 10f
Cw_reset reset VSS 10f
.ends
