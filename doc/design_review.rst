Design review
=============

The plan was reviewed before any design work, and a second reading of the plan
and the specification added three cases (R1 to R3 below). The first circuit as
built was then read again (F1 to F5), and the plan was revised for it (RV1). Each
finding is kept here with its severity, the fix taken or the reason for none, and
the run or test that covers it. Status is that of the run named. Sign-off figures
come from ``signoff run signoff/gaymix.toml`` with the drawn core extracted
(capacitance only), recorded in runs/signoff_extracted.md, unless the line names
the schematic.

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
     - The model will take its conversion transconductance from gm_pair and quad
       together with the real LO, and Z_out from the load with the core attached.
     - model bench, gain_error_db at every corner and at codes 0, 3 and 7
     - Not built: the model is on the pending list.
   * - DR2 gain-line-up
     - serious
     - Z_out near 540 ohm at tt with R_L of one 740 ohm unit, IF buffer gain 0.8.
     - mixer bench gain_db at tt
     - Met: 13.52 dB at tt code 3 (signoff run). The gain is 3.5 dB above the plan's
       10 dB because the pair was widened to 180 um against the temperature drift,
       and G_nom is taken from this run.
   * - DR3 lo-running-bias
     - serious
     - The pair sits on a tail M0 that the trimmed bias mirrors; the replicas only
       set vg_rf and v_locm. The node budget is checked with the LO running.
     - op bench at every corner (codes 3, 0 and 7), mixer bench idd at code 7
     - Every operating row met at tt, with 7.96 mA at code 7 (signoff run).
       Misses at the corners are pending: quad_headroom 0.200 V at ss_hot,
       pair_headroom 0.242 V at ff_hot, tail_headroom 0.248 V at ff_cold and
       pmos_headroom 0.329 V at ss_hot. At code 7 the bench prints the same lines
       without rows, and at tt all but the PMOS (0.347 V) are met, which is pending
       (signoff sim op).
   * - DR4 quad-starvation
     - serious
     - Injection near 25% (2 kohm a side); quad current rows of our own at codes
       3 and 0 at every corner.
     - op bench rows quad_current and quad_current_code0; the -22 dBm transient
       against the model's P1dB waits for the model
     - Met at every corner: 0.970 mA at code 3 and 0.565 mA at code 0, both at
       ss_cold (signoff run).
   * - DR5 trim-range
     - serious
     - Tail current I_nom (0.7 + 0.1 code), code 3 nominal; the T-match maps 100 to
       100 ohm.
     - ``make codes`` (recorded in runs/), trim bench at every corner and both
       supply ends
     - Codes 0 to 7 span -1.57 to +1.20 dB about code 3 at tt and -1.54 to +0.90 dB
       at ff_hot (make codes). The trim bench misses gain_spread at -1.30 dB (ff_hot
       1.71 V) after three recorded attempts, and the row is pending.
   * - DR6 output-swing
     - serious
     - op near 1.29 V (v_cmref at 10/14 of vdd), LO near 0.42 V peak at the gates,
       headroom measured with the -22 dBm IF swing.
     - op bench row quad_headroom at every corner; the -22 and -40 dBm transients
       against the model's P1dB wait for the model
     - quad_headroom met at tt (0.272 V) and missed at ss_hot (0.200 V) and ss_cold
       (0.231 V), pending. The gain at -22 dBm is 0.09 dB below that at -40 dBm at tt
       (make compression).
   * - DR7 cmfb-break
     - serious
     - The loop is broken between cm_s and the OTA's sense gate, which are separate
       ports of load and core (R3), at codes 0 and 7.
     - stability bench at every corner; Tian's method at tt and ss_cold code 0
       (``make tian``); a 150 uA common-mode step into op and on at codes 0, 3
       and 7 at every corner (``make cm-step``), both recorded in runs/
     - Met: 72.4 to 77.5 degrees over the corners (signoff run). Tian's method agrees
       with the voltage injection within 0.12 degrees (make tian). The step settles
       within 1 mV in 17 to 38 ns, and the largest swing past the held value was 0.4
       mV after a 115 mV peak (ss_cold code 0, the cm-step deck with its waveform
       written out). At code 7 op sits 18 to 37 mV below v_cmref, which is pending as
       cmfb_range_code7.
   * - DR8 startup-false-pass
     - serious
     - The bias current is judged against the design point from .op with .nodeset;
       the start-up device must end below 1% of the bias current.
     - startup bench; faults startup_gate and no_startup_device in the sign-off run
     - Met: settle 0 to 0.137 us over the corners, and both faults fail the startup
       row (signoff run, faults 2 of 2).
   * - DR9 nf-method
     - serious for the figure
     - Held-state densities at 264 MHz, averaged, less the RF sources' share, over
       the sources' DSB share with G_c from the deck's own transient; switching
       noise is left out and the figure says so.
     - tests/test_noise.py (equal shares give 3.01 dB, G_c off by 2 moves it over
       1 dB); noise bench at tt
     - The unit tests pass. nf_dsb is 14.1 dB at tt (signoff run), above both the 12
       dB stretch limit and the plan's hand estimate of about 13 dB, and is pending.
       The noise was not broken down by block.
   * - DR10 isolation-floor
     - minor
     - Isolation over mismatch samples, the worse RF source counted.
     - tests/test_bench.py (a known 3.696 GHz tone into a 50 ohm source within
       0.1 dB, both sources in both orders); isolation bench, 10 samples at tt
     - The unit tests pass. 68.5 to 86.3 dB over the 10 samples (signoff run),
       against a floor of 115.3 dB without mismatch (runs/isolation_floor.txt).
   * - DR11 ci-time
     - partly a fault
     - Start-up runs with the LO and RF idle; the trim search bisects; the settling
       and step come from the halving test.
     - CI's sign-off run, with the time of each ngspice run logged
     - Met. On a clean clone, .ci/run took 159 s of wall time on 8 cores, of which
       the sign-off run took 153 s. Its 181 ngspice runs took 1063 s in all, the
       longest 42 s (the op bench at tt), as logged by make test.
   * - DR12 minor-figures
     - minor
     - 25 ohm per gate in the noise estimate; PMOS sources degenerated by 50 ohm;
       both matches block DC.
     - mixer bench at ff_hot (supply current); noise bench
     - The noise bench runs at tt (14.1 dB). The supply current at ff_hot 1.89 V,
       code 7, is 10.58 mA (mixer bench in the signoff run); the datasheet that
       states it is pending.
   * - R1 iip3-swing
     - serious
     - The model's cubic will be fitted at ifp and ifn with the real load and the
       IF buffers, and V_clip will hold the PMOS saturation limit.
     - a -22 dBm two-tone transistor transient at ss_cold outside CI
     - Not built: the rule stands on the pending rows p1db and iip3.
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
     - The stability and Tian benches insert their probes between the two ports.
       Drawing both pins waits for the core's layout (pending).
