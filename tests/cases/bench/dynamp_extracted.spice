* The cells of bench openloop
* dynamp, extracted by Magic
.subckt dynamp inp inn outp outn vdd vss
X0 d1 inp tail vss sg13_hv_nmos ad=2.2p pd=11.1u as=3.9p ps=20.4u w=5u l=0.6u
X1 tail inn d2 vss sg13_hv_nmos ad=2.2p pd=11.1u as=3.9p ps=20.4u w=5u l=0.6u
X2 d1 d1 vdd vdd sg13_hv_pmos ad=1.1p pd=6.1u as=2.0p ps=11.2u w=5u l=0.9u
X3 vdd d2 d2 vdd sg13_hv_pmos ad=1.1p pd=6.1u as=2.0p ps=11.2u w=5u l=0.9u
X4 outp d1 vdd vdd sg13_hv_pmos ad=1.6p pd=11.3u as=2.9p ps=20.9u w=5u l=0.45u
X5 vdd d2 outn vdd sg13_hv_pmos ad=1.6p pd=11.3u as=2.9p ps=20.9u w=5u l=0.45u
C0 outp vss 4.1f
C1 outn vss 4.0f
.ends dynamp
