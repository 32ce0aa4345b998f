GAYMIX mixer: conversion gain at codes 3 and 7, supply current at code 7
.include mixer_circuit.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata mixer_code3.txt v(portp) v(portn) v(ifp) v(ifn) i(vdd)
alterparam code=7
reset
run
wrdata mixer_code7.txt v(portp) v(portn) v(ifp) v(ifn) i(vdd)
.endc
.end
