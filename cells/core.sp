* Mixer core: RF pair, switching quad and load
.subckt core vdd vss rfp rfn lop lon op on vg_rf nb_tail v_locm v_cmref nb_cm cm_s cm_sense trim2_n trim1_n trim0_n
xpair vdd vss rfp rfn xp xn vg_rf nb_tail trim2_n trim1_n trim0_n gm_pair
xquad vss lop lon xp xn op on v_locm quad
xload vdd vss op on v_cmref nb_cm cm_s cm_sense load
.ends core
