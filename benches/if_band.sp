GAYMIX IF band: conversion gain at 66, 264 and 528 MHz IF, code 3
.include mixer_circuit.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata if_band_if264.txt v(portp) v(portn) v(ifp) v(ifn)

* 528 MHz IF keeps the run; 66 MHz needs one whole 15.15 ns period after settling.
alterparam frf=3.168g
reset
run
wrdata if_band_if528.txt v(portp) v(portn) v(ifp) v(ifn)
alterparam frf=3.630g
alterparam tkeep=15.1515n
reset
run
wrdata if_band_if66.txt v(portp) v(portn) v(ifp) v(ifn)
.endc
.end
