* RC low-pass written with wrdata
V1 a 0 SIN(0 1 1meg) AC 1
R1 a b 1k
C1 b 0 1n
.control
set wr_singlescale
set wr_vecnames
tran 50n 2u
wrdata rc_tran.txt v(a) v(b)
ac dec 2 1k 1meg
wrdata rc_ac.txt v(a) v(b)
.endc
.end
