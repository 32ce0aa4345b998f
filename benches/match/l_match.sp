* LO L-match, 50 ohm a side up to the quad's 300 ohm gate bias resistors
* Each side: a DC block, a series L, and a shunt C at the gate that, with the
* gate capacitance, makes the network's Q near 2. Element Q is 10 at 3.696 GHz,
* modelled as a series resistor.
.subckt l_match inp inn outp outn
* POSITIVE SIDE
cbp inp cbp_r 10p
rbp cbp_r ap 0.431
lsp ap lsp_r 4.12n
rsp lsp_r outp 9.57
cshp outp cshp_r 290f
rshp cshp_r 0 14.85

* NEGATIVE SIDE
cbn inn cbn_r 10p
rbn cbn_r an 0.431
lsn an lsn_r 4.12n
rsn lsn_r outn 9.57
cshn outn cshn_r 290f
rshn cshn_r 0 14.85
.ends l_match
