* openloop: dynamp open loop at the high and the low tail current
* The outputs are fed back to the inputs through 1 GH, so the loop is closed
* for the operating point and open for the ac run. The feedback takes only the
* differential output, so the inputs sit at vcmi whatever the outputs' common
* mode.
vdd vdd 0 {vdd}
iref 0 iref 10u
vcmo vcmo 0 1.65
vcmi vcmi 0 1.2
vphics phics 0 0
vphics_b phics_b 0 {vdd}
vphi1 phi1 0 0
vphi1_b phi1_b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2_b phi2_b 0 0
bfeedp feedp 0 v = v(vcmi) + 0.5*(v(outn) - v(outp))
bfeedn feedn 0 v = v(vcmi) - 0.5*(v(outn) - v(outp))
lfeedp inp feedp 1G
lfeedn inn feedn 1G
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cacp inp acp 1
cacn inn acn 1
cloadp outp 0 {cload}
cloadn outn 0 {cload}
xdut inp inn outp outn vcmo iref phics phics_b phi1 phi1_b phi2 phi2_b vdd 0 oc dynamp

* DC servo on oc: a noiseless source through 1 GH holds the output common
* mode at vcmo for the operating point, because the switched-capacitor loop has
* no DC path; from 1 kHz up the inductor leaves oc to the banks
boc ocservo 0 v = 0.7 + 0.4*tanh(1000*((v(outp) + v(outn))/2 - v(vcmo)))
loc oc ocservo 1G

* Start the operating point from the servo's middle with the outputs at vcmo. From zero, ngspice
* found no operating point at ff_cold and in some mismatch samples
.nodeset v(oc)=0.7 v(outp)=1.65 v(outn)=1.65

.control
let supply = 0

* High tail: phics open
op
let supply = v(vdd)
let vcmo = v(vcmo)
let high_outp = v(outp)
let high_outn = v(outn)
let high_oc = v(oc)
let high_i5_ua = @n.xdut.xm5.nsg13_hv_pmos[ids] * 1e6
let high_i6_ua = @n.xdut.xm6.nsg13_hv_pmos[ids] * 1e6
print vcmo high_outp high_outn high_oc high_i5_ua high_i6_ua
ac dec 10 1 100
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
let high_gain_vv = gain[10]
print high_gain_vv

* Low tail: phics closed
alter vphics dc = $&supply
alter vphics_b dc = 0
op
let low_outp = v(outp)
let low_outn = v(outn)
let low_oc = v(oc)
let low_i5_ua = @n.xdut.xm5.nsg13_hv_pmos[ids] * 1e6
let low_i6_ua = @n.xdut.xm6.nsg13_hv_pmos[ids] * 1e6
print low_outp low_outn low_oc low_i5_ua low_i6_ua
ac dec 10 1 100
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
let low_gain_vv = gain[10]
print low_gain_vv
.endc
.end
