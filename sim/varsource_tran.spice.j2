* varsource: the cell alone through {{ periods }} clock periods
.lib cornerMOShv.lib mos_{{ process }}
.lib cornerCAP.lib cap_{{ passives }}
.include {{ netlist }}
.temp {{ temp }}
.option reltol=1e-4

* Supply, reference current and the tail held at the pair's level
vdd vdd 0 {{ vdd }}
iref 0 iref {{ iref }}
vtail tail 0 {{ level }}

* Bias switch clock, each phics edge centred on its time in the design file.
* phics_b falls before phics rises and rises after phics falls, so that the
* hold-off switch never conducts together with the gate switch.
vphics phics 0 pulse(0 {{ vdd }} {{ close_start }} {{ edge }} {{ edge }} {{ width }} {{ period }})
vphics_b phics_b 0 pulse({{ vdd }} 0 {{ close_start_b }} {{ edge }} {{ edge }} {{ width_b }} {{ period }})

xdut iref phics phics_b tail vdd 0 varsource

.control
tran {{ step }} {{ stop }}
let i13 = -i(vtail)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata {{ output }} i13
.endc

.end
