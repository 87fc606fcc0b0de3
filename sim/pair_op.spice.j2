* inpair: M1 alone at its end-of-phase bias
.lib cornerMOShv.lib mos_{{ process }}
.temp {{ temp }}

* Device biased by its current
vd d 0 {{ vdrain }}
vg g 0 {{ vcmi }}
is s 0 {{ current }}
xm1 d g s 0 sg13_hv_nmos w={{ width }}u l={{ length }}u ng={{ fingers }}

* Copy with its source held, for a finite-difference gm
vg2 g2 0 {{ vcmi }}
vs2 s2 0 0
xm2 d g2 s2 0 sg13_hv_nmos w={{ width }}u l={{ length }}u ng={{ fingers }}

.control
op
echo "vsb = $&v(s)"
echo "id = $&@n.xm1.nsg13_hv_nmos[ids]"
echo "gm = $&@n.xm1.nsg13_hv_nmos[gm]"
echo "gds = $&@n.xm1.nsg13_hv_nmos[gds]"
let cgg = @n.xm1.nsg13_hv_nmos[cgg] + @n.xm1.nsg13_hv_nmos[cgsol] + @n.xm1.nsg13_hv_nmos[cgdol]
echo "cgg = $&cgg"
echo "vth = $&@n.xm1.nsg13_hv_nmos[vth]"

* Step the copy's gate by 2 mV around the bias
set vsource = $&v(s)
alter vs2 dc = $vsource
alter vg2 dc = {{ vcmi - 0.001 }}
op
set idlow = $&@n.xm2.nsg13_hv_nmos[ids]
alter vg2 dc = {{ vcmi + 0.001 }}
op
set idhigh = $&@n.xm2.nsg13_hv_nmos[ids]
let gmstep = ($idhigh - $idlow) / 0.002
echo "gm_difference = $&gmstep"
echo "id_copy = $idlow"
.endc

.end
