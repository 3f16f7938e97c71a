* SHURI core

.subckt core VDD VSS IB_GM IB_INT VA CHOP CHOPB EN RST IOP ION VOP VON
xgm VDD VSS IB_GM VA CHOP CHOPB EN IOP ION transconductor
xint VDD VSS IB_INT IOP ION RST VOP VON integrator

* estimated wire loads
Cw_va VA VSS 30f
Cw_iop IOP VSS 20f
Cw_ion ION VSS 20f
Cw_vop VOP VSS 20f
Cw_von VON VSS 20f
Cw_chop CHOP VSS 5f
Cw_chopb CHOPB VSS 5f
.ends
