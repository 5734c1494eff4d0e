# Warpi

Warpi is a 60 GHz local-oscillator hard macro for a 57 to 64 GHz short-range transceiver on IHP
SG13G2. It runs from one 1.14 to 1.26 V supply over 0 to 85 C. The core is a differential
transformer-coupled pi-network oscillator built on npn13G2 HBTs, after "Transformer-coupled
pi-network differential CMOS oscillator circuit topology" (sections 2 and 3). A 5-bit
switched-capacitor bank trims it to 60.00 GHz in production, an emitter-follower buffer drives the
mixer's LO port, and a CML divide-by-2 gives the tester a 30 GHz output.

An amplitude loop in the bias block holds the core's collector swing near 0.35 V single-ended at
every code and corner by setting the core's tail current. The core and the bank are drawn in
Magic and every macro bench simulates them extracted; the bias block is being drawn. Some rows of
the specification are still missed at the corners (see the table and `signoff/pending`).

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
CI_COMMIT. The core and the bank are simulated extracted (capacitance only) in every macro bench;
the bias, buffer and divider are schematics there, and the drawn bias is judged extracted in its
own configuration. The lo and loop rows take the worse of codes 0 and 31. "met" and "missed" are
against the specification's limit.

RESULTS_TABLE

The drawn cells, each signed off in its own configuration (DRC, LVS and one row on the extracted
cell, at the three corners):

CELLS_TABLE

The first trim step at every corner uses a code slope from the typical range run on the extracted
core and bank, because the model that should supply it is not built. The divider and buffer decks
are design benches that no row uses, so the sign-off run leaves them out;
`make bench BENCH=divider CORNER=...` runs them. The crossings of the specification's ranges, the
amplitude table and the mismatch runs are make targets outside CI; what of them has been run is
in `signoff/pending` and the design notes.

## Use

The project needs `signoff`, the sign-off command of this machine, with ngspice, xschem and the
IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on `signoff/pending`.

| Command | What it does |
| --- | --- |
| `make sim CORNER=ss_0C_1v14` | runs the trim procedure at that corner, then the lo bench at the code it found |
| `make check` | netlists every schematic, draws the drawn cells, runs the unit tests, then `signoff run` on each configuration in signoff/ |
| `make trim CORNER=ff_85C_1v26` | the production trim procedure on transistors |
| `make bench BENCH=range CORNER=tt_27C_1v20` | one bench at one corner while designing |
| `make layout` | draws the core, bank and bias into build/layout/ |
| `make -j4 crossings` | each block's shortest bench at the five crossing corners, outside CI |
| `make test` | the unit tests of the measurement code |

CORNER defaults to tt_27C_1v20. `.ci/run` installs what the tests import, prints
`signoff/pending` and calls `make check`.

## Benches

| Bench | Deck | Figures |
| --- | --- | --- |
| lo | whole macro, noise-seeded: a settled run with en high from the start, then a run from en, 6 ns each at 0.2 ps | t90_ns (against the settled swing), swing_mv (settled), vce_peak_v, power_mw, divide_ratio, and the design review's figures: each collector's amplitude, the emitter's DC level, the tail current, the buffer transfer, vtail, en_buf's sag |
| range | codes 0, 16 and 31 from a small kick, 3 ns at 0.1 ps | f_code0_ghz, f_code16_ghz, f_code31_ghz, step_near_60ghz_mhz |
| trim | `python3 -m warpi.trim`, the tester's procedure on the whole macro | error_mhz, code, first_step_code |
| loop | whole macro enabled from the start, IREF stepped by 10 % at 7 ns, 12 ns at 0.2 ps | overshoot_pct of the collector envelope, the levels before and after |
| transformer | the transformer model alone, AC at 60 GHz | q_l1, q_l2 at the corner's temperature |
| phase_noise | `python3 -m warpi.phase_noise`, ISF from charge injection at 16 phases with .noise | pn_1mhz_dbc (an estimate) |
| bias | bias with the core and transformer, supply and IREF together and IREF 10 ns late | t_start_ns, vdd_minus_vbb_v, v_iref_v |
| common_mode | equal 10 fC kick at both collectors, differential mode held at rest, so the loop holds the tail at its largest | cm_ratio, vtail_v |
| divider | the divider with the macro's bias, a 60 GHz source, pads attached and open | divide_ratio, t90_ns, supply_ma, off_current_ua |
| buffer | the buffer alone into the mixer load | swing_mv, pulldown_min_ma, cin_ff |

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
