* cm_standin: two common-mode loops of ideal elements with their breaks as ports
* Each loop gain has two real poles and a DC gain set by the element values alone.

.subckt cm_standin outp outn vcmo phics phics_b vdd vss oc cm_sense cm_gate oc_gate

* First loop, reference and first pole
* The transconductance (1 mS) halves with phics closed, as the tail current
* does, so that the two bias ends give different margins.
eref ref vss vdd vss 0.4
b1 x1 vss i = 1m * (1 + v(phics_b, vss) / 3.3) / 2 * v(cm_gate, ref)
r1 x1 vss 10k
c1 x1 vss 100p

* First loop, second pole and divider
g2 vss y1 x1 vss 1m
r2 y1 vss 40k
c2 y1 vss 0.5p
rtop1 y1 cm_sense 20k
rbottom1 cm_sense vss 20k

* Output loop, first pole against the pull-down's threshold
* The threshold (0.66 V) sits inside the servo's range of 0.3 V to 1.1 V, so the
* servo can hold the outputs' common mode at vcmo.
eth th vss vdd vss 0.2
g3 x2 vss oc_gate th 0.2m
r3 x2 vss 20k
c3 x2 vss 8p

* Output loop, second pole about vcmo
g4 vss y2 x2 vss 1m
r4 y2 vcmo 20k
c4 y2 vss 0.1p

* Outputs 82.5 mV either side of the common mode
* Each output alone sits beyond 50 mV from vcmo, so only their average keeps the
* run inside the limit.
ep outp y2 vdd vss 0.025
en outn y2 vss vdd 0.025

* Refresh banks to oc and its plate to ground
* oc has no DC path, as in dynamp, and the banks halve the swing of the outputs
* onto it.
cbankp outp oc 100f
cbankn outn oc 100f
cplate oc vss 200f

.ends cm_standin
