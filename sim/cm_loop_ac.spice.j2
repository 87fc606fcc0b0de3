* {{ cell }}: {{ loop }} common-mode loop gain at {{ corner }}, {{ end }} tail
.lib cornerMOShv.lib mos_{{ process }}
.lib cornerRES.lib res_{{ passives }}
.lib cornerCAP.lib cap_{{ passives }}
.include {{ netlist }}
.temp {{ temp }}

* Take pivots more for their size than by default: with the default, the ac
* matrix of some dynamp runs came out singular at an amplifier's inner gate node
.option pivrel=1e-2

* Instance and sources
{{ bench }}

* Close the measured break for DC and drive its gate side
lbreak {{ sense }} {{ gate }} 1G
cinject {{ gate }} inject 1
vinject inject 0 dc 0 ac 1

* Hold the outputs' common mode at {{ servo.reference }} with a noiseless servo on {{ servo.gate }}
* through 1 GH. The switched-capacitor loop has no DC path, so without it the
* operating point has no level there. From 1 kHz up the inductor leaves the
* node to the loop. The bounded tanh converges where a plain gain of 1000 did not.
bservo servo 0 v = 0.7 + 0.4*tanh(1000*((v({{ servo.positive }}) + v({{ servo.negative }}))/2 - v({{ servo.reference }})))
lservo {{ servo.gate }} servo 1G

* Start {{ servo.gate }} at the servo's midpoint and the outputs at 1.65 V, the level of
* {{ servo.reference }} in every bench of this check. From the
* zero start the operating point at ff_cold failed every stepping method, for
* the output loop and, after the sizing search, for the first loop at the low tail.
.nodeset v({{ servo.gate }})=0.7 v({{ servo.positive }})=1.65 v({{ servo.negative }})=1.65
{%- if closed %}

* Close the other breaks with 1 mOhm; a 0 V source there made the ac matrix
* singular at the gate of the first-stage pair in some runs
{%- for name, other_sense, other_gate in closed %}
rclose_{{ name }} {{ other_sense }} {{ other_gate }} 1m
{%- endfor %}
{%- endif %}

* The loop gain is L = -v({{ sense }})/v({{ gate }}). {{ output }} holds one
* frequency a line in the columns frequency, sense_re, sense_im, gate_re and
* gate_im (real and imaginary parts of both nodes) under a header line of
* those names.
.control
op

* Print the operating point
{%- for node in levels %}
let dc_{{ node }} = v({{ node }})
{%- endfor %}
print{% for node in levels %} dc_{{ node }}{% endfor %}

* Write the loop gain
ac dec 40 1k 10G
let sense_re = real(v({{ sense }}))
let sense_im = imag(v({{ sense }}))
let gate_re = real(v({{ gate }}))
let gate_im = imag(v({{ gate }}))
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata {{ output }} sense_re sense_im gate_re gate_im
.endc

.end
