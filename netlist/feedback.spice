* Gain-setting network of rppd strips, written by netlist/feedback.py
.subckt feedback out inn ref vss

* Rf 2.475 MOhm, 124 strips in series
xrf1 out rf1 vss rppd w=0.5u l=39.03u b=0
xrf2 rf1 rf2 vss rppd w=0.5u l=39.03u b=0
xrf3 rf2 rf3 vss rppd w=0.5u l=39.03u b=0
xrf4 rf3 rf4 vss rppd w=0.5u l=39.03u b=0
xrf5 rf4 rf5 vss rppd w=0.5u l=39.03u b=0
xrf6 rf5 rf6 vss rppd w=0.5u l=39.03u b=0
xrf7 rf6 rf7 vss rppd w=0.5u l=39.03u b=0
xrf8 rf7 rf8 vss rppd w=0.5u l=39.03u b=0
xrf9 rf8 rf9 vss rppd w=0.5u l=39.03u b=0
xrf10 rf9 rf10 vss rppd w=0.5u l=39.03u b=0
xrf11 rf10 rf11 vss rppd w=0.5u l=39.03u b=0
xrf12 rf11 rf12 vss rppd w=0.5u l=39.03u b=0
xrf13 rf12 rf13 vss rppd w=0.5u l=39.03u b=0
xrf14 rf13 rf14 vss rppd w=0.5u l=39.03u b=0
xrf15 rf14 rf15 vss rppd w=0.5u l=39.03u b=0
xrf16 rf15 rf16 vss rppd w=0.5u l=39.03u b=0
xrf17 rf16 rf17 vss rppd w=0.5u l=39.03u b=0
xrf18 rf17 rf18 vss rppd w=0.5u l=39.03u b=0
xrf19 rf18 rf19 vss rppd w=0.5u l=39.03u b=0
xrf20 rf19 rf20 vss rppd w=0.5u l=39.03u b=0
xrf21 rf20 rf21 vss rppd w=0.5u l=39.03u b=0
xrf22 rf21 rf22 vss rppd w=0.5u l=39.03u b=0
xrf23 rf22 rf23 vss rppd w=0.5u l=39.03u b=0
xrf24 rf23 rf24 vss rppd w=0.5u l=39.03u b=0
xrf25 rf24 rf25 vss rppd w=0.5u l=39.03u b=0
xrf26 rf25 rf26 vss rppd w=0.5u l=39.03u b=0
xrf27 rf26 rf27 vss rppd w=0.5u l=39.03u b=0
xrf28 rf27 rf28 vss rppd w=0.5u l=39.03u b=0
xrf29 rf28 rf29 vss rppd w=0.5u l=39.03u b=0
xrf30 rf29 rf30 vss rppd w=0.5u l=39.03u b=0
xrf31 rf30 rf31 vss rppd w=0.5u l=39.03u b=0
xrf32 rf31 rf32 vss rppd w=0.5u l=39.03u b=0
xrf33 rf32 rf33 vss rppd w=0.5u l=39.03u b=0
xrf34 rf33 rf34 vss rppd w=0.5u l=39.03u b=0
xrf35 rf34 rf35 vss rppd w=0.5u l=39.03u b=0
xrf36 rf35 rf36 vss rppd w=0.5u l=39.03u b=0
xrf37 rf36 rf37 vss rppd w=0.5u l=39.03u b=0
xrf38 rf37 rf38 vss rppd w=0.5u l=39.03u b=0
xrf39 rf38 rf39 vss rppd w=0.5u l=39.03u b=0
xrf40 rf39 rf40 vss rppd w=0.5u l=39.03u b=0
xrf41 rf40 rf41 vss rppd w=0.5u l=39.03u b=0
xrf42 rf41 rf42 vss rppd w=0.5u l=39.03u b=0
xrf43 rf42 rf43 vss rppd w=0.5u l=39.03u b=0
xrf44 rf43 rf44 vss rppd w=0.5u l=39.03u b=0
xrf45 rf44 rf45 vss rppd w=0.5u l=39.03u b=0
xrf46 rf45 rf46 vss rppd w=0.5u l=39.03u b=0
xrf47 rf46 rf47 vss rppd w=0.5u l=39.03u b=0
xrf48 rf47 rf48 vss rppd w=0.5u l=39.03u b=0
xrf49 rf48 rf49 vss rppd w=0.5u l=39.03u b=0
xrf50 rf49 rf50 vss rppd w=0.5u l=39.03u b=0
xrf51 rf50 rf51 vss rppd w=0.5u l=39.03u b=0
xrf52 rf51 rf52 vss rppd w=0.5u l=39.03u b=0
xrf53 rf52 rf53 vss rppd w=0.5u l=39.03u b=0
xrf54 rf53 rf54 vss rppd w=0.5u l=39.03u b=0
xrf55 rf54 rf55 vss rppd w=0.5u l=39.03u b=0
xrf56 rf55 rf56 vss rppd w=0.5u l=39.03u b=0
xrf57 rf56 rf57 vss rppd w=0.5u l=39.03u b=0
xrf58 rf57 rf58 vss rppd w=0.5u l=39.03u b=0
xrf59 rf58 rf59 vss rppd w=0.5u l=39.03u b=0
xrf60 rf59 rf60 vss rppd w=0.5u l=39.03u b=0
xrf61 rf60 rf61 vss rppd w=0.5u l=39.03u b=0
xrf62 rf61 rf62 vss rppd w=0.5u l=39.03u b=0
xrf63 rf62 rf63 vss rppd w=0.5u l=39.03u b=0
xrf64 rf63 rf64 vss rppd w=0.5u l=39.03u b=0
xrf65 rf64 rf65 vss rppd w=0.5u l=39.03u b=0
xrf66 rf65 rf66 vss rppd w=0.5u l=39.03u b=0
xrf67 rf66 rf67 vss rppd w=0.5u l=39.03u b=0
xrf68 rf67 rf68 vss rppd w=0.5u l=39.03u b=0
xrf69 rf68 rf69 vss rppd w=0.5u l=39.03u b=0
xrf70 rf69 rf70 vss rppd w=0.5u l=39.03u b=0
xrf71 rf70 rf71 vss rppd w=0.5u l=39.03u b=0
xrf72 rf71 rf72 vss rppd w=0.5u l=39.03u b=0
xrf73 rf72 rf73 vss rppd w=0.5u l=39.03u b=0
xrf74 rf73 rf74 vss rppd w=0.5u l=39.03u b=0
xrf75 rf74 rf75 vss rppd w=0.5u l=39.03u b=0
xrf76 rf75 rf76 vss rppd w=0.5u l=39.03u b=0
xrf77 rf76 rf77 vss rppd w=0.5u l=39.03u b=0
xrf78 rf77 rf78 vss rppd w=0.5u l=39.03u b=0
xrf79 rf78 rf79 vss rppd w=0.5u l=39.03u b=0
xrf80 rf79 rf80 vss rppd w=0.5u l=39.03u b=0
xrf81 rf80 rf81 vss rppd w=0.5u l=39.03u b=0
xrf82 rf81 rf82 vss rppd w=0.5u l=39.03u b=0
xrf83 rf82 rf83 vss rppd w=0.5u l=39.03u b=0
xrf84 rf83 rf84 vss rppd w=0.5u l=39.03u b=0
xrf85 rf84 rf85 vss rppd w=0.5u l=39.03u b=0
xrf86 rf85 rf86 vss rppd w=0.5u l=39.03u b=0
xrf87 rf86 rf87 vss rppd w=0.5u l=39.03u b=0
xrf88 rf87 rf88 vss rppd w=0.5u l=39.03u b=0
xrf89 rf88 rf89 vss rppd w=0.5u l=39.03u b=0
xrf90 rf89 rf90 vss rppd w=0.5u l=39.03u b=0
xrf91 rf90 rf91 vss rppd w=0.5u l=39.03u b=0
xrf92 rf91 rf92 vss rppd w=0.5u l=39.03u b=0
xrf93 rf92 rf93 vss rppd w=0.5u l=39.03u b=0
xrf94 rf93 rf94 vss rppd w=0.5u l=39.03u b=0
xrf95 rf94 rf95 vss rppd w=0.5u l=39.03u b=0
xrf96 rf95 rf96 vss rppd w=0.5u l=39.03u b=0
xrf97 rf96 rf97 vss rppd w=0.5u l=39.03u b=0
xrf98 rf97 rf98 vss rppd w=0.5u l=39.03u b=0
xrf99 rf98 rf99 vss rppd w=0.5u l=39.03u b=0
xrf100 rf99 rf100 vss rppd w=0.5u l=39.03u b=0
xrf101 rf100 rf101 vss rppd w=0.5u l=39.03u b=0
xrf102 rf101 rf102 vss rppd w=0.5u l=39.03u b=0
xrf103 rf102 rf103 vss rppd w=0.5u l=39.03u b=0
xrf104 rf103 rf104 vss rppd w=0.5u l=39.03u b=0
xrf105 rf104 rf105 vss rppd w=0.5u l=39.03u b=0
xrf106 rf105 rf106 vss rppd w=0.5u l=39.03u b=0
xrf107 rf106 rf107 vss rppd w=0.5u l=39.03u b=0
xrf108 rf107 rf108 vss rppd w=0.5u l=39.03u b=0
xrf109 rf108 rf109 vss rppd w=0.5u l=39.03u b=0
xrf110 rf109 rf110 vss rppd w=0.5u l=39.03u b=0
xrf111 rf110 rf111 vss rppd w=0.5u l=39.03u b=0
xrf112 rf111 rf112 vss rppd w=0.5u l=39.03u b=0
xrf113 rf112 rf113 vss rppd w=0.5u l=39.03u b=0
xrf114 rf113 rf114 vss rppd w=0.5u l=39.03u b=0
xrf115 rf114 rf115 vss rppd w=0.5u l=39.03u b=0
xrf116 rf115 rf116 vss rppd w=0.5u l=39.03u b=0
xrf117 rf116 rf117 vss rppd w=0.5u l=39.03u b=0
xrf118 rf117 rf118 vss rppd w=0.5u l=39.03u b=0
xrf119 rf118 rf119 vss rppd w=0.5u l=39.03u b=0
xrf120 rf119 rf120 vss rppd w=0.5u l=39.03u b=0
xrf121 rf120 rf121 vss rppd w=0.5u l=39.03u b=0
xrf122 rf121 rf122 vss rppd w=0.5u l=39.03u b=0
xrf123 rf122 rf123 vss rppd w=0.5u l=39.03u b=0
xrf124 rf123 inn vss rppd w=0.5u l=39.03u b=0

* Rg 20 kOhm
xrg inn ref vss rppd w=0.5u l=39.11u b=0

.ends feedback
