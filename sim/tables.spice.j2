* gm/ID tables: sg13_hv_nmos and sg13_hv_pmos at {{ point }}
.lib cornerMOShv.lib mos_{{ process }}
.temp {{ temp }}
.option savecurrents=0

* Bias, PMOS mirrored so that every table reads in magnitudes
vg g 0 dc {{ vgs[0] }} ac 1
vd d 0 {{ vds[0] }}
vbn bn 0 0
vbp bp 0 0
eg gp 0 g 0 -1
ed dp 0 d 0 -1

* One device per length, each drain through its own sense source
{%- for device in devices %}
{%- for length in device.lengths %}
vm{{ device.tag }}{{ loop.index0 }} {{ 'd' if device.tag == 'n' else 'dp' }} d{{ device.tag }}{{ loop.index0 }} 0
x{{ device.tag }}{{ loop.index0 }} d{{ device.tag }}{{ loop.index0 }} {{ 'g' if device.tag == 'n' else 'gp' }} 0 b{{ device.tag }} {{ device.name }} w={{ width }}u l={{ length }}u ng={{ fingers }}
h{{ device.tag }}{{ loop.index0 }} noise{{ device.tag }}{{ loop.index0 }} 0 vm{{ device.tag }}{{ loop.index0 }} 1
{%- endfor %}
{%- endfor %}

.save{% for device in devices %}{% for length in device.lengths %}{% set outer = loop.index0 %}{% for quantity in quantities %} @n.x{{ device.tag }}{{ outer }}.n{{ device.name }}[{{ quantity }}]{% endfor %}{% endfor %}{% endfor %} onoise_spectrum

.control
set filetype=binary
set num_threads=1

* Sweep VGS inside VDS, one sweep per VSB
{%- for vsb in vsbs %}
alter vbn dc = {{ -vsb }}
alter vbp dc = {{ vsb }}
dc vg {{ vgs[0] }} {{ vgs[1] }} {{ vgs[2] }} vd {{ vds[0] }} {{ vds[1] }} {{ vds[2] }}
write dc{{ loop.index0 }}.raw
destroy all
{%- endfor %}

* Noise grid at one VDS with the bulk on the source
* The spectrum is the plot before the integrated one, so step back to it.
* Each spectrum goes to its own file, noise_DEVICE_LENGTH_VGS.dat.
alter vbn dc = 0
alter vbp dc = 0
alter vd dc = {{ noise_vds }}
{%- for vgs_point in noise_vgs %}
{%- set outer = loop %}
alter vg dc = {{ vgs_point }}
{%- for device in devices %}
{%- for length in device.noise_lengths %}
{%- set index = device.lengths.index(length) %}
noise v(noise{{ device.tag }}{{ index }}) vg dec 2 1e3 1e9
setplot previous
wrdata noise_{{ device.tag }}_{{ index }}_{{ outer.index0 }}.dat onoise_spectrum
{%- endfor %}
{%- endfor %}
{%- endfor %}
.endc

.end
