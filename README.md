# Warpi

Warpi is a 60 GHz local-oscillator hard macro for a 57 to 64 GHz short-range transceiver on IHP
SG13G2. It runs from one 1.14 to 1.26 V supply over 0 to 85 C. The core is a differential
transformer-coupled pi-network oscillator built on npn13G2 HBTs, after "Transformer-coupled
pi-network differential CMOS oscillator circuit topology" (sections 2 and 3). A 5-bit
switched-capacitor bank trims it to 60.00 GHz in production, an emitter-follower buffer drives the
mixer's LO port, and a CML divide-by-2 gives the tester a 30 GHz output.

An amplitude loop in the bias block holds the core's collector swing near 0.35 V single-ended at
every code and corner by setting the core's tail current. The core, the bank and the bias are
drawn in Magic. Every macro bench simulates the core and bank extracted, and the bias is signed
off extracted in its own configuration. Some rows of the specification are still missed at the
corners (see the table and `signoff/pending`).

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
| iref | input | 100 uA reference current sunk into the macro, pin near 0.4 V |
| en | input | CMOS level, high enables the core, buffer and divider |
| code4 ... code0 | input | CMOS trim code, code4 is the MSB, code 0 is the highest frequency |
| lo_p, lo_n | output | LO to the mixer, emitter followers |
| div_p, div_n | output | f0/2 to the tester, open collector with 150 ohm on-chip pull-ups |

## Results

The figures below come from the `make check` run that `.ci/run` made on a clean clone of commit
8dbc323 (69 minutes on 8 cores, 527 CPU minutes, exit 0), before the top level's estimated wire
loads went in, L1 moved from 32.7 to 31.85 pH and the divider was reworked. With all three, one
range run at tt_27C_1v20 and ss_0C_1v14 (`signoff sim signoff/warpi.toml range`, extracted core
and bank) gave 63.70, 59.03 and 55.70 GHz at codes 0, 16 and 31 at tt_27C_1v20 and 61.64 GHz at
code 0 at ss_0C_1v14. Code 31 at ff_85C_1v26 gave 58.28 GHz before the divider's rework, which
lowered the other corners by 0.07 to 0.16 GHz. So the range rows and centre_typical still hold;
the other rows were not rerun with these changes before this was written. The lo bench now also takes peak Vce from
its run with en high from the start, which gave 1.99 V at ff_85C_1v26, code 0 (one run). The core and the bank are simulated extracted (capacitance only) in every macro bench;
the bias, buffer and divider are schematics there, and the drawn bias is judged extracted in its
own configuration. The lo and loop rows take the worse of codes 0 and 31. "met" and "missed" are
against the specification's limit.

| Row | Limit | tt_27C_1v20 | ss_0C_1v14 | ff_85C_1v26 |
| --- | --- | --- | --- | --- |
| range_top | at least 61.5 GHz | 64.06 met | 61.85 met | 66.21 met |
| range_bottom | at most 58.5 GHz | 55.73 met | 53.26 met | 58.31 met |
| centre_typical | 59 to 61 GHz at tt | 59.19 met |  |  |
| trim_error | within 200 MHz | +16.06 met | +175.6 met | +30.81 met |
| trim_error_mismatch | within 200 MHz, 5 samples at tt | -120.8 to +135.6 met |  |  |
| phase_noise | at most -84 dBc/Hz (estimate) | -85.24 met | -86.16 met | -84.14 met |
| phase_noise_stretch | at most -90 dBc/Hz at tt, stretch | -85.24 missed |  |  |
| startup | at most 3 ns | 1.109 to 1.356 met | 1.694 to 2.638 met | 0.892 to 0.982 met |
| lo_swing | at least 400 mV | 532.8 to 570.6 met | 451.3 to 457.1 met | 602.0 to 657.6 met |
| vce_peak | at most 1.5 V at ff |  |  | 1.625 to 1.733 missed |
| power | at most 32 mW at tt | 23.05 to 27.61 met |  |  |
| divides | 1.995 to 2.005 | 2.000 met | 1.999 to 2.000 met | 2.000 met |
| bias_startup | at most 20 ns | 17.80 to 17.86 met | 18.68 to 18.72 met | 16.87 to 16.95 met |
| amplitude_loop_stability | at most 20 % | 10.10 to 10.72 met | 10.53 to 11.68 met | 11.42 to 12.17 met |
| common_mode_decays | below 1 (own row) | 0.0017 met | 3.1e-06 met | 0.0014 met |
| model_agreement | at most 0.3 % | not built | not built | not built |
| drift_stretch | within 300 MHz, stretch | not built | | |

Trim at ss_0C_1v14 has the least margin. Its first step, from the typical code table scaled by
the code-16 reading, went to code 4, and its one move to code 5 (60.18 GHz), while code 6 would
have been nearer. The model's code slope, once it exists, is meant to give that first step.
The same trim in five fixed-seed mismatch samples, run once outside CI (the trim half of
`make mismatch`), lands within -19.35 to +173.46 MHz at ss_0C_1v14 and -93.57 to +38.48 MHz at
ff_85C_1v26 (extracted core and bank; the design notes, Mismatch, hold the runs).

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

The project needs `signoff`, the sign-off command of this machine, with ngspice, xschem and the
IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on `signoff/pending`.

| Command | What it does |
| --- | --- |
| `make sim CORNER=ss_0C_1v14` | builds the netlists and layouts, runs the trim procedure at that corner, then the lo bench at the code it found |
| `make check` | netlists every schematic, draws the drawn cells, runs the unit tests, then `signoff run` on each configuration in signoff/, on three cores fewer than the machine has (the phase-noise bench runs two ngspice at each of its corners) |
| `make trim CORNER=ff_85C_1v26` | the production trim procedure on transistors, after the netlists and layouts |
| `make bench BENCH=range CORNER=tt_27C_1v20` | one bench at one corner while designing, after the netlists and layouts |
| `make layout` | draws the core, bank and bias into build/layout/ |
| `make -j4 crossings` | each block's shortest bench at the five crossing corners, and the lo bench at the four hardest corner and code pairs, outside CI |
| `make power-up` | the supply ramping from 0 to 1.26 V in 20 ns with en tied to it, at ff_85C_1v26 code 0, outside CI |
| `make mismatch` | the lo bench at codes 0 and 31 and the trim, five fixed-seed mismatch samples at ss_0C_1v14 and ff_85C_1v26, outside CI, five runs at a time |
| `make -j4 amplitude` | the lo bench's core figures at codes 0, 8, 16, 24 and 31 at three corners, outside CI |
| `make test` | the unit tests of the measurement code |

CORNER defaults to tt_27C_1v20. `.ci/run` installs what the tests import, prints
`signoff/pending` and calls `make check`.

## Benches

| Bench | Deck | Figures |
| --- | --- | --- |
| lo | whole macro, noise-seeded: a settled run with en high from the start, then a run from an en edge at 0.1 ns, 6 ns each at 0.2 ps | t90_ns (against the settled swing), swing_mv (settled), vce_peak_v (the higher of both runs, with each run's own), settle_ns (the later of both runs, each from its start), drift_mhz of the settled run, power_mw, divide_ratio, and the design review's figures: each collector's amplitude, the emitter's DC level, the tail current, the buffer transfer, vtail, en_buf's sag |
| range | codes 0, 16 and 31 enabled from the start with a small kick, 6.1 ns at 0.1 ps, read from 4 ns once the amplitude loop has settled | f_code0_ghz, f_code16_ghz, f_code31_ghz, drift_mhz (the frequency's change between the last two 50-period windows, each code's and the worst, own row range_drift), step_near_60ghz_mhz |
| trim | `python3 -m warpi.trim`, the tester's procedure on the whole macro, each reading 60 divided periods from 4 ns, enabled from the start, about 6.5 ns at 0.1 ps | error_mhz, code, first_step_code, drift_mhz (each reading's and the worst, own row trim_drift), cpu_s (its ngspice runs' CPU time) |
| loop | whole macro enabled from the start, IREF stepped by 10 % at 7 ns, 12 ns at 0.2 ps | overshoot_pct of the collector envelope, the levels before and after, drift_mhz after the step |
| transformer | the transformer model alone, AC at 60 GHz | q_l1, q_l2 at the corner's temperature |
| phase_noise | `python3 -m warpi.phase_noise`, ISF from charge injection at 16 phases from 4 ns, enabled from the start, 17 runs two at a time, with .noise | pn_1mhz_dbc (an estimate), drift_mhz of the reference run (own row phase_noise_drift), cpu_s |
| bias | bias with the core and transformer, supply and IREF together and IREF 10 ns late | t_start_ns, vdd_minus_vbb_v, v_iref_v |
| common_mode | enabled from the start, equal 10 fC kick at both collectors at 0.1 ns, differential mode held at rest, so the loop holds the tail at its largest; refused while vtail still moves before the kick | cm_ratio, vtail_v, vtail_kick_v |
| divider | the divider with the macro's bias, a 60 GHz source, pads attached and open | divide_ratio, t90_ns, supply_ma, off_current_ua |
| buffer | the buffer alone into the mixer load | swing_mv, pulldown_min_ma, cin_ff |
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
| spice/ | the top level and the transformer model |
| benches/ | ngspice decks and the shared bench loads (fixture.spice) |
| warpi/ | measurement code: crossings, figures, trim procedure, phase-noise estimate |
| tests/ | unit tests, test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the locked limits, the macro's configuration, one configuration per drawn cell, and the pending list |
| doc/ | design review table and design notes |
