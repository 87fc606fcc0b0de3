* settle: integrator through two settled periods and a 1 V step with a stretched amplifying phase
*
* Each period begins with the sampling phase (phi1) and ends with the
* amplifying phase (phi2) of length tamp. The input moves during the second
* amplifying phase, is sampled in the third period, and that period's
* amplifying phase is stretched to give the settled value. A normal sampling
* phase follows it for the hold. The outputs start at vcmo plus and minus half
* a step, so the step crosses vcmo as the modulator's largest move does.

* Settings of the bench: the switched load and the common modes are the
* project's own runs and leave the signoff settings below unchanged
.param step=1 ratio=16 stretch=1u
.param incm=1.65 refcm=1.65 vcmi=1.2 vcmo=1.65
.param load_switched=0

* Tail of the static twin: 1 holds phics open and phics_b high for the whole
* run, so M15 never joins M14 and the tail stays at its high value
.param static_tail=0

* Start of oc, the output common-mode gate: a negative value starts it at the
* refresh level ocr, a value of 0 V or more at that voltage
.param oc_start=-1

* Clock edges, and the phics times of the sizing file's [varsource]
.param gap=1n edge=0.5n
.param close_delay=2.8e-08 open_lead=1.7e-08 phics_gap=1n phics_edge=0.5n

* Times: ts is the sampling phase, ta the start of the stepped amplifying
* phase, te its end and th the end of the sampling phase after it
.param ts={tclk - tamp}
.param ta={2*tclk + ts}
.param te={ta + stretch}
.param th={te + ts}

* Supply, references and inputs
vdd vdd 0 {vdd}
iref vdd iref 10u
vvcmi vcmi 0 {vcmi}
vvcmo vcmo 0 {vcmo}
vrefp refp 0 {refcm}
vrefn refn 0 {refcm}
vinp inp 0 pwl(0 {incm} {2*tclk - tamp/2} {incm} {2*tclk - tamp/2 + 1n} {incm + step/ratio})
vinn inn 0 pwl(0 {incm} {2*tclk - tamp/2} {incm} {2*tclk - tamp/2 + 1n} {incm - step/ratio})

* Phase clocks, non-overlapping by gap; phi1 starts high so that C1 has a DC path
vphi1 phi1 0 pwl(0 {vdd} {ts-gap-edge} {vdd} {ts-gap} 0
+ {tclk+gap} 0 {tclk+gap+edge} {vdd} {tclk+ts-gap-edge} {vdd} {tclk+ts-gap} 0
+ {2*tclk+gap} 0 {2*tclk+gap+edge} {vdd} {2*tclk+ts-gap-edge} {vdd} {2*tclk+ts-gap} 0
+ {te+gap} 0 {te+gap+edge} {vdd} {th-gap-edge} {vdd} {th-gap} 0)
vphi2 phi2 0 pwl(0 0 {ts+gap} 0 {ts+gap+edge} {vdd} {tclk-gap-edge} {vdd} {tclk-gap} 0
+ {tclk+ts+gap} 0 {tclk+ts+gap+edge} {vdd} {2*tclk-gap-edge} {vdd} {2*tclk-gap} 0
+ {ta+gap} 0 {ta+gap+edge} {vdd} {te-gap-edge} {vdd} {te-gap} 0)
bphi1_b phi1_b 0 v = {vdd} - v(phi1)
bphi2_b phi2_b 0 v = {vdd} - v(phi2)

* Bias switch clock: phics closes close_delay into each amplifying phase and
* opens open_lead before the next; it is closed at the start, as in the
* periodic state, and stays closed through the stretched phase
.if (static_tail > 0.5)
vphics phics 0 0
vphics_b phics_b 0 {vdd}
.else
vphics phics 0 pwl(0 {vdd} {ts-open_lead-phics_edge/2} {vdd} {ts-open_lead+phics_edge/2} 0
+ {ts+close_delay-phics_edge/2} 0 {ts+close_delay+phics_edge/2} {vdd}
+ {tclk+ts-open_lead-phics_edge/2} {vdd} {tclk+ts-open_lead+phics_edge/2} 0
+ {tclk+ts+close_delay-phics_edge/2} 0 {tclk+ts+close_delay+phics_edge/2} {vdd}
+ {ta-open_lead-phics_edge/2} {vdd} {ta-open_lead+phics_edge/2} 0
+ {ta+close_delay-phics_edge/2} 0 {ta+close_delay+phics_edge/2} {vdd}
+ {th-open_lead-phics_edge/2} {vdd} {th-open_lead+phics_edge/2} 0)
vphics_b phics_b 0 pwl(0 0 {ts-open_lead+phics_gap-phics_edge/2} 0 {ts-open_lead+phics_gap+phics_edge/2} {vdd}
+ {ts+close_delay-phics_gap-phics_edge/2} {vdd} {ts+close_delay-phics_gap+phics_edge/2} 0
+ {tclk+ts-open_lead+phics_gap-phics_edge/2} 0 {tclk+ts-open_lead+phics_gap+phics_edge/2} {vdd}
+ {tclk+ts+close_delay-phics_gap-phics_edge/2} {vdd} {tclk+ts+close_delay-phics_gap+phics_edge/2} 0
+ {ta-open_lead+phics_gap-phics_edge/2} 0 {ta-open_lead+phics_gap+phics_edge/2} {vdd}
+ {ta+close_delay-phics_gap-phics_edge/2} {vdd} {ta+close_delay-phics_gap+phics_edge/2} 0
+ {th-open_lead+phics_gap-phics_edge/2} 0 {th-open_lead+phics_gap+phics_edge/2} {vdd})
.endif

* Load: connected throughout, or only in phi1 as the next stage samples, when
* it keeps the charge of its last sample through phi2
.model loadswitch sw vt={vdd/2} vh=0.1 ron=1 roff=1e12
bloadgate loadgate 0 v = {load_switched} > 0.5 ? v(phi1) : {vdd}
sloadp outp loadp loadgate 0 loadswitch
sloadn outn loadn loadgate 0 loadswitch
cloadp loadp 0 {cload}
cloadn loadn 0 {cload}

xdut inp inn refp refn outp outn outp outn sump sumn phi1 phi1_b phi2 phi2_b phics phics_b iref vcmi vcmo vdd 0 oc integrator

* Hold oc at its start for the operating point only. At the operating point oc
* meets the refresh level only through the off switch of the bank being
* charged, and ngspice does not converge on a node that leakage alone holds
.model startswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12
vstart start 0 pwl(0 1 0.1n 0)
bocstart ocstart 0 v = {oc_start} < 0 ? v(xdut.xamp.ocr) : {oc_start}
sstart oc ocstart start 0 startswitch

* Start the outputs half a step either side of vcmo and the summing nodes where
* the common modes put them; the summing nodes have no other DC path
.ic v(outp)={vcmo - step/2} v(outn)={vcmo + step/2} v(loadp)={vcmo - step/2} v(loadn)={vcmo + step/2}
+ v(sump)={vcmi + refcm - incm} v(sumn)={vcmi + refcm - incm}

* Times that the post script reads: the start of a normal period, the ends
* of the two settled amplifying phases, the start of the stepped amplifying
* phase and the ends of it and of the phase after, and the level of vcmo
.meas tran time_period param='tclk'
.meas tran time_period_start param='tclk'
.meas tran time_settled_first param='tclk - gap - edge'
.meas tran time_settled_second param='2*tclk - gap - edge'
.meas tran level_vcmo param='vcmo'
.meas tran time_amplify param='ta'
.meas tran time_amplify_end param='te - gap - edge'
.meas tran time_sample_end param='th - gap - edge'

* Cap the time step at 0.2 ns. At 0.05 ns the figures at tt moved by under 0.03 ns and 0.03 mV
* and the run took three times as long
.tran 0.2n {th + 2n}

.control
run
let supply_current = -i(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata settle.txt v(outp) v(outn) supply_current
.endc
.end
