* cm_standin: two common-mode loops of ideal elements with their breaks as ports
* Each loop gain has two real poles and a DC gain set by the element values alone.

.subckt cm_standin cm_sense cm_gate ocm_sense ocm_gate phics phics_b vcmo vdd vss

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

* Output loop, first pole against vcmo
g3 x2 vss ocm_gate vcmo 0.2m
r3 x2 vss 20k
c3 x2 vss 8p

* Output loop, second pole and divider
g4 vss y2 x2 vss 1m
r4 y2 vss 40k
c4 y2 vss 0.2p
rtop2 y2 ocm_sense 20k
rbottom2 ocm_sense vss 20k

.ends cm_standin
