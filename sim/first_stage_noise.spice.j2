* First stage alone: noise of each device at the end-of-phase bias
.lib cornerMOShv.lib mos_{{ process }}
.temp {{ temp }}

* Supply, input common mode and a differential input
vdd vdd 0 {{ vdd }}
vcm cm 0 {{ vcmi }}
vin inp cm dc 0 ac 1
ein inn cm inp cm -1

* Input pair on an ideal tail current
itail tail 0 {{ tail }}
xm1 d1 inp tail 0 sg13_hv_nmos w={{ pair_width }}u l={{ pair_length }}u ng={{ pair_fingers }}
xm2 d2 inn tail 0 sg13_hv_nmos w={{ pair_width }}u l={{ pair_length }}u ng={{ pair_fingers }}

* PMOS loads, their gates driven by a noiseless common-mode loop that holds
* the drains at the gate level, as the buffered first-stage loop does
xm3 d1 gp vdd vdd sg13_hv_pmos w={{ load_width }}u l={{ load_length }}u ng={{ load_fingers }}
xm4 d2 gp vdd vdd sg13_hv_pmos w={{ load_width }}u l={{ load_length }}u ng={{ load_fingers }}
bcm gp 0 v = {{ vdd }} - 1.0 - 1000 * ((v(d1) + v(d2)) / 2 - v(gp))

.control
set num_threads=1
op
echo "gm1 = $&@n.xm1.nsg13_hv_nmos[gm]"
echo "gm3 = $&@n.xm3.nsg13_hv_pmos[gm]"
echo "id1 = $&@n.xm1.nsg13_hv_nmos[ids]"
echo "id3 = $&@n.xm3.nsg13_hv_pmos[ids]"
echo "vtail = $&v(tail)"
echo "vsg3 = $&v(gp)"
echo "vd1 = $&v(d1)"

* Read every device's output noise at one frequency above the flicker corner
noise v(d1, d2) vin lin 1 {{ frequency }} {{ frequency }} 1
setplot noise1
print{% for device, model in [("xm1", "nmos"), ("xm2", "nmos"), ("xm3", "pmos"), ("xm4", "pmos")] %} onoise_n.{{ device }}.nsg13_hv_{{ model }} onoise_n.{{ device }}.nsg13_hv_{{ model }}_flicker{% endfor %}
.endc

.end
