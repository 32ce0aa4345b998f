Design review
=============

The plan was reviewed before any design work, and a second reading of the plan
and the specification added three cases (R1 to R3 below). The first circuit as
built was then read again (F1 to F5, with minor notes M1 to M3), and the plan
was revised for it (RV1). The drawn core, the model and the datasheet were read
a third time (G1 to G6), and the plan was revised again (RV2). The switched
injection as built was read a fourth time (H1 to H5), the plan review of the
I/Q pair added Q5, and the design was revised for them (RV3). The status of DR1
to M3 is that of the design before RV2, and that of G1 to RV2 the design before
RV3, in the run each names; H1 to RV3 give the present design's, from the
clean-clone CI of 7de375e unless they name another run. Each finding is
kept here with its severity, the fix taken or the reason for none, and the run or test that covers it. Status is that
of the run named. Sign-off figures come from ``signoff run signoff/gaymix.toml``
with the drawn core extracted (capacitance only), recorded in
runs/signoff_extracted.md, unless the line names the schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 9 30 24 23

   * - Name
     - Severity
     - Fix taken
     - Test or run
     - Status now
   * - DR1 model-drain-node
     - serious
     - The model takes its conversion transconductance from the drawn core with
       the real LO and op and on shorted together, so the common-mode loop holds
       them, and Z_out and the buffer gain from an IF test current with the LO
       running, at each code. Z_out with the LO held read 8% high.
     - model bench, gain_error_db at every corner; ``make model-codes`` at codes 0,
       3 and 7 (recorded in runs/)
     - Met: 0.009 to 0.049 dB over the corners at code 3 (signoff run, clean clone
       of ac0872e), and within 0.024 dB at codes 0, 3 and 7 at tt, ss and ff
       (make model-codes).
   * - DR2 gain-line-up
     - serious
     - Z_out near 345 ohm at tt with R_L of half an R_B unit (F4), IF buffer gain
       near 0.78.
     - mixer bench gain_db at tt
     - Met: 8.90 dB at tt code 3 on the extracted core (signoff run), 9.73 dB on
       the schematic core; G_nom is taken from the extracted run.
   * - DR3 lo-running-bias
     - serious
     - The pair sits on a tail M0 that the trimmed bias mirrors; the replicas only
       set vg_rf and v_locm. The node budget is checked with the LO running.
     - op bench at every corner (codes 3, 0 and 7), mixer bench idd at code 7
     - 7.99 mA at code 7 at tt (signoff run, extracted core). pair_headroom,
       pmos_headroom, lo_gate_peak and the quad current rows are met at every
       corner. Pending: quad_headroom 0.212 V at ss_hot, tail_headroom 0.193 V
       and if_dc 0.292 V at the cold corners, and the code 7 budget
       (op_budget_code7).
   * - DR4 quad-starvation
     - serious
     - Injection near 25% (2 kohm a side); quad current rows of our own at codes
       3 and 0 at every corner.
     - op bench rows quad_current and quad_current_code0; the whole-mixer level
       sweep at ss_cold and ss_hot against the model's P1dB (``make level-sweep``)
     - Met at every corner: 1.00 mA at code 3 against the 0.9 mA that the built gm
       asks for, and 0.58 mA at code 0, both at ss_cold (signoff run, extracted
       core). The quad current over the LO period is in F5. The transistors' P1dB
       by level sweep is -13.04 dBm at ss_cold, beside the model's -13.14 dBm.
   * - DR5 trim-range
     - serious
     - Tail current I_nom (0.7 + 0.1 code), code 3 nominal; the T-match maps 100 to
       100 ohm.
     - ``make codes`` (recorded in runs/), trim bench at every corner and both
       supply ends
     - Codes 0 to 7 span -1.56 to +1.27 dB about code 3 at tt and -1.55 to +1.20 dB
       at ff_hot (make codes, extracted core). gain_spread is met at every corner
       and supply end (signoff run); the mismatch row is in F3.
   * - DR6 output-swing
     - serious
     - op near 1.17 V at tt (v_cmref 1.5 R_L units above vg_rf), LO near 0.42 V
       peak at the gates, headroom measured with the -22 dBm IF swing.
     - op bench row quad_headroom at every corner; the model bench's level sweep
       (-40 to -6 dBm) at every corner, and ``make level-sweep``
     - quad_headroom misses at ss_hot (0.212 V) and is pending; 0.235 V at tt
       (signoff run, extracted core). The gain falls 0.04 to 0.12 dB from -40 to
       -22 dBm at the trimmed codes, and the model's P1dB is -13.14 dBm at worst
       (ss_cold) against -22 dBm (signoff run). The planted CMFB reference fault,
       op 0.3 V low, leaves the model's P1dB at -14.9 dBm or above, so the row
       cannot catch it; it is a listed miss in signoff/pending.
   * - DR7 cmfb-break
     - serious
     - The loop is broken between cm_s and the OTA's sense gate, which are separate
       ports of load and core (R3), at codes 0 and 7.
     - stability bench at every corner; Tian's method at tt and ss_cold code 0
       (``make tian``); a 150 uA common-mode step into op and on at codes 0, 3
       and 7 at every corner (``make cm-step``), both recorded in runs/
     - Met: 72.3 to 79.3 degrees over the corners (signoff run, extracted core).
       Tian's method agrees with the voltage injection within 0.26 degrees (make
       tian). The step settles within 1 mV in 15 to 38 ns (make cm-step). At code 7
       op sits 41 mV below v_cmref at ss_hot and 1 to 10 mV elsewhere, which is
       pending as cmfb_range_code7.
   * - DR8 startup-false-pass
     - serious
     - The bias current is judged against the design point from .op with .nodeset;
       the start-up device must end below 1% of the bias current.
     - startup bench; faults startup_gate and no_startup_device in the sign-off run
     - Met: settle 0 to 0.031 us over the corners, and both faults fail the startup
       row (signoff run of 6dc8ede, faults check 3 of 3 with the CMFB gain fault).
   * - DR9 nf-method
     - serious for the figure
     - Held-state densities at 264 MHz, averaged, less the RF sources' share, over
       the sources' DSB share with G_c from the deck's own transient; switching
       noise is left out and the figure says so.
     - tests/test_noise.py (equal shares give 3.01 dB, G_c off by 2 moves it over
       1 dB); noise bench at tt
     - The unit tests pass. nf_dsb is 14.6 dB at tt (signoff run, extracted core),
       above the 12 dB stretch limit, and is pending. The RF pair's transistors give
       62% of the IF noise and R_T 17% (make noise, schematic core).
   * - DR10 isolation-floor
     - minor
     - Isolation over mismatch samples, the worse RF source counted.
     - tests/test_bench.py (a known 3.696 GHz tone into a 50 ohm source within
       0.1 dB, both sources in both orders); isolation bench, 10 samples at tt
     - The unit tests pass. 64.6 to 80.5 dB over the 10 samples (signoff run,
       extracted core), against a floor of 115.3 dB without mismatch on the first
       circuit (runs/isolation_floor.txt).
   * - DR11 ci-time
     - partly a fault
     - Start-up runs with the LO and RF idle; the trim search walks from code 3
       toward the target; the settling and step come from the halving test. The
       mixer and op benches take a 4 ps largest step, the op bench reads its
       figures after 34.09 ns in place of 49.24 ns, the IF band edges are a bench
       of their own, and the core configuration runs code 3 alone.
     - CI's sign-off run, with the time of each ngspice run logged; ``make step``,
       ``make op-step`` and ``make op-settling``
     - On a clean clone of ac0872e, .ci/run took 36 minutes of wall time on 8
       cores with both configurations running side by side: the rows of gaymix
       24.4 minutes (403 ngspice runs, 13420 s), then its faults 11.4 minutes, most
       of it the P1dB fault, which reruns the model bench at every corner two at
       a time. That fault now runs with --release only and stands in the open list
       as a listed miss. On a clean clone of 6dc8ede, .ci/run took 27.1 minutes:
       gaymix 26.9 minutes (its rows 24.6, its three faults 2.3), 337 ngspice runs
       of 12347 s in all, with the same figures as at ac0872e. With the walk, the
       4 ps step and the shorter op settling, the ngspice time is estimated at
       6200 s for 303 runs (13300 s for the 337 runs before, by the same
       estimate): each bench timed once at tt, times the runs that signoff makes.
       The clean-clone CI of f679eeb, with them and the changed design, made 297
       runs of 8591 s (G6). The step moves the gain by 0.0033
       to 0.0040 dB and the op figures by at most 0.63 mV, and the op figures
       after the shorter settling lie within 0.37 mV and 0.45 uA of those after
       49.24 ns (runs/step.txt, runs/op_step.txt, runs/op_settling.txt).
   * - DR12 minor-figures
     - minor
     - 25 ohm per gate in the noise estimate; PMOS sources degenerated by 50 ohm;
       both matches block DC.
     - mixer bench at ff_hot (supply current); noise bench
     - The noise bench runs at tt (14.6 dB). The supply current at ff_hot 1.89 V,
       code 7, is 10.52 mA (mixer bench in the signoff run, extracted core), as the
       datasheet states.
   * - R1 iip3-swing
     - serious
     - The model's cubic is fitted at ifp and ifn with the real load and the IF
       buffers, from a whole-mixer transient, and its clip from the same run's
       level sweep.
     - a -22 dBm two-tone transistor transient at ss_cold outside CI (``make
       two-tone``)
     - Met: IIP3 -3.82 dBm on the transistors with IM3 slopes of 2.98 and 3.05
       dB/dB, beside the model's -3.51 dBm (runs/two_tone.txt, code 2).
   * - R2 deck-core-definition
     - none found
     - None needed. A probe configuration that listed core as a cell, with a
       schematic that differs from the core.sp that the deck includes, simulated
       the listed core: signoff drops a deck's own copy of a listed cell.
     - the probe run described here (scratch, not kept)
     - The case does not hold as stated.
   * - R3 cmfb-break-ports
     - serious
     - cm_s and the OTA's sense gate (cm_sense) are separate ports of load and
       core, joined in gaymix, so the stability bench probes the drawn loop.
     - stability bench; both pins are to be drawn with the core's layout
     - The stability and Tian benches insert their probes between the two ports,
       and both are separate labelled pins of the drawn core (LVS in
       signoff/core.toml).
   * - F1 pair-vds-hot
     - serious
     - The tail stand-in is shorter (tail near 0.20 V cold and 0.27 V hot) and
       the v_locm clamp is weaker, so the pair keeps more Vds when hot. The bias
       NMOS sits at the pair's current density and length under cascodes at the
       pair's Vds, so the pair's gm follows it.
     - op bench pair_headroom, least over the LO period; ``make drift`` and
       ``make bias`` (recorded in runs/); gain_spread at every corner
     - Met: the pair keeps 0.289 V at its least over the LO period (ff_cold),
       and 0.064 V above 2 Id/gm at ff_hot in a held operating point. At ff and
       1.71 V its gm falls 0.62 dB from -40 to 85 C, against 0.84 dB before (make
       drift, schematic core). gain_spread is met at every corner and supply end,
       -0.83 to +0.61 dB (signoff run).
   * - F2 load-conductance
     - serious
     - R_L is half an R_B unit a side, so the PMOS and quad conductance is a
       smaller share of Z_out. R_B is drawn in short segments, whose contact heads
       lower its temperature coefficient below R_L's, which offsets the rest.
     - ``make drift`` (Z_out beside the pair's gm); gain_spread at every corner
     - Z_out at ff rises 0.7% from -40 to 85 C against R_L's 4% (make drift), so
       the PMOS and quad still take about 0.3 dB hot; R_B's lower temperature
       coefficient gives back about 0.1 dB. The rest is within the met
       gain_spread row.
   * - F3 bias-supply
     - serious
     - Cascoded beta multiplier and mirror legs; v_cmref sits one R_L unit above
       vg_rf instead of on a tap of vdd. The multiplier runs on two fingers at
       70 uA against its Vth mismatch.
     - ``make bias`` (every bias current at both supply ends); ``make drift``;
       gain_spread_mismatch at both temperature and supply ends
     - Every bias current holds within 0.1% over the supply, the v_locm leg within
       0.9% (make bias). The supply term of the gain is 0.03 to 0.19 dB against
       0.46 to 0.78 dB before (make drift). gain_spread_mismatch misses at
       +1.020 dB (tt, -40 C, 1.89 V) after three recorded attempts, and is pending.
   * - F4 if-pole-in-band
     - serious
     - R_L halved and the load PMOS cut from 1440 to 960 um; no estimated wire
       loads once drawn, the extraction's instead.
     - if_flatness row (66 and 528 MHz IF against 264 MHz) on the extracted core
       at every corner; ``make drift`` (pole and roll-off)
     - Met: the pole is at 750 MHz or above on the schematic core (make drift),
       and the worst IF flatness on the extracted core is 1.48 dB at ss_hot
       against 1.5 dB (signoff run). The extraction adds about 250 fF a side.
   * - F5 quad-current-gaps
     - serious for the model
     - The quad current rule follows the built gm (0.9 mA, twice the RF current
       peak at -22 dBm at 25 mS). The gaps are measured and left to the model's
       V_clip, which must come from a level sweep of the whole mixer.
     - quad_current row; ``make quad-gaps`` (device currents over the LO period,
       schematic, since an extracted core has no device names)
     - The quad_current row is met (1.00 mA at ss_cold). One side still falls to
       3.5 uA at ss_cold, below the RF current peak for 34% of the period, and
       stays above 0.6 mA at ff_hot (make quad-gaps). The model's clip is fitted
       from the whole mixer's level sweep; the transistors compress less than
       the cubic at every corner, so no clip is fitted and P1dB is the cubic's,
       -13.14 dBm at worst (signoff run), -13.04 dBm by the transistors' level
       sweep at ss_cold.
   * - RV1 plan-revision
     - none, a change
     - The architecture changed with F1 to F4: half the Z_out for a pole above
       700 MHz, a 960 um PMOS, a CMFB amplifier of 4/2 inputs, a 16/1 mirror and
       0.5 pF, a cascoded bias, v_cmref from vg_rf, R_B in short segments, and a
       120 um IF follower. The nominal gain fell from 13.5 to 9.7 dB (schematic).
     - the runs of F1 to F5; every row of the sign-off run on the extracted core
     - The runs above. Extraction takes 0.86 dB of gain at tt (8.90 against 9.76 dB)
       and moves the worst S11 from -15.5 to -14.0 dB (signoff run; the schematic
       figures from runs/schematic.txt).
   * - M1 model-trim-point
     - minor (second round)
     - The model picks its trim code from block runs at 27 C and 1.8 V for the
       corner's process, and holds it at the corner.
     - model bench at every corner
     - Done: it picks code 3 at tt, 2 at ss and 5 at ff, as the trim bench does
       (signoff run).
   * - M2 quad-rule-gm
     - minor (second round)
     - The quad current rule is 0.9 mA, twice the RF current peak at -22 dBm at
       the built gm.
     - op bench row quad_current
     - Met: 1.00 mA at ss_cold (signoff run).
   * - M3 sizing-changes-list
     - minor (second round)
     - The v_locm clamp, the tail mirror's cascode and the bias PMOS length are
       in the bias cell with their reasons beside them (cells/bias.sp). The bias
       PMOS units are 4/1, not 4/2, since L = 1 keeps pg near 0.5 V at ss_cold.
     - ``make bias`` (every bias current at both supply ends)
     - Recorded in runs/bias.txt.
   * - G1 trim-saturates-hot
     - serious
     - The trim moves the pair's current and the injection together. Each trim
       pin switches an injection leg a side (a PMOS from vdd and res_high_po
       units into xp or xn) that carries half the tail step the pin adds, so
       the quad and the load carry one current at every code. Tail steps are
       0.075 I_nom over a 0.775 base. The load PMOS has four degeneration legs
       a side (37.5 ohm) for gate drive at ff 85 C and 1.71 V.
     - op bench at both supply ends, codes 0, 3 and 7, rows of our own at code 7
       (cmfb_offset_code7, pmos_saturation_code7, cmfb_drive_code7 and the code
       7 node budget); ``make codes`` and ``make codes-hot`` (runs/codes.txt,
       runs/codes_hot.txt)
     - Steps at 27 C and 1.8 V are 0.45 to 0.25 dB at tt, 0.46 to 0.26 dB at ss
       and 0.43 to 0.23 dB at ff; at ff, 85 C and 1.71 V they are 0.37 to
       0.17 dB, 0.74 to 0.86 of their 27 C values (make codes, make codes-hot,
       extracted core). At code 7 op sits at most 16.8 mV from v_cmref and the
       CMFB output at least 0.240 V above its tail. The load PMOS comes within
       0.093 V of its saturation voltage at ff_hot and 1.71 V (0.131 V at
       ss_hot) with the -22 dBm IF swing, against 0.15 V, and is pending
       (signoff run in the clean-clone CI of f679eeb, extracted core).
   * - G2 drift-is-the-lever
     - serious
     - The multiplier NMOS run at L = 0.5, a higher inversion level than the
       RF pair, so the pair's gm rises slightly with temperature and offsets
       the pair, the load and the drawn core's capacitance. R_B is strings of six
       and seven segments (about 1.2 kohm) for the same I_nom. The longer
       multiplier devices also mismatch less: the untrimmed gain's sigma at
       27 C fell from 0.317 to 0.259 dB over the 10 samples (trim bench).
     - mixer bench at tt at -40, 27 and 85 C; gain_spread_mismatch at both
       temperature and supply ends; ``make mismatch-hot`` (10 samples at ff,
       85 C, 1.71 V)
     - At tt and 1.8 V the gain at code 3 moves +0.15 and -0.22 dB from 27 C to
       -40 and 85 C (mixer bench, extracted core), against +0.38 and -0.35 dB
       before (runs/temperature.txt of the earlier design, mean of the supply
       ends). gain_spread_mismatch reads -0.665 dB at 85 C and 1.71 V and
       +0.462 dB at -40 C and 1.89 V (runs/gain_spread_mismatch_attempt4.txt,
       and the same in the clean-clone CI of f679eeb), inside the ±0.7 dB aim. At ff the gain still falls 0.80 dB from 27 C and
       1.8 V to 85 C and 1.71 V at code 4, which leaves gain_spread at
       -0.88 dB there (CI of f679eeb), and over 10 mismatch samples there the
       mean less 3 sigma is -1.18 dB (make mismatch-hot), outside the window.
       The pair's Vds there is 0.03 V above 2 Id/gm in a held operating point,
       and its gds rises from 1.5 to 2.4 mS from 27 to 85 C (make drift at
       ff_hot, schematic, scratch): the tail stand-in's I_B R drop rises hot
       where the pair needs the room. ``make budget`` now takes the temperature
       term from ``make temperature`` and the worst half step from ``make codes``,
       and has not been run on this design yet.
   * - G3 lo-drive-window
     - moderate
     - The v_locm clamp diode is 12 um instead of 6 um, and the gate-voltage row
       is taken with the LO 1 dB above 0 dBm. The replica's stand-in for M1's
       Vds is still an I_B R drop.
     - op bench row lo_gate_peak (LO at +1 dBm) at both supply ends; ``make
       lo-drive`` (gain at code 3 with the LO 3 dB under 0 dBm, tt, ss_cold and
       ff_hot)
     - Met: 1.9425 V at ss_hot and 1.89 V (CI of f679eeb). ``make lo-drive``
       has not been run on this design's extracted core yet.
   * - G4 newcomer-make
     - moderate
     - ``make`` with no target builds the layout and runs the mixer bench at tt,
       and every target that simulates the drawn core builds the layout first.
     - a fresh clone's ``make``
     - Done: a fresh clone printed gain_db after building the layout.
   * - G5 unbacked-claims
     - minor
     - The README and the datasheet take the trim step, the spread and the
       supply current from named runs.
     - the README and the datasheet against runs/
     - The README's results and the new rows name the runs that made them. The
       datasheet's curves and figures are still those of the earlier design and
       say so.
   * - G6 ci-time
     - minor
     - signoff/core.toml's row runs one transient at code 3; the mixer deck's
       IF band runs are a bench of their own; the largest time step is 4 ps
       (0.004 dB from 2 ps, within the 0.02 dB of the halving test); the op bench
       settles nine IF periods; the trim search walks from code 3.
     - ``make step``, ``make op-step``, ``make op-settling`` (runs/); CI's
       sign-off run with each ngspice run's time logged
     - The clean-clone .ci/run of f679eeb took 21.0 minutes on 8 cores: gaymix
       20.3 minutes with 7813 s of user time, 297 ngspice runs of 8591 s in all
       (scripts/cpu_time.py), against 12347 s at 6dc8ede, while the op bench
       now runs at both supply ends and once more with the LO up.
   * - RV2 plan-revision
     - none, a change
     - The architecture changed with G1 to G3: injection switched with the trim
       (no fixed injection), tail steps of 0.075 I_nom, the multiplier at
       L = 0.5 on a 1.2 kohm R_B, four degeneration legs, a stronger v_locm
       clamp and inverters for the leg switches in the bias. The core gained
       three pins (trim2_n, trim1_n, trim0_n) and is 104.3 x 190.4 um.
     - every row of the sign-off run on the extracted core
     - The nominal gain is 8.73 dB on the extracted core (mixer bench at tt).
   * - H1 injection-ignores-bias
     - serious
     - Each injection leg is res_high_po from vdd over a PMOS (L = 0.25, 3.5 um
       fingers) whose drain is xp or xn. The bias sets the PMOS gate from a
       replica leg at a third of trim0's current, sunk from the multiplier, and
       passes it to a bit's legs when its pin is high (vdd when low), so each
       leg carries its share of I_nom. The resistor takes about 0.24 V, which
       keeps the leg's noise near the resistor's. The drawn legs add about
       35 fF to xp and to xn.
     - op bench at codes 0, 3 and 7 at every corner and both supply ends;
       ``make noise``; ``make codes-hot``
     - Met. The quad current per side at codes 0, 3 and 7 is 1.090, 1.106 and
       1.129 mA at ss_cold and 1.71 V (1.088, 1.093, 1.101 mA at 1.89 V) and
       2.324, 2.342 and 2.351 mA at ff_hot and 1.71 V, within 4% of code 3
       everywhere (op bench, extracted core, CI of 7de375e).
   * - H2 code0-row-blind
     - moderate
     - A row of our own, quad_current_code7, at least 0.9 mA at both supply
       ends.
     - op bench row quad_current_code7
     - Met: 1.100 mA at least, ss_cold and 1.89 V (CI of 7de375e).
   * - H3 tail-reference-slope
     - serious
     - The tail reference tr takes a third of its voltage from vc through a
       resistor, and vc is an NMOS diode (160/0.5) on 200 uA at the density
       where its Vgs holds within 15 mV over process and temperature. The
       replica columns' I_B R share is cut to about 0.1 V. op follows v_cmref,
       1.5 R_L units above vg_rf, whose process slope is the replica M1's Vgs.
       The CMFB inputs went to 4/5 so that the amplifier keeps its drive with
       op higher cold.
     - op bench at every corner and both supply ends: tail_headroom,
       pmos_saturation_code7, if_dc, cmfb_drive_code7
     - In part. tr spans 0.28 to 0.31 V from -40 to 85 C at every process (bias
       alone), and the least tail Vds at code 3 is 0.261 V at ss_cold against
       0.288 V at ss_hot, 27 mV from -40 to 85 C against the 20 mV aimed at;
       tail_headroom and if_dc (0.349 V) are met. At code 7 the tail reads
       0.247 V at ss_cold (pending). The load PMOS comes within 0.096 V of its
       saturation voltage at ff_hot and 1.71 V (pending).
   * - H4 clamp-against-pair
     - serious
     - The v_locm clamp diode is gone. The stand-in for M1's Vds is xrx's I_B R
       drop (about 0.2 V), as long as the LO gate peak allows at ss 85 C and
       1.89 V with the LO 1 dB up. The op bench holds copies of M1 and M2 at
       the drawn devices' voltages and prints the pair's Vds less
       (2 Id/gm + 0.1 V), a row of our own at zero or more.
     - op bench rows pair_margin, pair_margin_code7, lo_gate_peak;
       ``make lo-drive``
     - In part. The gate peak is 1.921 V, 29 mV under 1.95 V (ss_hot, 1.89 V).
       pair_margin reads -0.022 V at ff_hot and 1.71 V and +0.022 V at ss_hot
       (pending), and pair_headroom 0.240 V at ff_cold and 1.71 V (pending; it
       was 0.270 V with the clamp). An I_B R stand-in cannot give the fixed
       0.1 V, and a stand-in that rises at ff against ss needs a device whose
       drop falls with Vth; that is the next change.
   * - H5 stack-at-1.71V
     - serious
     - The node budget below, at code 7 with the LO running and the -22 dBm IF
       swing, from the op bench on the extracted core (CI of 7de375e).
     - every op row of our own at both supply ends
     - In part, and on the open list. At ff 85 C and 1.71 V the pair and the
       PMOS are short by 0.032 and 0.054 V with the quad 0.035 V and the tail
       0.022 V above their floors. At ss 85 C the quad is 1 to 3 mV short at
       code 7, and at ss -40 C the tail 3 mV.
   * - Q5 ss-hot-column
     - moderate
     - The replica's quad device runs at the quad's density at the LO crossing
       at every corner, since the quad current now follows I_nom like the
       replica's. An ss 85 C 1.71 V column stands in the node budget.
     - op bench at both supply ends: lo_gate_peak, quad_headroom and
       pmos_saturation at ss_hot and 1.71 V
     - lo_gate_peak met (1.921 V); quad_headroom met at code 3 (0.261 V) and
       0.247 V at code 7 and 1.89 V (pending); pmos_saturation_code7 0.131 V at
       ss_hot and 1.71 V (pending).
   * - RV3 plan-revision
     - none, a change
     - The architecture changed with H1 to H4: injection legs that follow
       I_nom through a bias replica (core pins inj2, inj1, inj0 in place of the
       inverted trim pins), a tail reference from a diode near its zero
       temperature coefficient, no v_locm clamp, CMFB inputs at 4/5, and
       testbenches at a 5 ps largest step. The core is 104.3 x 187.5 um. The
       bias draws about 0.3 mA more (the replica leg, its sink, the vc
       diode's feed).
     - every row of the sign-off run on the extracted core
     - The nominal gain is 8.8936 dB on the extracted core (mixer bench at tt).

Node budget at code 7
---------------------

With the LO running and the -22 dBm IF swing, op bench on the extracted core at
a 5 ps largest step (``make op-step`` for ff_hot and ss_cold, a scratch run of
the same bench and commit for ss_hot). The ripple is the peak-to-peak 2 LO
ripple at xp, and the IF swing the peak of op - on over two.

.. list-table::
   :header-rows: 1

   * - Node
     - Floor
     - ff 85 C 1.71 V
     - ss 85 C 1.89 V
     - ss 85 C 1.71 V
     - ss -40 C 1.71 V
   * - PMOS Vsd less Vdsat
     - 0.15 V
     - 0.096 V
     - 0.308 V
     - 0.131 V
     - 0.239 V
   * - op - xp, least
     - 0.25 V
     - 0.285 V
     - 0.247 V
     - 0.249 V
     - 0.325 V
   * - xp - tail less (2 Id/gm + 0.1 V), least
     - 0 V
     - -0.032 V
     - +0.018 V
     - +0.013 V
     - +0.015 V
   * - tail Vds, least
     - 0.25 V
     - 0.272 V
     - 0.268 V
     - 0.268 V
     - 0.247 V
   * - IF output DC
     - 0.3 V
     - 0.419 V
     - 0.413 V
     - 0.405 V
     - 0.349 V
   * - 2 LO ripple at xp, peak to peak
     -
     - 0.242 V
     - 0.241 V
     - 0.242 V
     - 0.230 V
   * - IF swing, peak
     -
     - 0.068 V
     - 0.084 V
     - 0.082 V
     - 0.088 V
