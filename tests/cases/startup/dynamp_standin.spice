* dynamp stand-in: an ideal common-mode stage under oc with four ideal refresh banks
* Written for the start-up check's tests. Apart from two idle devices it needs no device model.

.subckt dynamp inp inn outp outn vcmo iref phics phics_b phi1 phi1_b phi2 phi2_b vdd vss oc
.model standin_switch sw vt=1.65 vh=0.1 ron=100 roff=1e12

* Output common mode, 2.55 V less oc with phics closed and 0.1 V more with it open
bcm cm vss v = 2.65 - 0.1 * v(phics) / v(vdd) - v(oc)
rcmp cm outp 1
rcmn cm outn 1

* Refresh level and the gate capacitance on oc
vocr ocr vss 0.9
cgate oc vss 750f

* Bank A, across its output and oc in phi1 and charged to vcmo and ocr in phi2
sao1 outp xa1 phi1 vss standin_switch
sac1 oc ya1 phi1 vss standin_switch
sav1 vcmo xa1 phi2 vss standin_switch
sal1 ocr ya1 phi2 vss standin_switch
cra1 xa1 ya1 100f
sao2 outn xa2 phi1 vss standin_switch
sac2 oc ya2 phi1 vss standin_switch
sav2 vcmo xa2 phi2 vss standin_switch
sal2 ocr ya2 phi2 vss standin_switch
cra2 xa2 ya2 100f

* Bank B, the other way round
sbo1 outp xb1 phi2 vss standin_switch
sbc1 oc yb1 phi2 vss standin_switch
sbv1 vcmo xb1 phi1 vss standin_switch
sbl1 ocr yb1 phi1 vss standin_switch
crb1 xb1 yb1 100f
sbo2 outn xb2 phi2 vss standin_switch
sbc2 oc yb2 phi2 vss standin_switch
sbv2 vcmo xb2 phi1 vss standin_switch
sbl2 ocr yb2 phi1 vss standin_switch
crb2 xb2 yb2 100f

* The openloop bench prints the currents of XM5 and XM6, so two kit devices
* stand there, switched off, and take no part in the figures
XM5 vss vdd vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XM6 vss vdd vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
riref iref vss 100k
.ends dynamp
