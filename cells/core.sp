* Mixer core: RF pair, switching quad and load
.subckt core vdd vss rfp rfn lop lon op on vg_rf nb_tail v_locm v_cmref nb_cm cm_s cm_sense inj2 inj1 inj0
xpair vdd vss rfp rfn xp xn vg_rf nb_tail inj2 inj1 inj0 gm_pair
xquad vss lop lon xp xn op on quad
xterm rfp rfn vg_rf vss rf_term
xloterm lop lon v_locm vss lo_term
xload vdd vss op on v_cmref nb_cm cm_s cm_sense load
.ends core
