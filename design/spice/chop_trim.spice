* Held CHOP delay code
* Provisional values entered by hand before the trim search has run.
.param dly_code=8
.param chop_delay_ns=1.1
.param code_2p89=800
