Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second reading
of the plan found four more cases. The first cut was then reviewed from its netlists, waveforms
and sign-off figures (DR9 to DR13), and the plan's change to an amplitude loop was reviewed in
turn (DR14 to DR19). Each row gives the failing case, its severity, the fix, and
the bench figure or run that covers it. Where the cover is still open, the row says so and the
figure stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - vbb near the supply at ss_0C_1v14, and a follower helper that needed the iref pin above vdd,
       so only an ideal bench source could drive it.
     - serious
     - IREF sinks into an nMOS diode (pin near 0.6 V), a pMOS mirror feeds a diode-connected
       replica, no follower helper. vdd - vbb was 0.18 V at ss_0C_1v14, and is 0.127 V since a
       360 ohm rppd in the replica's emitter gave the core's tail headroom (bias bench, schematic).
     - bias bench at every corner prints ``vdd_minus_vbb_v`` and ``v_iref_v``, with IREF from a
       kit pMOS source.
   * - DR2
     - Equal windings swung the base as much as the collector, 0.69 to 0.74 V of forward Vbc.
     - serious
     - L2 is L1/5, series-aiding, so the base swings about 0.4 of the collector.
     - lo bench prints ``base_ratio_p/n``, ``vbc_forward_peak_p/n_v`` and ``vce_min_core_p/n_v``
       at codes 0 and 31 at every corner. The first typical run gave a ratio of 0.41.
   * - DR3
     - Followers could not give 400 mV at ss with the divider on the LO port.
     - serious
     - The divider has its own followers; the LO followers have switched current-source
       pull-downs.
     - lo bench prints ``swing_mv``, ``lo_p/n_min_v`` and ``pulldown_p/n_min_ma``. Still open:
       the schematic gives 221 to 308 mV at tt_27C_1v20 and 338 to 402 mV at ff_85C_1v26, and
       the buffer passes only about 0.37 of the collector swing at code 0, where its falling edge
       is slew-limited (lo_swing is pending).
   * - DR4
     - The range missed the centre and left no trim margin at ss.
     - serious
     - Code 16 near 59.65 GHz, code 0 at least 65.3 GHz and code 31 at most 55.5 GHz at
       typical; frequency measured to 10 MHz over at least 100 periods at 0.1 ps.
     - range bench at every corner: 65.53, 59.81 and 55.49 GHz at tt_27C_1v20, code 0 at
       63.49 GHz at ss_0C_1v14 and code 31 at 58.03 GHz at ff_85C_1v26. The step near 60 GHz is
       319 MHz at typical but 385 MHz at ss_0C_1v14, over the 350 MHz that the plan allows
       (pending). Halving the time step to 0.05 ps at tt_27C_1v20 moved f0 by 0.015 to 0.030 %,
       over the 0.01 % asked (pending range_halved_step).
   * - DR5
     - One fitted scalar could not give the model's 0.3 % and its slope misled the trim.
     - serious
     - Per-code fit from block simulations: each code's small-signal loop resonance, with the
       tail gate held at that code's settled level, sets C2' through equation 5, and C1' and Cin
       come from the HBTs' operating point. One scalar at code 16. The trim's code table is the
       typical model's.
     - The model bench (``make model``, outside CI for its cost) prints ``max_error_pct`` (row
       model_agreement) and
       ``slope16_model_mhz`` beside ``slope16_tran_mhz``; the model's own testbench checks
       equation 5 on a known network (``make test``); the trim bench prints
       ``first_step_code`` beside the final code. ``make model`` at each corner (extracted core,
       bank and bias, L1 = 31.62 pH, one run each): the slope agrees within 0.08 % at
       tt_27C_1v20 and 3.28 % at ff_85C_1v26 but misses at ss_0C_1v14 (-5.44 %), and the error
       reaches 0.340, 0.479 and 0.616 % at ss, tt and ff. Both stand in ``signoff/pending``
       (design notes, The model at the three corners). The case the model shows wrong: one
       scalar per corner cannot follow the transistors' ratio to the small-signal resonance,
       which moves by 0.46 to 0.65 % over the codes with a shape that differs by corner; neither
       the bank under the swing nor the harmonics explains it.
   * - DR6
     - IREF alone charging 2 pF took 22.6 ns at ss.
     - serious
     - Pin near 0.6 V, mirror with gain into the replica and the vbb decoupling.
     - bias bench, ``t_start_ns`` for the supply and IREF together and for IREF 10 ns late.
   * - DR7
     - The enable line through 1 kohm was too slow for the start-up budget.
     - minor
     - en is buffered by two inverters in the bias block into en_buf.
     - lo bench prints ``en_buf_t90_ns`` beside ``t90_ns``.
   * - DR8
     - CI was too slow on two cores.
     - serious there
     - Kicked starts for range and trim, the noise-seeded start only in lo, faults aimed at short
       rows.
     - Each bench's CPU time is read from its log in the full sign-off run and reported with the
       run.
   * - Trim move
     - The last trim move by the code-16 slope can take a slow part out of the window.
     - serious
     - The last move predicts the neighbour from the measured frequency times the typical
       relative step between the two codes.
     - ``tests/test_trim.py`` (a part 5.6 % slow keeps its in-window code) and the trim bench at
       every corner.
   * - Open pads
     - In service the divider's open-collector outputs have no load.
     - serious
     - 150 ohm rppd pull-ups from each pad to vdd keep the output pair out of saturation.
     - The divider bench runs with the pads attached and open and prints ``divide_ratio`` and
       ``divide_ratio_open``. The LO frequency with the pads open after trim is not measured
       yet (pending).
   * - Bank wiring
     - Range rows on a drawn core with a schematic bank miss the bank's wiring.
     - serious
     - Core, bank and bias are drawn. Every macro bench simulates the core and bank extracted
       (capacitance only), and the bias is judged extracted in its own configuration. The range
       was re-centred there on the settled frequencies: L1 = 32.7 pH, 1.55 by 1.8 um units on a
       4 um pitch.
     - range bench at every corner on the extracted core and bank (the range rows), and the
       bank's own configuration (``bank_capacitance_ratio``).
   * - Common mode
     - A small tail drop leaves the common-mode loop gain above one.
     - serious
     - The vbb decoupling sits on the bias side of a series resistor, which damps only the common
       mode at the centre tap; the core tail is a current source.
     - common_mode bench at codes 0 and 31 at every corner, row ``common_mode_decays`` of the
       project's configuration. The ring's later amplitude is at most 0.148, 0.071 and 0.317 of
       its earlier one at tt_27C_1v20, ss_0C_1v14 and ff_85C_1v26.
   * - DR9
     - With a fixed tail the collector amplitude ran from 6 mV (ss_0C_1v14, code 31) to 0.505 V
       (ff_85C_1v26, code 0).
     - serious
     - An amplitude loop sets the tail (DR14).
     - lo bench prints ``collector_p_mv``, ``collector_n_mv``, ``emitter_dc_v``, ``tail_ma``,
       ``vtail_v`` and ``buffer_transfer`` at codes 0 and 31 at every corner; the table at codes
       0, 8, 16, 24 and 31 is in the design notes (``make amplitude``).
   * - DR10
     - The LO buffer's falling edge slewed and passed 0.43 to 0.47 of a large swing.
     - serious
     - DC pull-downs of 22 um at l = 0.13 um from a local reference of their own length, and Nx=6
       followers. AC coupling from the opposite output was tried and lost swing (design notes).
     - buffer bench at every corner (transfer 0.72, 0.82 and 0.88 at ss, tt and ff for 0.32 V in
       at 66 GHz, schematic) and ``buffer_transfer`` in the lo bench.
   * - DR11
     - The bank's off switches loaded c_p more than c_n, 7 % apart at code 0.
     - minor
     - Each unit switch is two mirrored halves with equal junctions on both plates, and the units
       alternate orientation in the layout.
     - lo bench's ``collector_mismatch_pct`` at code 0: 0.01 % at ss_0C_1v14 and 0.17 % at
       ff_85C_1v26 (schematic bank, before the bank was extracted in the macro).
   * - DR12
     - The divider's and buffer's tails were mirrored across channel lengths; the divider took
       6.7 to 12.3 mA.
     - minor
     - Divider current sources at l = 0.3 um straight from en_buf (the rail diode's length), the
       buffer's pull-downs from a local l = 0.13 um diode.
     - divider bench: 5.9, 6.8 and 7.5 mA at ss, tt and ff (-13 % and +10 %), dividing at 55 and
       66 GHz with the pads attached and open (schematic).
   * - DR13
     - The windings' loss had no temperature coefficient.
     - minor
     - The series resistors carry tc1 = 2e-3 about 27 C.
     - transformer bench: Q of 10.57, 10.00 and 8.96 at 0, 27 and 85 C.
   * - DR14
     - No open-loop tail holds the amplitude window over codes and corners.
     - serious
     - warpi_bias holds a peak detector on the collectors, a replica detector, an rppd set drop
       fed from IREF and a degenerated five-transistor OTA that drives vtail, the core's split
       tail gate.
     - lo bench's collector amplitudes at codes 0 and 31 at every corner, and the amplitude
       table.
   * - DR15
     - A larger tail lowers the emitters and raises peak Vce at ff; the start-up overshoot adds.
     - serious
     - Set amplitude near 0.35 V single-ended; start clamp instead of a kick at enable.
     - Open: settled, the peak Vce at ff_85C_1v26 is about 1.5 V, but the start-up overshoot
       reaches 1.73 V at code 0 (lo bench, vce_peak pending with its attempts).
   * - DR16
     - A pull-down coupled from a collector detunes and damps the tank.
     - serious
     - Nothing is coupled from a collector; the buffer uses DC pull-downs.
     - range rows at every corner, and the buffer bench's ``cin_ff`` (21.7, 19.4 and 17.8 fF at
       ss, tt and ff, under the first cut's).
   * - DR17
     - en_buf sagged at enable and recovered in about 45 ns, which the lo bench could not see.
     - serious
     - The rail diode carries 1 mA (ten times, same density) into an 8 pF reservoir, and the lo
       bench takes its final amplitude from a run with en high from the start.
     - lo bench prints ``en_buf_sag_mv`` and ``en_buf_short_at_3ns_mv`` beside ``t90_ns``.
   * - DR18
     - The common-mode loop gain rises with the tail current.
     - serious
     - The common_mode bench holds the differential mode at rest, so the loop holds the tail at
       its largest; the row is judged there.
     - ``common_mode_decays`` at codes 0 and 31 at every corner, with vtail printed (0.89 to
       0.99 V). The settled tail is smaller, which the review's own analysis makes the easier
       case; it is not simulated separately.
   * - DR19
     - The power budget did not add up at code 31.
     - minor
     - Budget from measured totals: the divider at 6.8 mA, the loop's tail at 2.7 to 6.3 mA.
     - lo bench's ``power_mw`` at tt at codes 0 and 31 (the power row).
   * - DR20
     - The tail runs ahead of the amplitude after an enable edge: vtail reaches 0.58 V against
       0.44 V settled before the detector sees anything, and peak Vce reaches 1.73 V at
       ff_85C_1v26, code 0.
     - serious
     - Open. A start level that follows the code and the corner, and an error amplifier that
       wakes only once an amplitude is detected, were built in prototype decks (design notes,
       The loop's start without overshoot); they bring peak Vce to 1.42 V at ff from en high
       but not from the edge, and the loop then settles too slowly. A third cut meets 1.45 V at
       ff in both runs but does not start at ss from the edge, so the macro keeps the second
       cut's loop. The latest cut, a SPICE subcircuit of the project run by ``make start``
       (design notes, Attempt E: the third cut in the project), meets 1.45 V in both runs at
       codes 0 and 31 at all three corners (at most 1.407 V) but settles within 2 ns only at
       ff code 31 and starts in 4.02 ns at ss code 31; it is not drawn yet.
     - lo bench's ``vce_peak_v`` (both runs), ``settle_ns`` and ``t90_ns``; ``vce_peak`` stays
       in ``signoff/pending``.
   * - DR21
     - Every start with no amplitude overshoots, including en high at the DC operating point
       (peak Vce about 2.0 V), and the measuring benches started that way.
     - serious
     - The lo bench takes peak Vce over both of its runs. Range, trim, phase noise and loop start
       from an enable edge and read after ``SETTLED_S``, which is 4 ns while the loop still
       rings. The common-mode bench keeps the enabled operating point, where the loop holds the
       tail at its largest. The fix of the start itself is DR20's.
     - lo bench's ``vce_peak_settled_v`` and ``vce_peak_enable_v``; ``make power-up``, the
       supply ramp with en tied high, run once outside CI: 1.804 V, listed in
       ``signoff/pending``.
   * - DR22
     - Settled to 2 % of the envelope is too loose for a frequency reading.
     - serious
     - Range, trim and phase noise print the drift between their last two 50-period windows,
       held within 5 MHz by rows of the project's own.
     - ``range_drift``, ``trim_drift`` and ``phase_noise_drift`` at every corner. The comparison
       of reads from 2 and 5 ns waits for the settled start.
   * - DR23
     - The set amplitude follows the rppd sheet, and each locked corner pairs its transistors
       with the resistor that flatters its row.
     - serious
     - Open. Not built: the set current is still an IREF copy in Rset.
     - ``make crossings`` runs the lo bench at ss_bcs_0C_1v14 code 31, ff_wcs_85C_1v26 codes 0
       and 31 and ss_85C_1v14 code 31: LO swing 413 mV at ss_bcs_0C_1v14 and peak Vce up to
       1.885 V at ff_wcs_85C_1v26, listed in ``signoff/pending`` (crossings_lo).
   * - DR24
     - One-run methods that inject all 16 phases or step all 32 codes read the loop's answer to
       the previous disturbance.
     - serious
     - Dropped. Phase noise keeps 17 separate runs, enabled from the start until the start is
       settled, run two at a time.
     - phase_noise bench at 0.2 ps, within 0.034 dB of 0.1 ps at all three corners (design
       notes, The phase-noise step).
   * - DR25
     - The CI budget could not be met by the plan's measures.
     - serious
     - Every deck prints ``analysis_s`` (ngspice's rusage) and the command benches ``cpu_s``;
       ``make check`` runs signoff on three cores fewer than the machine has and the phase-noise
       bench two runs at a time at each of its three corners, so the runs in flight stay at the
       cores. Every transient deck but the lo bench's uses KLU, which cut a range run from 1407
       to 556 s with the same figures. The model bench (about two CPU hours a corner) runs by
       ``make model`` outside CI. The budget itself needs the settled start (DR20).
     - each bench's ``analysis_s`` in the sign-off report, against the plan's table.
   * - DR26
     - The top level's wiring is in no bench.
     - serious
     - A floor plan with each inter-block net's length and an estimated capacitor on c_p, c_n,
       b_p, b_n, vtail and the detectors' inputs in ``spice/warpi.spice``; L1 from 32.7 to
       31.85 pH re-centred the range, and to 31.62 pH once the drawn bias's wiring was in
       every macro bench (design notes, The drawn bias moved code 16 below the centre row).
     - range rows at every corner with the loads in.
