GAYMIX mixer at code 3: conversion gain and supply current
.include mixer_circuit.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata mixer_code3.txt v(portp) v(portn) v(ifp) v(ifn) i(vdd)
.endc
.end
