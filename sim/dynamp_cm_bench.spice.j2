* Amplifier with its inputs held at vcmi by the differential feedback of 1 GH
xdut {{ ports | join(' ') }} {{ cell }}
vvss vss 0 0
vvdd vdd 0 {{ vdd }}
vvcmo vcmo 0 1.65
vvcmi vcmi 0 1.2
iiref 0 iref 10u
vphics phics 0 {{ phics }}
vphics_b phics_b 0 {{ phics_b }}

* Hold phi2 high, so that bank B joins each output to oc and bank A takes vcmo and ocr
vphi1 phi1 0 0
vphi1_b phi1_b 0 {{ vdd }}
vphi2 phi2 0 {{ vdd }}
vphi2_b phi2_b 0 0
bfeedp feedp 0 v = v(vcmi) + 0.5*(v(outn) - v(outp))
bfeedn feedn 0 v = v(vcmi) - 0.5*(v(outn) - v(outp))
lfeedp inp feedp 1G
lfeedn inn feedn 1G
cloadp outp 0 1p
cloadn outn 0 1p
