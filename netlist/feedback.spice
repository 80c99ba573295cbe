* Gain-setting network, Rf = 99 (Rg + 5 kOhm) for the bridge's reference-node resistance
.subckt feedback out inn ref vss

* Rf 2.475 MOhm, ten 487 um segments
xrf out inn vss rppd w=0.5u l=486.7u b=9

* Rg 20 kOhm
xrg inn ref vss rppd w=0.5u l=39.11u b=0

.ends feedback
