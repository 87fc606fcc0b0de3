* swing: dynamp gain at every 0.25 V of output from 0.4 V to 2.9 V, low tail
* The differential output is set through a feedback of 1 GH that holds
* outp - outn at the value of vset, so every level is an operating point of
* the open-loop amplifier. The ac run at each level gives its gain.
vdd vdd 0 {vdd}
iref 0 iref 10u
vcmo vcmo 0 1.65
vcmi vcmi 0 1.2
vphics phics 0 {vdd}
vphics_b phics_b 0 0
vphi1 phi1 0 0
vphi1_b phi1_b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2_b phi2_b 0 0
vset set 0 0
bfeedp feedp 0 v = v(vcmi) + 0.5*(v(outn) - v(outp) + v(set))
bfeedn feedn 0 v = v(vcmi) - 0.5*(v(outn) - v(outp) + v(set))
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
op
print vcmo
let common = v(vcmo)
set common = "$&common"

* Vectors made by let belong to the plot of the run before, so each level
* reads only shell variables and the vectors of its own runs.
foreach level 1 2 3 4 5 6 7 8 9 10 11
  let differential = 2 * (0.4 + 0.25 * ($level - 1) - $common)
  alter vset dc = $&differential
  op
  let target = 0.4 + 0.25 * ($level - 1)
  echo level_{$level}_target = $&target
  echo level_{$level}_outp = $&v(outp)
  echo level_{$level}_outn = $&v(outn)
  echo level_{$level}_oc = $&v(oc)
  ac dec 10 1 100
  let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let at_ten = gain[10]
  echo level_{$level}_gain_vv = $&at_ten
end
.endc
.end
