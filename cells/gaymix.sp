* GAYMIX top level
.subckt gaymix vdd vss rfp rfn lop lon ifp ifn trim2 trim1 trim0
xcore vdd vss rfp rfn lop lon op on vg_rf nb_tail v_locm v_cmref nb_cm cm_s cm_s inj2 inj1 inj0 core
xbias vdd vss trim2 trim1 trim0 vg_rf nb_tail v_locm v_cmref nb_cm nb_sf inj2 inj1 inj0 bias
xbufp vdd vss op ifp nb_sf ifbuf
xbufn vdd vss on ifn nb_sf ifbuf
xroute vss vg_rf nb_tail v_locm op on ifp ifn route

* the IF buffers' own output wiring, held here while the buffers are
* simulated from their schematic, since a drawn cell holds no wire load
cw_bufp ifp vss 10f
cw_bufn ifn vss 10f
.ends gaymix
