* startup: integrator with the input at the reference, from a chosen start of oc through many periods

* Settings of the run: the count of periods and the start of oc, the output
* common-mode gate. A negative oc_start starts oc at the refresh level ocr, a
* value of 0 V or more at that voltage
.param periods=20
.param oc_start=-1
.param incm=1.65 refcm=1.65 vcmi=1.2 vcmo=1.65

* Clock edges, and the hand design's phics times, which the sizing search
* rewrites only in the settle deck
.param gap=1n edge=0.5n
.param close_delay=20n open_lead=20n phics_gap=1n phics_edge=0.5n

* Sampling phase
.param ts={tclk - tamp}

* Supply, references and inputs
vdd vdd 0 {vdd}
iref vdd iref 10u
vvcmi vcmi 0 {vcmi}
vvcmo vcmo 0 {vcmo}
vrefp refp 0 {refcm}
vrefn refn 0 {refcm}
vinp inp 0 {incm}
vinn inn 0 {incm}

* Phase clocks, non-overlapping by gap; phi1 starts high so that C1 has a DC path
vphi1 phi1 0 pulse({vdd} 0 {ts-gap-edge} {edge} {edge} {tamp+2*gap} {tclk})
vphi2 phi2 0 pulse(0 {vdd} {ts+gap} {edge} {edge} {tamp-2*gap-2*edge} {tclk})
bphi1_b phi1_b 0 v = {vdd} - v(phi1)
bphi2_b phi2_b 0 v = {vdd} - v(phi2)

* Bias switch clock: phics closes close_delay into each amplifying phase and
* opens open_lead before the next; it is closed at the start, as in the
* periodic state
vphics phics 0 pulse({vdd} 0 {ts-open_lead-phics_edge/2} {phics_edge} {phics_edge}
+ {open_lead+close_delay-phics_edge} {tclk})
vphics_b phics_b 0 pulse(0 {vdd} {ts-open_lead+phics_gap-phics_edge/2} {phics_edge} {phics_edge}
+ {open_lead+close_delay-2*phics_gap-phics_edge} {tclk})

* Load, connected throughout
cloadp outp 0 {cload}
cloadn outn 0 {cload}

xdut inp inn refp refn outp outn outp outn sump sumn phi1 phi1_b phi2 phi2_b phics phics_b iref vcmi vcmo vdd 0 oc integrator

* Hold oc at its start for the operating point only. At the operating point oc
* meets the refresh level only through the off switch of the bank being
* charged, and ngspice does not converge on a node that leakage alone holds
.model startswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12
vstart start 0 pwl(0 1 0.1n 0)
bocstart ocstart 0 v = {oc_start} < 0 ? v(xdut.xamp.ocr) : {oc_start}
sstart oc ocstart start 0 startswitch

* Start both outputs at vcmo and the summing nodes where the common modes put
* them; the summing nodes have no other DC path
.ic v(outp)={vcmo} v(outn)={vcmo} v(sump)={vcmi + refcm - incm} v(sumn)={vcmi + refcm - incm}

* Times that the check reads: the period, the end of the first amplifying
* phase and the count of periods
.meas tran time_period param='tclk'
.meas tran time_amplify_end param='tclk - gap - edge'
.meas tran count_periods param='periods'

* Cap the time step at 0.2 ns, as in the settle bench
.tran 0.2n {periods*tclk}

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata startup.txt v(outp) v(outn) v(oc)
.endc
.end
