* the sawtooth's inputs held at the levels that they sit at in the sawtooth run
vib2 ib2 0 {ib2_level}
vib3 ib3 0 {ib3_level}
vpedestal v0 0 {v0_level}
xnb1 nb1 nb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
