* One {{ device }} at {{ point }}: .op and gate capacitance from .ac
.lib cornerMOShv.lib mos_{{ process }}
.temp {{ temp }}

* Bias in magnitudes, mirrored for PMOS
{%- set sign = 1 if device == 'sg13_hv_nmos' else -1 %}
vg g 0 dc {{ sign * vgs }} ac 1
vd d 0 {{ sign * vds }}
vb b 0 {{ -sign * vsb }}
x1 d g 0 b {{ device }} w={{ width }}u l={{ length }}u ng={{ fingers }}

.control
set num_threads=1
op
echo "ids = $&@n.x1.n{{ device }}[ids]"
echo "gm = $&@n.x1.n{{ device }}[gm]"
echo "gds = $&@n.x1.n{{ device }}[gds]"

* Read the gate capacitance from the gate current at 1 MHz
ac lin 1 1meg 1meg
let capacitance = abs(imag(vg#branch)) / (2 * pi * 1e6)
echo "cgg_ac = $&capacitance"
.endc

.end
