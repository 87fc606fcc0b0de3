* The cells of bench openloop
* dynamp
.subckt dynamp inp inn outp outn vdd vss
XM1 d1 inp tail vss sg13_hv_nmos w=20u l=0.6u ng=4
XM2 d2 inn tail vss sg13_hv_nmos w=20u l=0.6u ng=4
XM3 d1 d1 vdd vdd sg13_hv_pmos w=10u l=0.9u ng=2
XM4 d2 d2 vdd vdd sg13_hv_pmos w=10u l=0.9u ng=2
XM5 outp d1 vdd vdd sg13_hv_pmos w=40u l=0.45u
+ ng=8
XM6 outn d2 vdd vdd sg13_hv_pmos w=40u l=0.45u
+ ng=8
.ends dynamp
