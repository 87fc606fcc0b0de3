xdut {{ ports | join(' ') }} {{ cell }}
vvss vss 0 0
vvdd vdd 0 {{ vdd }}
vvcmo vcmo 0 1.65
vphics phics 0 {{ phics }}
vphics_b phics_b 0 {{ phics_b }}
