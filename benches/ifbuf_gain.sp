GAYMIX IF buffer gain across the IF band into 1 kohm and 200 fF
.include ../cells/ifbuf.sp

* SUPPLY
vdd vdd 0 {vdd}

* DRIVE
* op's level behind the core's output impedance
vsource source 0 dc 1.2 ac 1
rsource source in 300

* BIAS STAND-IN
* 50 uA into a diode as in the bias, so each sink finger mirrors 50 uA
ibias vdd nb_sf 50u
xmf nb_sf nb_sf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdut vdd 0 in out nb_sf ifbuf

* LOAD
rload out 0 1k
cload out 0 200f

.control
set wr_singlescale
set wr_vecnames
ac lin 8 66meg 528meg
wrdata ifbuf_gain.txt v(out) v(source)
.endc
.end
