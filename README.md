# Warpi

Warpi is a 60 GHz local-oscillator hard macro for a 57 to 64 GHz short-range transceiver on IHP
SG13G2. It runs from one 1.14 to 1.26 V supply over 0 to 85 C. The core is a differential
transformer-coupled pi-network oscillator built on npn13G2 HBTs, after "Transformer-coupled
pi-network differential CMOS oscillator circuit topology" (sections 2 and 3). A 5-bit
switched-capacitor bank trims it to 60.00 GHz in production, an emitter-follower buffer drives the
mixer's LO port, and a CML divide-by-2 gives the tester a 30 GHz output.

An amplitude loop in the bias block holds the core's collector swing near 0.35 V single-ended at
every code and corner by setting the core's tail current. The core, the bank and the bias are
drawn in Magic, and every macro bench simulates the three of them extracted together. A
real-number SystemVerilog model (rtl/warpi_model.sv) gives the frequency at each code from
equation 5 of the reference paper with capacitances fitted per code from block simulations, and
the production trim takes its code table from it. Some rows of the specification are still
missed (see the table and `signoff/pending`). The datasheet, doc/datasheet.md, is generated
from the last sign-off run by `make datasheet`.

```
                 vdd                         vbb
                  |                           |
          +-------+---------------------------+-------+
          |  warpi_transformer: L1 pair, L2 pair,      |   lumped model
          |  k = 0.85, Q = 10 at 60 GHz                |
          +---+-------+-------------------+-------+----+
             c_p     c_n                 b_p     b_n
              |       |                   |       |
          +---+-------+-------------------+-------+----+
 vtail -->|  warpi_core: Q1 Q2, C1 pair, split tail     |
          +---+-------+--------------------------------+
              |       |
  code ---->  warpi_bank (C2), across c_p and c_n
              |       |
              +--> warpi_buffer --> lo_p, lo_n --> mixer LO input
              |
              +--> warpi_divider --> div_p, div_n --> tester pads

  iref, en, c_p, c_n --> warpi_bias --> vbb (L2 centre tap), vtail (amplitude loop), vbn, en_buf
```

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | 1.14 to 1.26 V |
| iref | input | 100 uA reference current sunk into the macro, pin near 0.4 V; the rows assume it within 5 % (see below) |
| en | input | CMOS level, high enables the core's tail, the buffer and the divider. The base bias runs whenever vdd and iref are present, en low included. Raise en only after vdd and iref have been applied for the bias start-up time (at most 20 ns, row bias_startup); the 3 ns start counts from that edge, and with en raised together with the supply the core does not start within 3 ns. |
| code4 ... code0 | input | CMOS trim code, code4 is the MSB, code 0 is the highest frequency |
| lo_p, lo_n | output | LO to the mixer, emitter followers |
| div_p, div_n | output | f0/2 to the tester, open collector with 150 ohm on-chip pull-ups |

## Results

The figures below come from the `make check` run that `.ci/run` made on a clean clone of commit
4152e03 with an empty HOME (exit 0, SIGNOFF OPEN: every failed row stands in `signoff/pending`;
1 h 50 min on 8 cores, 520 CPU minutes). The run of 3dbb9f9 before it gave the same figures, and
so did the latest, on a clean clone of 19a3706 (exit 0, the same four open rows, 1 h 41 min on 8
cores, 475 CPU minutes), which adds only the bias's third cut outside the macro.
The core, the bank and the bias are simulated extracted (capacitance only) in every macro
bench, with the estimated top-level wire loads and L1 = 31.62 pH; the buffer and divider are
schematics. signoff labels these rows "on the schematic" because two of the five blocks are
schematics. The lo and loop rows take the worse of codes 0 and 31, and the lo bench takes peak
Vce over its run with en high from the start and its enable run. "met" and "missed" are against
the specification's limit, and the drift rows are the project's own. The model rows come from
`make model` outside CI. The datasheet, [doc/datasheet.md](doc/datasheet.md), holds every
figure of the run with its source and corner.

| Row | Limit | tt_27C_1v20 | ss_0C_1v14 | ff_85C_1v26 |
| --- | --- | --- | --- | --- |
| range_top | at least 61.5 GHz | 63.82 met | 61.76 met | 65.80 met |
| range_bottom | at most 58.5 GHz | 55.82 met | 53.43 met | 58.25 met |
| centre_typical | 59 to 61 GHz at tt | 59.15 met |  |  |
| trim_error | within 200 MHz | -55.66 met (code 13) | +140.01 met (code 5) | +109.49 met (code 22) |
| trim_error_mismatch | within 200 MHz, 5 samples at tt | -134.97 to +100.75 met |  |  |
| phase_noise | at most -84 dBc/Hz (estimate) | -86.05 met | -86.51 met | -85.05 met |
| phase_noise_stretch | at most -90 dBc/Hz at tt, stretch | -86.05 missed |  |  |
| startup | at most 3 ns | 1.082 to 1.316 met | 1.622 to 2.659 met | 0.845 to 0.963 met |
| lo_swing | at least 400 mV | 532.0 to 564.2 met | 450.8 to 457.4 met | 600.7 to 653.3 met |
| vce_peak | at most 1.5 V at ff |  |  | 1.855 to 1.978 missed |
| power | at most 32 mW at tt | 24.26 to 28.77 met |  |  |
| divides | 1.995 to 2.005 | 1.9999 met | 1.9998 to 1.9999 met | 1.9999 met |
| divider_slow_hot | 1.995 to 2.005 at ss, 85 C (own row) |  | 1.9995 met |  |
| bias_startup | at most 20 ns | 17.67 to 17.75 met | 18.56 to 18.61 met | 16.73 to 16.82 met |
| amplitude_loop_stability | at most 20 % | 11.14 to 11.19 met | 9.35 to 11.96 met | 12.13 to 12.67 met |
| common_mode_decays | below 1 (own row) | 0.0033 met | 0.0026 to 0.0027 met | 0.0026 met |
| range_drift | at most 5 MHz (own row) | 15.18 missed | 8.48 missed | 7.29 missed |
| trim_drift | at most 5 MHz (own row) | 6.96 missed | 5.99 missed | 6.46 missed |
| phase_noise_drift | at most 5 MHz (own row) | 4.00 met | 3.84 met | 4.49 met |
| model_agreement | at most 0.3 % | 0.479 missed (make model) | 0.340 missed (make model) | 0.616 missed (make model) |
| drift_stretch | within 300 MHz, stretch | -422 missed (make model) | | |

IREF tolerance. Every row was simulated at IREF = 100 uA. The rows assume IREF within 5 %. In
the same run the loop bench's 10 % step of IREF moved the settled collector envelope by +3.9 to
+4.7 % (+3.86 and +4.21 % at ff_85C_1v26, +4.72 and +4.44 % at ss_0C_1v14, +4.25 and +4.71 % at
tt_27C_1v20, codes 0 and 31), so 5 % of IREF moves the amplitude by about 2.4 %. At that slope
the least LO swing, 450.8 mV at ss_0C_1v14 code 31, would reach the 400 mV row only at about
24 % less IREF, which is an extrapolation and not a run. The set drop is still an IREF copy in an
rppd, so the amplitude also follows the rppd sheet (DR23, not built; `signoff/pending`,
set_point_sheet).

The missed rows are the loop's start (design notes, The loop's start without overshoot) and the
model's one scalar (design notes, Real-number model), and stand in `signoff/pending`. The bias's
third cut, spice/warpi_bias_cut3.spice, is a SPICE subcircuit that is not yet drawn or in the
macro; `make start` runs it in the lo bench in place of the second cut. Its one run at each of
the three corners, codes 0 and 31 (`make start` on 1c5c55d: extracted core and bank, the third
cut, buffer and divider as schematics; design notes, Attempt E: the third cut in the project) reads peak Vce 1.273 to 1.407 V from both starts, but settles within
2 ns only at ff_85C_1v26 code 31 and takes 4.02 ns to 90 % at ss_0C_1v14 code 31. Trim's
first step comes from the typical model's code table scaled by the code-16 reading, and its one
move goes to the neighbour that the model's relative step predicts nearer. In this run the first
step was already the final code at every corner and in every mismatch sample; ss_0C_1v14 at
+140 MHz leaves the least margin. The same trim in five fixed-seed mismatch samples at the slow
and fast corners (`make mismatch`) was last run before the wire loads, the divider's rework and
the model's table (design notes, Mismatch).

The drawn cells, each signed off in its own configuration in the same run (DRC, LVS and one row
on the extracted cell, at the three corners); the areas are those of the layouts that run built:

| Cell | Area | Own row (extracted) |
| --- | --- | --- |
| warpi_core | 649.69 um2 | core_frequency, the core with a code-16 load in its transformer, within 55.5 to 65.3 GHz |
| warpi_bank | 5793.5 um2 | bank_capacitance_ratio, code 31 over code 0 at 60 GHz, at least 1.384 |
| warpi_bias | 12057 um2 | bias_cell_startup, vbb within 2 % in at most 20 ns |

Their pictures, made by layout/png.py from the built layouts, are doc/warpi_core.png,
doc/warpi_bank.png and doc/warpi_bias.png.

The buffer deck is a design bench that no row uses, so the sign-off run leaves it out, and the
divider's deck runs there only at the slow-hot crossing (the row divider_slow_hot);
`make bench BENCH=divider CORNER=...` runs either at any corner. The crossings of the specification's ranges, the
amplitude table and the mismatch runs are make targets outside CI. Each has been run once; the
figures, misses too, are in the design notes, and the misses stand in `signoff/pending`.

## Use

The project needs `signoff`, the sign-off command of this machine, with ngspice, xschem, Magic,
KLayout, Netgen, Icarus Verilog 13 (iverilog and vvp) and the IHP SG13G2 kit under `$PDK_ROOT`,
and Python with numpy, pytest, klayout, matplotlib and Pillow. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on `signoff/pending`.

| Command | What it does |
| --- | --- |
| `make sim CORNER=ss_0C_1v14` | builds the netlists and layouts, runs the trim procedure at that corner, then the lo bench at the code it found; it exits non-zero while a row it runs is missed (today vce_peak, which `signoff sim` judges at any corner) |
| `make check` | netlists every schematic, draws the drawn cells, runs the unit tests, then `signoff run` on each configuration in signoff/, on three cores fewer than the machine has (the phase-noise bench runs two ngspice at each of its corners) |
| `make trim CORNER=ff_85C_1v26` | the production trim procedure on transistors, after the netlists and layouts |
| `make model CORNER=ss_0C_1v14` | the model bench at one corner, outside CI (model/warpi_model.toml, about two CPU hours): block simulations, the fit, the model against the transistors at 32 codes; writes build/model.CORNER.params, and at tt_27C_1v20 also the tester's rtl/warpi_model_tt_27C_1v20.params |
| `make datasheet` | doc/datasheet.md and its plots in doc/datasheet/, from the last `make check` run; fails if a run it needs is missing |
| `make bench BENCH=range CORNER=tt_27C_1v20` | one bench at one corner while designing, after the netlists and layouts |
| `make layout` | draws the core, bank and bias into build/layout/ |
| `make -j4 crossings` | each block's shortest bench at the five crossing corners, and the lo bench at the four hardest corner and code pairs, outside CI |
| `make -j4 start` | the lo bench with the bias's third cut (spice/warpi_bias_cut3.spice) in place of the drawn second cut, at ff_85C_1v26 and ss_0C_1v14, codes 0 and 31 (START_CASES picks others), outside CI |
| `make power-up` | the supply ramping from 0 to 1.26 V in 20 ns with en tied to it, at ff_85C_1v26 code 0, outside CI |
| `make mismatch` | the lo bench at codes 0 and 31 and the trim, five fixed-seed mismatch samples at ss_0C_1v14 and ff_85C_1v26, outside CI, five runs at a time |
| `make -j4 amplitude` | the lo bench's core figures at codes 0, 8, 16, 24 and 31 at three corners, outside CI |
| `make test` | the unit tests of the measurement code, the model's own testbench in Icarus, and the datasheet generator |

CORNER defaults to tt_27C_1v20. `.ci/run` installs what the tests import, prints
`signoff/pending`, calls `make check` and then `make datasheet`.

## Benches

| Bench | Deck | Figures |
| --- | --- | --- |
| lo | whole macro, noise-seeded: a settled run with en high from the start, then a run from an en edge at 0.1 ns, 6 ns each at 0.2 ps | t90_ns (against the settled swing), swing_mv (settled), vce_peak_v (the higher of both runs, with each run's own), settle_ns (the later of both runs, each from its start), drift_mhz of the settled run, power_mw, divide_ratio, and the design review's figures: each collector's amplitude, the emitter's DC level, the tail current, the buffer transfer, vtail, en_buf's sag |
| range | codes 0, 16 and 31 enabled from the start with a small kick, 6.1 ns at 0.1 ps, read from 4 ns once the amplitude loop has settled | f_code0_ghz, f_code16_ghz, f_code31_ghz, drift_mhz (the frequency's change between the last two 50-period windows, each code's and the worst, own row range_drift), step_near_60ghz_mhz |
| trim | `python3 -m warpi.trim`, the tester's procedure on the whole macro, each reading 60 divided periods from 4 ns, enabled from the start, about 6.5 ns at 0.1 ps | error_mhz, code, first_step_code, drift_mhz (each reading's and the worst, own row trim_drift), cpu_s (its ngspice runs' CPU time) |
| loop | whole macro enabled from the start, IREF stepped by 10 % at 7 ns, 12 ns at 0.2 ps | overshoot_pct of the collector envelope, the levels before and after, drift_mhz after the step |
| model (make model, outside CI) | `python3 -m warpi.model`, 32 transistor runs of the whole macro from an enable edge at 0.2 ps, read over 50 periods from 4 ns, two at a time; an AC run at each code with the tail gate held at its settled level for the small-signal loop resonance; the fit; the SystemVerilog model's sweep | max_error_pct (row model_agreement), slope16_model_mhz and slope16_tran_mhz, large_signal, hbt_share_code0 and hbt_share_code31, tc_mhz_per_k, drift_mhz at typical (stretch row drift_stretch), tran_drift_mhz, cpu_s; writes model.params and model_codes.csv |
| transformer | the transformer model alone, AC at 60 GHz | q_l1, q_l2 at the corner's temperature |
| phase_noise | `python3 -m warpi.phase_noise`, ISF from charge injection at 16 phases from 4 ns, enabled from the start, 17 transient runs two at a time at 0.2 ps, and .noise in a run of its own; writes pn_isf.csv | pn_1mhz_dbc (an estimate), drift_mhz of the reference run (own row phase_noise_drift), cpu_s |
| bias | bias with the core and transformer, supply and IREF together and IREF 10 ns late | t_start_ns, vdd_minus_vbb_v, v_iref_v |
| common_mode | enabled from the start, equal 10 fC kick at both collectors at 0.1 ns, differential mode held at rest, so the loop holds the tail at its largest; refused while vtail still moves before the kick | cm_ratio, vtail_v, vtail_kick_v |
| divider | the divider with the macro's bias, a 60 GHz source, pads attached and open | divide_ratio, t90_ns, supply_ma, off_current_ua |
| buffer | the buffer alone into the mixer load | swing_mv, pulldown_min_ma, cin_ff |
| every transient deck but the lo bench's | `.option klu`, the same crossings within 10 fs as the sparse solver at less than half the time; the lo bench sizes its start from .noise, which KLU breaks | |
| every deck but the divider's | `rusage time` at the end of its .control | analysis_s, ngspice's analysis time, which is elapsed time and stands for CPU time while the runs in flight stay at or under the cores |

The phase-noise figure is an estimate. ngspice has no periodic noise analysis, so the noise
current density at the tank comes from .noise at the enabled operating point and is combined
with the impulse sensitivity function, taken as stationary.

## Files

| Path | Contents |
| --- | --- |
| xschem/ | the five leaf cells and the bank unit |
| layout/ | one Magic Tcl script per drawn cell (`make layout` writes build/layout/), and png.py for their pictures |
| crossings/ | the configuration of the crossing corners that `make crossings` runs outside CI |
| model/ | the configuration of the model bench that `make model` runs outside CI |
| start/ | the configuration of the lo bench with the bias's third cut that `make start` runs outside CI |
| spice/ | the top level, the transformer model, and the bias's third cut, which is not yet in the macro |
| benches/ | ngspice decks and the shared bench loads (fixture.spice) |
| rtl/ | the real-number model, its testbench, the sweep that prints its code table, and the typical parameter file (generated by `make model CORNER=tt_27C_1v20`) |
| warpi/ | measurement code: figures, trim procedure, phase-noise estimate, the model bench, the datasheet and its plots |
| tests/ | unit tests, test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the locked limits, the macro's configuration, one configuration per drawn cell, and the pending list |
| doc/ | design review table, design notes, the generated datasheet and its plots |
