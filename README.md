# BAW-loaded 2.45 GHz differential LNA on IHP SG13G2

This is hard IP for the receive path of a low-power 2.4 GHz sensor-node radio: a fully
differential low-noise amplifier on 1.2 V sg13_lv devices whose load carries an off-chip BAW
resonator. The resonator's capacitively pulled parallel resonance makes the passband, and
its low impedance below that, down towards its series resonance (pulled to about 2410 MHz
by the bond wires), rejects the image 21.4 MHz below the channel before the mixer. A 5-bit
cap_cmim bank on static code pins tunes the passband, a feedback source follower drives the
mixer input (200 fF per side), and off-chip coils of Q 10 match the input to a 100 ohm
differential source.

The core (input stage, load, bank and followers) and the bias cell are drawn, and each is
signed off extracted in its own configuration. The rows of the whole IP are simulated on
the two extractions joined by `cells/lna_top.spice`. A Verilog-A model of the whole LNA with its resonator
(`model/lna_baw.va`) is fitted from transistor runs at each corner, and the specification's
IIP3 rows are judged on it.

## Block diagram

```
              vdd ──┬──────────────────┬─────────────────────────────────┐
         [active inductor]     [active inductor]                         │
         [+ R_L, CMFB trim]    [+ R_L, CMFB trim]                        │
                    │ x_p          x_n │   BAW off-chip (pads, bond wires)│
 g_p ─Lg─┤Cdc├─ M_in + cascode ────────┼── x_p ──┤BAW├── x_n             │
 g_n ─Lg─┤Cdc├─ M_in + cascode ────────┘   cross-coupled pair, 5-bit bank│
 s_p, s_n ─Ls─ gnd                             │                         │
                                    [feedback source followers] ── out_p, out_n (200 fF)
 CMFB: x_cm ── amplifier (vref) ── cmc ── trim gates
 lna_bias: ibias 50 uA ── vg, vcas, vref, vbp, vgf, vsink; trim servo from cmc to vg
```

| Block | File | Contents |
|---|---|---|
| lna_input | `cells/lna_input.spice` | DC blocks, gate bias, cascoded NMOS pair, CM sense, CMFB amplifier |
| lna_load | `cells/lna_load.spice` | PMOS active inductors, load resistors to VDD, degenerated CMFB trims, cross-coupled PMOS pair |
| lna_bank | `cells/lna_bank.spice` | 5-bit binary cap_cmim bank with NMOS switches, per-bit inverters and bias lines |
| lna_follower | `cells/lna_follower.spice` | AC-coupled feedback source followers |
| lna_bias | `cells/lna_bias.spice` | mirror from the 50 uA bench current, the replicas for every bias, the servo that holds the trim current through the pair bias, and the power-down clamps on `en` |
| lna_core | `cells/lna_core.spice` | the four core blocks with the CMFB and follower loops on pin pairs |
| lna_top | `cells/lna_top.spice` | core and bias, loop pin pairs joined |

## Ports of lna_top

| Port | Direction | Function |
|---|---|---|
| g_p, g_n | in | RF input after the off-chip gate coils, DC-blocked inside |
| s_p, s_n | inout | input device sources, to the off-chip degeneration coils |
| x_p, x_n | inout | load nodes, to the BAW through pads and bond wires |
| out_p, out_n | out | to the mixer input, DC level near 0.35 V |
| b0 to b4 | in | static tuning code, b4 the MSB, 0 V or VDD |
| en | in | static enable, VDD for normal operation, 0 V powers the IP down to leakage |
| ibias | in | 50 uA bench current |
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |

## Resonator and coils

The IP expects a BAW resonator with these Butterworth-Van Dyke values, joined to `x_p` and
`x_n` through a 1 nH bond wire (0.51 ohm) per terminal, with 100 fF of die pad per pin. The
series resonance is 3 MHz higher than in the first plan, because the drawn core's wiring
on the load nodes pulls the passband down (see `doc/design_notes.rst`).

| Parameter | Value |
|---|---|
| C0 | 0.40 pF |
| C1 | 18.0 fF |
| L1 | 239.8 nH |
| R1 | 3.65 ohm (Q 1000 at fs) |
| fs, unloaded | 2422.5 MHz at 27 C |
| fp, unloaded | 2476.4 MHz at 27 C |
| series resonance with the bond wires | 2410.2 MHz at 27 C |
| drift | -19 ppm/K |
| gate coils | 5.3 nH, Q 10 at 2.45 GHz |
| degeneration coils | 2.7 nH, Q 10 at 2.45 GHz |

## Layout

`layout/lna_core.py` draws the core with the kit's PCells, one device at a time, and
`make layout` writes `build/gds/lna_core.gds` (never committed). The input pair and its
cascodes are split into four units per side in an ABBAABBA row, each bank bit is one cell
with its units mirrored about its switch, the two halves and the two followers are
mirrored, and the load nodes run on one straight TopMetal2 track each.

![Drawn core, written by make layout-png from the GDS of make layout](doc/lna_core_layout.png)

The core is 197.4 um by 212.5 um. `signoff run signoff/lna_core.toml` gives an area of
41940 um² (`lna_core.area_um2`, the drawn shapes) and 716 fF of wiring capacitance in all
(`lna_core.wiring_fF`), of which 63 fF sits on each load node, against the 30 fF that the
schematic had estimated. It passes drc, lvs and pex, and `core_gain` holds at every corner
on the extracted netlist.

`layout/lna_bias.py` draws the bias cell, 57.8 um by 125 um, to be placed west of the core's
bank and follower, and `make layout` writes `build/gds/lna_bias.gds`. The PMOS sources on
vbp are one array of two mirrored rows with the bias diode among them, each source's units
placed so that its centroid is the middle of the array, and the ibias mirror is one row with
the reference diode split about the trim reference. Each bias line runs east in its own lane
past its decoupling cap to its pin, with its power-down clamp beside it.

| Pin | Metal | Edge | Box (um) |
|---|---|---|---|
| ibias | Metal3 | west | 0 to 1, 9.88 to 10.38 |
| en | Metal3 | west | 0 to 1, 88.35 to 88.85 |
| vg | Metal3 | east | 56.8 to 57.8, 44.75 to 45.25 |
| vcas | Metal3 | east | 56.8 to 57.8, 56.55 to 57.05 |
| vgf | Metal3 | east | 56.8 to 57.8, 68.35 to 68.85 |
| vsink | Metal3 | east | 56.8 to 57.8, 80.15 to 80.65 |
| cmc | Metal3 | east | 56.8 to 57.8, 96.63 to 97.13 |
| vref | Metal3 | east | 56.8 to 57.8, 104.35 to 104.85 |
| vbp | Metal3 | east | 56.8 to 57.8, 119.15 to 119.65 |
| vdd | Metal4 | north | strap 0 to 57.8, 122.6 to 125 |
| vss | Metal4 | south | strap 0 to 57.8, 0 to 2.4 |

`signoff run signoff/lna_bias.toml` passes drc, lvs and pex with 366 fF of wiring
capacitance (`lna_bias.wiring_fF`), 2.4 fF of it on `cmc`. Its row `bias_sink_current`
(bench `bias`, the cell alone) holds a bench copy of one follower sink finger between 57
and 92 uA, and the extracted cell reads 64.2 to 82.8 uA over the four corners.

### Macro

`layout/lna_top.py` places the core and the bias cell in one macro, lna_top, and `make layout`
writes `build/gds/lna_top.gds` beside the cells' own GDS. The bias cell sits west of the bank
and the followers. Its lines run in Metal2 lanes between the two cells and reach the core's
pins from above, so the core itself is unchanged. The follower loops close on short Metal3
bars at the core's north edge, and `cmc` joins the CMFB output, the load's trim gates and the
bias cell's servo. Two rings carry the supplies, vss outside and vdd inside, on TopMetal2 but
for TopMetal1 along the north edge, where the load nodes leave on TopMetal2. The rings are
tied to both ends of the core's Metal4 supply lanes and to the bias cell's straps.

![Drawn macro, written by make layout-png from the GDS of make layout](doc/lna_top_layout.png)

The macro is 225.9 um by 240.0 um, 54207 um² against the 65000 um² that it may take. Every
port is a pin on the edge, given here from the macro's lower left corner:

| Port | Metal | Edge | Pin centre (um) | Width (um) |
|---|---|---|---|---|
| g_p, g_n | TopMetal1 | south | x 20.0, 211.6 | 4 |
| s_p, s_n | TopMetal1 | south | x 78.1, 153.5 | 3 |
| vdd | TopMetal1 | south | x 115.8 | 4 |
| vss | TopMetal2 | outer ring, every edge | | 4 |
| x_p, x_n | TopMetal2 | north | x 106.6, 125.0 | 2 |
| out_p, out_n | Metal4 | east | y 228.3, 226.1 | 1 |
| b0 to b4 | Metal3 | west | y 224.7 down to 221.1, 0.9 apart | 0.5 |
| en | Metal3 | west | y 184.1 | 0.5 |
| ibias | Metal3 | west | y 105.6 | 0.5 |

`make abstract` writes the LEF abstract `build/lef/lna_top.lef` from the GDS with Magic. Each
pin carries the direction of the ports table above and a use: ANALOG for the RF pins and for
`ibias`, SIGNAL for the code bits and `en`, POWER for vdd and GROUND for vss.
`tests/test_abstract.py` reads the abstract back with OpenROAD and checks every pin and the
macro's size against the schematic and the GDS.

`signoff run signoff/lna_top.toml` checks the macro as one flat extraction. Beside drc, lvs,
pex and the abstract (its size, its 17 pins and every piece of metal under a pin or an
obstruction), its rows hold the gain (`top_gain`) and the wiring that the macro adds to the
nets it joins (`bench/wiring.py` sums every extracted capacitor on a net). The wiring rows
allow 10 fF on each load node and 50 fF on `cmc` over the cells' own extractions (63.19 fF on
x_p and 63.57 fF on x_n in the core, 19.20 fF on cmc_o, cmc_i and the bias cell's cmc
together), and they read the same at every corner. The macro adds 5.2 fF to x_p, 4.8 fF to
x_n and 19.0 fF to cmc. Its figures are in the results table below.

## Results

<!-- results table, written by tools/results_table.py -->

Figures of `.ci/run` (`signoff run` on signoff/baw_lna.toml, signoff/lna_core.toml, signoff/lna_bias.toml and signoff/lna_top.toml) on a clean clone of commit fb6e64c, 2026-12-21; a mismatch row shows its worst of 30 samples, and the last column names the netlist that each figure was simulated on (a model row's figure comes from the Verilog-A model fitted on that netlist).

| Row | Limit | Unit | tt | slow_cold | slow_hot | fast_cold | Netlist |
|---|---|---|---|---|---|---|---|
| gain | ≥ 15 | dB | 17.58 | 17.63 | 17.88 | 17.03 | extracted core and bias |
| noise_figure | ≤ 7.5 | dB | 4.945 | 4.22 | 5.781 | 3.998 | extracted core and bias |
| image_rejection | ≥ 12 | dB | 21.39 | 23.48 | 20.73 | 22.57 | extracted core and bias |
| tuning_range | ≥ 11 | MHz | 17.62 | 18.63 | 18.42 | 16.68 | extracted core and bias |
| tuning_low | ≤ 2450 | MHz | 2438.7 | 2440.6 | 2434.8 | 2443.2 | extracted core and bias |
| tuning_high | ≥ 2450 | MHz | 2456.3 | 2459.3 | 2453.3 | 2459.9 | extracted core and bias |
| s11 | ≤ -8 | dB | -26.07 | -22.2 | -17.68 | -26.52 | extracted core and bias |
| iip3 | ≥ -20 | dBm | -1.75 | -5.357 | -5.156 | -0.4486 | model fitted on extracted core and bias |
| iip3_stretch | ≥ -15 (stretch) | dBm | -1.75 | -5.357 | -5.156 | -0.4486 | model fitted on extracted core and bias |
| noise_figure_stretch | ≤ 6 (stretch) | dB | 4.945 | 4.22 | 5.781 | 3.998 | extracted core and bias |
| supply_power | ≤ 8 | mW | 4.42 |  |  |  | extracted core and bias |
| rollett_k | ≥ 1 |  | 63.25 | 101.3 | 54.46 | 75.73 | extracted core and bias |
| cmfb_phase_margin | ≥ 45 | deg | 70.29 | 83.44 | 74.88 | 67.99 | extracted core and bias |
| follower_phase_margin | ≥ 45 | deg | 90.6 | 85.07 | 91.84 | 88.82 | extracted core and bias |
| startup | ≤ 500 | ns | 245.7 | 399.1 | 341.1 | 181.7 | extracted core and bias |
| function_typical | ≥ 15 | dB | 17.57 |  |  |  | extracted core and bias |
| function | ≥ 15 | dB | 17.57 | 17.6 | 17.87 | 17.02 | extracted core and bias |
| gain_mismatch | ≥ 15 | dB | 17.49 |  |  |  | extracted core and bias |
| rejection_mismatch | ≥ 12 | dB | 21.3 |  |  |  | extracted core and bias |
| model_agreement | ≤ 1 | dB | 0.1113 | 0.1185 | 0.02785 | 0.2179 | model fitted on extracted core and bias |
| load_conductance | ≥ 0 | mS | 1.2 | 0.9574 | 1.167 | 1.211 | extracted core and bias |
| cmfb_headroom | ≥ 0.1 | V | 0.487 | 0.318 | 0.3169 | 0.6565 | extracted core and bias |
| active_inductor_current | ≥ 100 and ≤ 250 | uA | 156.1 | 161.7 | 161.5 | 150.6 | extracted core and bias |
| active_inductor_match | ≥ -15 and ≤ 15 | % | -4.1 | 8.962 | 5.704 | -13.55 | extracted core and bias |
| trim_current | ≥ 50 | uA | 75.73 | 74.62 | 76.85 | 75.01 | extracted core and bias |
| trim_saturation | ≥ 0.1 | V | 0.2379 | 0.3661 | 0.2416 | 0.2456 | extracted core and bias |
| follower_current | ≥ 400 and ≤ 850 | uA | 597.5 | 503.9 | 539 | 669.8 | extracted core and bias |
| follower_bias_match | ≤ 1 | % | 0 | 0.0003969 | 0 | 0 | extracted core and bias |
| tran_ac_agreement | ≤ 0.3 | dB | 0.008623 | 0.02121 | 0.008758 | 0.01064 | extracted core and bias |
| off_current | ≤ 1 | uA | 0.01872 | 0.0005983 | 0.03785 | 0.03169 | extracted core and bias |
| wakeup | ≤ 1000 | ns | 198.4 | 249.1 | 211.1 | 194.2 | extracted core and bias |
| wakeup_settled | ≤ 0.05 | dB | 0.0001023 | 0.002527 | 0.0009519 | 0.0009527 | extracted core and bias |
| wakeup_ac_agreement | ≤ 0.1 | dB | 1.085e-05 | 0.0003411 | 0.0005365 | 0.0001153 | extracted core and bias |
| core_gain | ≥ 15 | dB | 17.58 | 17.63 | 17.88 | 17.03 | extracted core |
| bias_sink_current | ≥ 57 and ≤ 92 | uA | 73.79 | 64.24 | 67.26 | 82.83 | extracted bias |
| top_gain | ≥ 15 | dB | 17.61 | 17.9 | 18.17 | 17.09 | extracted macro |
| load_wiring_p | ≤ 73.19 | fF | 68.36 | 68.36 | 68.36 | 68.36 | extracted macro |
| load_wiring_n | ≤ 73.57 | fF | 68.39 | 68.39 | 68.39 | 68.39 | extracted macro |
| cmfb_wiring | ≤ 69.2 | fF | 38.18 | 38.18 | 38.18 | 38.18 | extracted macro |

<!-- end of results table -->

The rows of `signoff/baw_lna.toml` are simulated on the extracted lna_core and lna_bias,
joined by `cells/lna_top.spice`. signoff's own tables call that netlist "configured", so the
netlist column above names it from the configuration's cells instead. The IIP3 rows are judged on
the Verilog-A model (the `model` bench), fitted on the same netlist. Beside it, a two-tone transient of the extracted core at tt
(`make twotone`, run on 2026-12-21 outside CI, tones 400 kHz apart around centre) read
an IIP3 of -1.59 dBm at -35 dBm a tone and -1.92 dBm at -29 dBm, with the products
rising 3.11 dB per dB. The model bench read -1.87 and -1.88 dBm at the same levels at tt
(`signoff sim signoff/baw_lna.toml model --corner tt`, 2026-12-21).

## Running it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and the
`signoff` command, which is the project's sign-off tool. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails is on the
pending list. `make setup` makes a virtual environment in `build/venv` with numpy,
scikit-rf and pytest from PyPI, and `make plots` adds matplotlib to it.

| Command | What it does |
|---|---|
| `make typical` | set-up, then every bench at the typical corner through `signoff sim`, in one `signoff sim` call that shares the machine's cores (`CORES=N` to limit it), with its table in `build/signoff/baw_lna.typical/spec/table.md`, and last one table of every figure at tt in the form of the results table |
| `make test` | set-up, the gm/ID tables, the measurement tests (pytest), the layout, and `signoff run` on each configuration in `signoff/` |
| `make model` | the Verilog-A model compiled by OpenVAF, `build/model/lna_baw.osdi`, which every simulation loads |
| `make layout` | the drawn core, bias cell and macro, `build/gds/lna_core.gds`, `lna_bias.gds` and `lna_top.gds`, from their scripts in `layout/` |
| `make layout-png` | the pictures of the drawn core and macro, `doc/lna_core_layout.png` and `doc/lna_top_layout.png`, from the GDS |
| `make abstract` | the macro's LEF abstract, `build/lef/lna_top.lef`, written by Magic from the GDS before `make pytest` runs the tests |
| `make gmid` | the gm/ID tables under `build/gmid/` that the sizes come from, one corner a run |
| `make crossings` | each block's shortest bench at the crossing corners, outside CI; the record is `doc/crossings.rst` |
| `make twotone` | the two-tone IIP3 record of the extracted core at tt, at two levels 6 dB apart with the slope of the products, about four hours of CPU, outside CI |
| `make touchstone` | the four-port S-parameters at tt and the centre code, `build/touchstone/baw_lna_tt_codeN.s4p`, outside CI |
| `make centre-temp` | the `ac` bench at -40, 0, 27, 55 and 85 C at each process and supply of the sign-off set, and the datasheet's table of the centre code over temperature from it (`tools/centre_table.py`), outside CI |
| `make plots` | the datasheet's curves, `doc/lna_*.png`, from the tuning bench at the four corners, the NF curve and the model bench at tt, outside CI |

`signoff/baw_lna.toml` signs off the whole IP on the extractions of the core and the bias
cell, `signoff/lna_core.toml` the drawn core alone, `signoff/lna_bias.toml` the drawn bias
cell alone and `signoff/lna_top.toml` the drawn macro as one flat extraction. Block benches,
the gm/ID tables, the crossings and long records run through
`signoff sim` on `bench/design.toml`, which includes the sign-off configuration and adds
the crossing corners (fast_hot_low, sf, fs, slow_bcs, fast_wcs). While designing, one bench
at one corner is run with `signoff sim signoff/baw_lna.toml BENCH --corner tt`.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| ac | command `bench/ac.py` | centre search over the 32 codes, gain, rejection, tuning span and ends; notch, load impedance, bias currents, margins and `cmc` for the record (currents of the extracted core and of the CM reference replica from bench copies of their devices); in `signoff/lna_core.toml` and `signoff/lna_top.toml` too, on their own cells |
| noise | command `bench/noise.py` | NF at centre and each device group's share of the noise factor |
| sparam | command `bench/sparam.py` | S11dd at centre and the least Rollett K from 0.1 to 10 GHz, through scikit-rf; follower bias for the record |
| loops | deck `bench/loops.sp` | CMFB and follower phase margins from Tian probes, least load-node conductance without the resonator, CMFB output headroom |
| power | deck `bench/power.sp` | supply power from a transient |
| startup | deck `bench/startup.sp` | settling of every bias and common-mode level after a supply ramp |
| powerdown | deck `bench/powerdown.sp` | VDD current with `en` at 0 V, the worse of codes 0 and 31, with `ibias` off and left on |
| wakeup | deck `bench/wakeup.sp` | its own centre search, then the time from `en` rising to centre gain within 0.5 dB of its settled value |
| stress | command `bench/stress.py`, design runs only | largest terminal voltages of the bank switches, the followers and the sinks at the largest in-band test level |
| tran | command `bench/tran.py` | whole-circuit transient with a tone at centre, gain from the output spectrum |
| bias | deck `bench/bias.sp`, in `signoff/lna_bias.toml` | the bias cell alone with `cmc` held, the current of a bench copy of one follower sink finger on `vsink` |
| wiring | command `bench/wiring.py`, in `signoff/lna_top.toml` | capacitance on `x_p`, `x_n` and `cmc` in the macro's flat extraction |
| model | command `bench/model.py` | the model's parameters from the core without its resonator, the follower and bank blocks, the noise bench and the compression levels up to the end of the cubic's weak range at the same corner; then the model's two-tone IIP3 at two levels with the slope, its centre gain against the core's (`gain_error_db`) and its NF beside the transistors' |
| compression | command `bench/compression.py`, design runs only (the model bench runs its lower levels at every corner) | one tone at centre stepped through the level with the resonator replaced by its centre impedance; cubic from the complex change of gain, the gain-only cubic beside it, P1dB, the follower's own P1dB and the levels at which the follower and the sink leave saturation |
| twotone | command `bench/twotone.py`, design runs only | two-tone IIP3 of the transistor circuit at two levels 6 dB apart, with the slope of the products |
| tuning | command `bench/tuning.py`, design runs only | gain of every code over the search band and each code's peak, as data files for the datasheet |
| noise_curve | command `bench/noise_curve.py`, design runs only | NF from `.noise` over centre ±15 MHz at the centre code, as a data file |
| touchstone | command `bench/touchstone.py`, design runs only | the four-port Touchstone file at the centre code, with its S11 and least K read back |

The bench surroundings (BVD resonator with bond wires and pads, Q 10 coils, noiseless
100 ohm source, 200 fF mixer load, code bits through 10 kohm, DC-blocked S-parameter
ports) are in `bench/env/`. The measurement code is the `lnameas` package with its tests in
`tests/`.

## Documents

- `doc/datasheet.rst`: the datasheet for integrators, with pins, the resonator and coils, results, the centre code over temperature, curves, the layout and its abstract, S-parameters and the changes from the 0.13 um design
- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them
- `doc/design_notes.rst`: design failures met while building, with cause and fix
- `doc/crossings.rst`: the crossing corners, with their figures and the device voltages
