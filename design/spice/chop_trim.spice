* Held CHOP delay code
* Provisional values, entered by hand before the trim search (make trim) has run: the delay code is the
* middle of its range, and the nominal delay is the mean CHOP delay after the mid-point crossing that the chop
* bench measured at tt without mismatch at code 800 with this delay code (rising 5.88 ns, falling 5.22 ns).
.param dly_code=8
.param chop_delay_ns=5.51
.param code_2p89=780
