* integrator stand-in: ideal switches, C1, C2 and a one-pole amplifier on the integrator's ports
* Written by hand for the settle check's tests; it needs no device model.

.subckt integrator inp inn refp refn outp outn fbp fbn sump sumn phi1 phi1_b phi2 phi2_b phics phics_b iref vcmi vcmo vdd vss oc
.model standin_switch sw vt=1.65 vh=0.1 ron=250 roff=1e12

* Positive half
s1p inp bp phi1 vss standin_switch
s2p refp bp phi2 vss standin_switch
s3p tp vcmi phi1 vss standin_switch
s4p tp sump phi2 vss standin_switch
c1p tp bp 4p
c2p sump fbp 0.25p
csp sump vss 50f
bap ap vss v = v(vcmo) + 1e4 * (v(vcmi) - v(sump))
rop ap outp 200k

* Negative half
s1n inn bn phi1 vss standin_switch
s2n refn bn phi2 vss standin_switch
s3n tn vcmi phi1 vss standin_switch
s4n tn sumn phi2 vss standin_switch
c1n tn bn 4p
c2n sumn fbn 0.25p
csn sumn vss 50f
ban an vss v = v(vcmo) + 1e4 * (v(vcmi) - v(sumn))
ron an outn 200k

* Bias pins that the stand-in leaves unused, and the refresh level that the
* bench reads inside the amplifier instance xamp to start oc
riref iref vss 100k
xamp oc vss standin_level
.ends integrator

.subckt standin_level oc vss
vocr ocr vss 0.7
coc oc vss 100f
.ends standin_level
