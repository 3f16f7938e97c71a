* Held CHOP delay code
* Provisional, written by hand for the mid_comparator circuit, not by a CP residue search: delay code 8 is the
* estimated null, and the nominal delay is the mean CHOP lag at code 748 and delay code 8 at tt without mismatch
* (chop deck).
* Circuit simulated, as fingerprints of its subcircuits; benches that read this file fail when it changes.
* circuit bias fb9b77d82d480116
* circuit chop_delay abd47c542c1ba1e9
* circuit core 6ea8e339e6fa7b76
* circuit dco_dac 1007482e6b6a0554
* circuit discharge 403aa8851f9e6095
* circuit input_amp e0e60d7b1ef9cf70
* circuit integrator 053dc91e28eb93ca
* circuit mid_comparator c3cc84396a2535a0
* circuit osc_comparator cb07bfde3e5b1c82
* circuit osc_latch 3946fda894e83fb2
* circuit osc_ramp 8e842d8088878efe
* circuit oscillator b257a9f1a7032afe
* circuit shuri 722ebcb78c0b6ade
* circuit transconductor 9f06a7a344f252be
* circuit vsw_amp bce608b2ea41c64f
.param dly_code=8
.param chop_delay_ns=3.633
.param code_2p89=748
