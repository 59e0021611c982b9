* VOUT over the level code at 27 C, for every slope code in both polarities
* One transient walks through the codes, so that each setting starts from the
* last one instead of a fresh operating point. Every setting of slope and
* polarity gets 19 holds of 8 us: the lowest level once unread, because VOUT
* climbs from level 0 at the no-load slew for most of a hold, then 16 levels
* around the band at no load, the top one of them again at 3 mA (1 us edges),
* and level 0 at no load. The high end is taken from that 3 mA hold.
.param ramp=0 tdel=1u tramp=1u trep=1
.include spice/girtrim.spice
.include benches/drive.spice

* code and load sources from tools/vspan_codes.py, built by make netlists
.include build/bench/vspan_codes.spice

vwalk walk_end 0 {walk_end}

* the driven code read back, for the state record
blev level 0 v=(v(l5) > {vdd/2} ? 32 : 0) + (v(l4) > {vdd/2} ? 16 : 0) + (v(l3) > {vdd/2} ? 8 : 0)
+ + (v(l2) > {vdd/2} ? 4 : 0) + (v(l1) > {vdd/2} ? 2 : 0) + (v(l0) > {vdd/2} ? 1 : 0)
bslope slope 0 v=(v(s3) > {vdd/2} ? 8 : 0) + (v(s2) > {vdd/2} ? 4 : 0) + (v(s1) > {vdd/2} ? 2 : 0)
+ + (v(s0) > {vdd/2} ? 1 : 0)
rl5 l5_src l5 1k
rl4 l4_src l4 1k
rl3 l3_src l3 1k
rl2 l2_src l2 1k
rl1 l1_src l1 1k
rl0 l0_src l0 1k
rs3 s3_src s3 1k
rs2 s2_src s2 1k
rs1 s1_src s1 1k
rs0 s0_src s0 1k
rneg sneg_src sneg 1k

xdut vin 0 vref en_reg en_rep tclk l5 l4 l3 l2 l1 l0 s3 s2 s1 s0 sneg vout frep girtrim
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=54 m=54
xcfrep frep 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1

* seed the core's mirror gates so that the operating point is not the zero-current state
.nodeset v(xdut.xldo.pg)={vdd-1.1} v(xdut.xldo.pc)={vdd-1.35}

.control
set num_threads=1
op
let lev = v(level)
let slp = v(slope)
let neg = 0
let vout = v(vout)
let vrp = v(xdut.xldo.xcore.b) - v(xdut.xldo.xcore.e2)
let vpt = v(xdut.xldo.xslope.vptat)
let ru = -1/i(vru)
print lev slp neg vout vrp vpt ru > $inputdir/state_span.txt
let stop = v(walk_end)
set stop = "$&stop"
* steps above 1 us only cost accuracy at the hold ends, where VOUT is read
tran 0.4u $stop 0 1u
wrdata $inputdir/span.txt v(vout) v(l5) v(l4) v(l3) v(l2) v(l1) v(l0) v(s3) v(s2) v(s1) v(s0) v(sneg) v(j) v(xdut.xldo.xslope.xfilter.open)
rusage all
.endc
.end
