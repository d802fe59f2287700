* the error amplifier and comparator bias lines end in their own diodes
xnb2 nb2 nb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xnb3 nb3 nb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vsetting 0.06 0.60 0.005
wrdata bias_sweep.txt i(vib2) i(vib3)
.endc
