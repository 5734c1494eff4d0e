Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second reading
of the plan found four more cases. Each row gives the failing case, its severity, the fix, and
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
       replica, no follower helper. vdd - vbb of at least 0.18 V at ss_0C_1v14.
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
       (pending).
   * - DR5
     - One fitted scalar could not give the model's 0.3 % and its slope misled the trim.
     - serious
     - Per-code fit from block simulations; slope checked against (f15 - f17)/2.
     - Not built yet: the model and its bench stand in ``signoff/pending``. The trim bench prints
       ``first_step_code`` beside the final code.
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
     - Estimated wire loads stay on every schematic view a bench uses; once drawn, core and bank
       are extracted together.
     - The bank carries ``Cw_c_p`` and ``Cw_c_n``; the extracted case is pending with the layout.
   * - Common mode
     - A small tail drop leaves the common-mode loop gain above one.
     - serious
     - The vbb decoupling sits on the bias side of a series resistor, which damps only the common
       mode at the centre tap; the core tail is a current source.
     - common_mode bench at codes 0 and 31 at every corner, row ``common_mode_decays`` of the
       project's configuration. The ring's later amplitude is at most 0.148, 0.071 and 0.317 of
       its earlier one at tt_27C_1v20, ss_0C_1v14 and ff_85C_1v26.
