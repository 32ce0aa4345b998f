* RF T-match, 100 ohm differential to the pair's 100 ohm termination
* Each side is a high-pass T: series C, shunt L, series C. Both series capacitors
* block DC, so the 50 ohm sources never load vg_rf. Element Q is 10 at 3.432 GHz,
* modelled as a series resistor.
.subckt t_match inp inn outp outn
* POSITIVE SIDE
c1p inp c1p_r 6.6p
r1p c1p_r midp 0.703
l2p midp l2p_r 6.2n
r2p l2p_r 0 13.37
c3p midp c3p_r 8p
r3p c3p_r outp 0.580

* NEGATIVE SIDE
c1n inn c1n_r 6.6p
r1n c1n_r midn 0.703
l2n midn l2n_r 6.2n
r2n l2n_r 0 13.37
c3n midn c3n_r 8p
r3n c3n_r outn 0.580
.ends t_match
