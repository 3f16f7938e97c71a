* Resonator on VSW

.subckt resonator_load VSW
* plates, feedthrough and motional branch
cplate_a VSW pa 15p
cp pa pb 1p
rm pa pm 750k
lm pm pn 14.95
cm pn pb 0.2028f
cplate_b pb VIN 15p

* DC paths for the floating plates, far above the plate impedance
rleak_a pa VIN 10g
rleak_b pb VIN 10g

* read resistor on chip, 100 ohm
xrread VIN VRET VSS rsil w=2u l=28u m=1 b=0
vss VSS 0 0

* VRET held by the bench
vret ret 0 0.45
rret ret VRET 100
cret VRET 0 1u
.ends
