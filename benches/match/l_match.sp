* LO L-match, 50 ohm a side up to the quad's 250 ohm gate bias resistors
* Each side: a DC block, a series L, and a shunt C at the gate that, with the
* gate capacitance, makes the network's Q near 2. Element Q is 10 at 3.696 GHz,
* modelled as a series resistor.
.subckt l_match inp inn outp outn
* POSITIVE SIDE
cbp inp cbp_r 10p
rbp cbp_r ap 0.431
lsp ap lsp_r 3.78n
rsp lsp_r outp 8.78
cshp outp cshp_r 312f
rshp cshp_r 0 13.80

* NEGATIVE SIDE
cbn inn cbn_r 10p
rbn cbn_r an 0.431
lsn an lsn_r 3.78n
rsn lsn_r outn 8.78
cshn outn cshn_r 312f
rshn cshn_r 0 13.80
.ends l_match
