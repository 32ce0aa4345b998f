GAYMIX kit check: thermal noise of res_high_po in .noise, against a plain resistor
* Each resistor is fed by its own current source. The R_L unit and the
* termination unit sit in series, so a silent body or head shows as a ratio below 1.

* KIT RESISTORS
ipoly 0 poly dc 0 ac 1
xrl poly mid 0 sky130_fd_pr__res_high_po w=1.41 l=2.0
xrt mid 0 0 sky130_fd_pr__res_high_po w=5.73 l=1.36

* PLAIN RESISTOR
iplain 0 plain dc 0 ac 1
rplain plain 0 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
noise v(poly) ipoly lin 2 264meg 265meg 1
setplot noise1
wrdata poly_noise.txt onoise_spectrum inoise_spectrum
noise v(plain) iplain lin 2 264meg 265meg 1
setplot noise3
wrdata plain_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
