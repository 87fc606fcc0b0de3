Behavioural fully differential SC integrator

* Conditions
.param vdd = 3.3
.param tclk = 200n
.param tamp = 100n
.param tnov = 5n
.param tedge = 1n
.param c1 = 4p
.param c2 = 0.25p
.param cs = 0.2p
.param ron = 1k
.param gain = 1e5
.param vcmo = 1.65
.param vlow = 0.4
.param vhigh = 2.9

* Case settings
.param vcmi = 1.0
.param in_cm = 1.0
.param in_half = 0
.param ref_cm = 1.0
.param ref_half = 0
.param periods = 1

.csparam tclk = {tclk}
.csparam tnov = {tnov}
.csparam periods = {periods}

* Sources
vinp inp 0 {in_cm + in_half}
vinn inn 0 {in_cm - in_half}
vrefp refp 0 {ref_cm + ref_half}
vrefn refn 0 {ref_cm - ref_half}
vcmi vcmi 0 {vcmi}

* Clocks, phi1 samples in the first half of the period
vphi1 phi1 0 pulse(0 1 {tnov} {tedge} {tedge} {tclk - tamp - 2*tnov - tedge} {tclk})
vphi2 phi2 0 pulse(0 1 {tclk - tamp + tnov} {tedge} {tedge} {tamp - 2*tnov - tedge} {tclk})

* Switches, two in series with C1 in each phase, so R is 2*ron
.model switch sw vt=0.5 vh=0 ron={ron} roff=1e12

* Positive half
s1p bottomp inp phi1 0 switch
s2p topp vcmi phi1 0 switch
s3p bottomp refp phi2 0 switch
s4p topp sump phi2 0 switch
c1p bottomp topp {c1}
c2p sump outp {c2}
csp sump 0 {cs}

* Negative half
s1n bottomn inn phi1 0 switch
s2n topn vcmi phi1 0 switch
s3n bottomn refn phi2 0 switch
s4n topn sumn phi2 0 switch
c1n bottomn topn {c1}
c2n sumn outn {c2}
csn sumn 0 {cs}

* Amplifier
* Each output is clamped to the linear range on its own, so the common mode
* stays at vcmo only while both outputs are inside it.
bampp outp 0 v = min(max({vcmo} + 0.5*{gain}*(v(sumn) - v(sump)), {vlow}), {vhigh})
bampn outn 0 v = min(max({vcmo} - 0.5*{gain}*(v(sumn) - v(sump)), {vlow}), {vhigh})

.control
set noaskquit
let tstop = periods*tclk
tran 0.2n $&tstop

* Sample at the end of each amplifying phase
let k = 1
while k <= periods
  let tsample = k*tclk - tnov - 1n
  meas tran sample find v(sump) at=$&tsample
  let sump_end = sample
  meas tran sample find v(sumn) at=$&tsample
  let sumn_end = sample
  let sum_cm = (sump_end + sumn_end)/2
  echo "sum_cm_$&k = $&sum_cm"
  let k = k + 1
end

* Report the last amplifying phase
meas tran sample find v(outp) at=$&tsample
let outp_end = sample
meas tran sample find v(outn) at=$&tsample
let outn_end = sample
let sum_diff = sump_end - sumn_end
echo "outp_end = $&outp_end"
echo "outn_end = $&outn_end"
echo "sum_diff = $&sum_diff"
echo "sum_cm_end = $&sum_cm"
.endc

.end
