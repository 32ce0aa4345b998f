* Wires between the blocks of the macro, for benches that simulate the blocks
* one by one. Each block's own wiring comes with its extraction.
.subckt route vss vg_rf nb_tail v_locm op on ifp ifn
* bias lines from the bias to the core's edge
cw_vgrf vg_rf vss 10f
cw_nbt nb_tail vss 10f
cw_locm v_locm vss 10f
* core outputs to the IF buffers
cw_op op vss 5f
cw_on on vss 5f
* IF buffers to the pins
cw_ifp ifp vss 15f
cw_ifn ifn vss 15f
.ends route
