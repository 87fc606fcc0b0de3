* integrator stand-in: the dynamp stand-in with DC paths on the integrator's other ports
* Written for the start-up check's tests. Include it with dynamp_standin.spice.

.subckt integrator inp inn refp refn outp outn fbp fbn sump sumn phi1 phi1_b phi2 phi2_b phics phics_b iref vcmi vcmo vdd vss oc
Xamp sumn sump outp outn vcmo iref phics phics_b phi1 phi1_b phi2 phi2_b vdd vss oc dynamp
rsump sump vcmi 1meg
rsumn sumn vcmi 1meg
.ends integrator
