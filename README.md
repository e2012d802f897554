# pin_conveyor

A current-input analog pin channel for a microcontroller, as a SKY130 hard macro. It
holds the selected one of four ESD-protected pads at Y = 0.9 V and hands the pad current,
inverted, to an on-chip 15 kΩ load referred to mid-rail, which the ADC reads:
V(Z) − VMID = 15 kΩ · I(PAD), ±0.3 V for ±20 µA, with INL within 0.5% of full scale. Its
core is a negative second-generation current conveyor (CCII−) with the offset
compensation of Awad and Soliman ("New CMOS Realization of the CCII−", section III-B): a
high-gain loop drives the gate of the input mirror's diode device so that the input
pair's drains track at every X current. The selected pad is sensed by Kelvin connection:
its current flows through the force tap and switch into XF, and the conveyor's sense
input XS reads the pad through RS and a sense switch that carry no current, so the X
loop holds the pad itself at Y. Supply 1.62–1.98 V, −40 to 85 °C, a power-down pin and
READY.

```
           pad_esd ×4              mux4_tg                     ccii             zload
PAD0..3 ─[D↑ D↓]─┬─ RF ─ F0..3 ─[force ×4]─┬─ XF ───────────┐  ┌──────────┐ Z ─[15k]─ VMID
                 │              L, CFF ═══╪═ (XF to XS)    └──│ XF       │
                 └─ RS ─ S0..3 ─[sense ×4]─┴─ XS ──────────────│ XS       │
Y (0.9 V) ─────────────────────────────────────────────────────│ Y        │
                                                 VA VB ◄───────│ class-AB │
                                                ┌────────┐ VC ►│ FCS      │
                                                │ccii_oc │     └──────────┘
                                                └────────┘        ▲ IBCC ▲ IBOC
CLK PD SEL1:0 ──[ seq ]── ENF0..3 ENS0..3 ENL ENA READY     [ bias ]─────┴──────┘ (ENA)
```

Macro ports (`pin_conveyor`, spice/pin_conveyor.spice): `PAD0 PAD1 PAD2 PAD3 Y VMID Z
CLK PD SEL0 SEL1 READY VDD VSS`. PD high = power-down. **PD must be held high until VDD
has reached 1.62 V**: the sequencer has no power-on reset of its own. READY high = Z
valid after a wake-up; it falls at once when SEL changes and returns N_READY clocks after
the new pad is connected. After a SEL change READY can rise before Z is within 0.5 % of
its final value: at ss, at the fast end of the clock tolerance, on a change between pads
at opposite ends of the range. Y, VMID and CLK (10 MHz ± 10 %) come from the chip.

## Results

CI made these figures: `.ci/run` on a clean clone of commit 5b8bf47 with an empty HOME,
2026-12-26, 24.0 min (1440 s) on the 8-core machine, exit 0. A second clean-clone run on
99eb4bd (documents and the plot script changed) gave the same figures to the last digit
in 26.4 min (1583 s), over the 25-minute aim: the wake runs at −20 µA start late in the
sign-off run's queue and end it (signoff/pending). Its verdicts: SIGNOFF PASS
for the three drawn blocks' configurations, and SIGNOFF OPEN for the whole macro, whose
one failing row (active_current_ff, a project row) is listed in signoff/pending, so the
macro is not signed off. The conveyor core (ccii, ccii_oc and bias) is simulated as
extracted from its layout, capacitance only. The pad cells, the mux, the Z load and the
networks of the analog top (CFF and the X-loop zero) are simulated from their schematics,
and the sequencer from the routed netlist that the OpenROAD flow writes (doc/flow.rst).
"Worst" is taken over the corners that the row names (tt 1.8 V 27 °C; ss 1.62 V −40 °C,
high R and C; ff 1.98 V 85 °C, low R and C) and over the row's `at` values. Since that
run only the documents, the datasheet's plots, the plot script (doc/plots.py, which now
leaves out the crossing rows' points of a run, with its test) and the pending list
changed.

The specification's rows:

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| inl | ≤ 0.5 % of 40 µA | 0.0400 % | ss | met |
| z_offset (85 °C, off pads at 0 and VDD) | ±100 nA | −12.8 nA | ss | met |
| z_offset_mismatch (30 samples at tt, mean ∓ 3σ) | ±400 nA | −268.5 and +289.2 nA | tt | met |
| xy_offset | ≤ 1 mV | 0.422 mV | ss | met |
| bandwidth (10 pF, −20/0/+20 µA) | ≥ 5 MHz | 6.36 MHz | ss | met |
| wakeup (+20 µA, slow end of the clock) | ≤ 5 µs | 4.58 µs (READY at 5.63 µs) | ss | met |
| pd_current (CLK running) | ≤ 1 µA | 0.0817 µA | ff 85 °C | met |
| active_current | ≤ 250 µA | 180.9 µA | tt | met |
| function_tt (whole macro) | ≤ 1 % | 0.254 % | tt | met |
| function | ≤ 1 % | 0.479 % | ss | met |
| x_loop_pm (0, 2, 10 pF; voltage- and current-fed pad, pairs open with L closed) | ≥ 45° | 68.6° | ss, 10 pF | met |
| oc_loop_pm (same variants) | ≥ 45° | 100.9° | ff, 10 pF | met |
| bias_startup | ≤ 2 µs | 0.385 µs | ss | met |
| model_gain (model against transistors) | ≤ 0.5 % | 0.0785 % | ss | met |
| seq_bench (Icarus, routed netlist) | 0 failures | 0 | — | met |
| seq_reset | 0 unknown outputs | 0 | — | met |
| seq_slack (slow and fast, 5 % derate) | ≥ 0 ns | 0.127 ns (fast hold) | — | met |
| seq_route | 0 violations | 0 | — | met |
| pad_voltage_error (reported) | — | 0.424 mV | ss | reported |
| gain_error_mismatch (stretch) | ≤ 1 % | 0.263 % | tt, 30 samples | met |
| thd (stretch, model) | ≤ −66 dBc | −68.6 dBc | ss | met |

The project's rows, in the same run:

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| gain_error | ≤ 1 % | 0.332 % | ss | met |
| headroom (ss, −40 and 85 °C) | ≥ 50 mV | 53.8 mV | ss −40 °C | met |
| pad_voltage (Kelvin sense) | ≤ 1 mV | 0.424 mV | ss | met |
| x_loop_margin (ss and ff at −40/85 °C and 1.62/1.98 V; 0, 2, 10 pF) | ≥ 50° | 66.5° | ff −40 °C 1.62 V, 10 pF | met |
| x_loop_margin_tt (−40 and 85 °C) | ≥ 50° | 67.5° | tt −40 °C, 10 pF | met |
| oc_loop_margin (as x_loop_margin) | ≥ 50° | 99.8° | ff −40 °C 1.98 V, 10 pF | met |
| oc_loop_margin_tt | ≥ 50° | 102.4° | tt −40 °C, 2 pF | met |
| bandwidth_margin (10 pF, the same crossings) | ≥ 6 MHz | 6.36 MHz | ss −40 °C 1.62 V | met |
| bandwidth_margin_tt | ≥ 6 MHz | 10.5 MHz | tt −40 °C | met |
| transfer_peak (10 pF, the same crossings) | ≤ 1 dB | 0.82 dB | ff −40 °C 1.62 V | met |
| settling (±20 µA step, 0.5 %) | ≤ 1 µs | none, because 1 µs after a step toward −20 µA I(Z) is still outside 0.5 % of its settled value (the step deck with the +20 µA level held 10 µs) | ss | unmet and listed in signoff/pending (signoff prints it met, from a final value read before I(Z) has settled) |
| rail_pull (±40 µA, pad pulled to VDD and then to VSS, −20 µA read after the release from VSS) | ≤ 1 % | 0.991 % | ss | met after a release from VSS; after a release from VDD (the deck with its pulls swapped) it fails at tt, ss and ff, listed in signoff/pending |
| wakeup_neg (−20 µA, slow end of the clock) | ≤ 5 µs | none at ss, where the figure rests on a final value that must be read from a settled record | ss | met |
| active_current_margin | ≤ 200 µA at tt | 180.9 µA | tt | met |
| active_current_ff | ≤ 250 µA at ff | 272.8 µA | ff | unmet, listed in signoff/pending |

The drawn blocks' own configurations, in the same run (DRC in KLayout and Magic, LVS in
Magic and netgen, each row on the extracted block):

| configuration | row | limit | worst figure | DRC, LVS | verdict |
|---|---|---|---|---|---|
| signoff/ccii.toml | z_output_resistance | ≥ 15 MΩ | 16.0 MΩ (ff) | clean, match | SIGNOFF PASS |
| signoff/ccii_oc.toml | oc_current | ≤ 20 µA | 2.58 µA (ff) | clean, match | SIGNOFF PASS |
| signoff/ccii_oc.toml | oc_gain (stretch, least gain) | ≥ 60 dB | 30.3 dB (ss) | | unmet, listed in signoff/pending |
| signoff/bias.toml | bias_current | 5.5–17 µA | 6.71 to 14.9 µA | clean, match | SIGNOFF PASS |

Figures printed beside the rows, from the same run:

| figure | value | where |
|---|---|---|
| rx_pad_ohm, slope of V(PAD) against I(PAD) | 11.9 Ω (6.36 at tt, 4.47 at ff) | ss |
| Z window, vz_min to vz_max over ±20 µA | 0.480 to 1.140 V | ss |
| READY after PD falls, fast and slow end of the clock | 4.61 and 5.57 to 5.63 µs | tt, ss, ff |
| SEL change to READY (main) | 2.83 µs | tt, ss |
| pad current at a connect (main, connect_ua) | 175 to 378 µA for under 200 ns | ss to ff |
| main, ngspice's analysis time a simulated µs | 0.61, 0.67, 0.70 min | tt, ss, ff |

The off pads' current at either rail, with every switch of theirs off, is 1.03 nA at
ff 85 °C (limit 10 nA), the leakage of three off sense switches into XS 0.0043 nA (limit
1 nA), and each pin carries 343 to 481 fF of the macro's own load (budget 1 pF), from
the mux block bench on the schematic (benches/blocks/mux.sp, at ff and ss on 30ae4ae).
The power-down row's figure counts the sequencer's cells as the kit's SPICE models them;
the kit's Liberty (sky130_fd_sc_hd__ff_100C_1v95) gives 1207 nW for the 111 cells, or
0.62 µA at 1.95 V, which is the larger estimate of the sequencer's share (`make leak`,
doc/design_review.rst, D9).

Planted faults, each run in CI and each caught: mux_en_polarity (the mux's shunt PMOS
with its gate drive swapped) by the project's row gain_error, 7.28 to 7.78 %;
sense_after_rf (each pad cell's sense resistor starting at the force tap) by the
project's row pad_voltage, 3.88 to 4.68 mV; mzn_short_length (the 16 lower Z cascodes
at the least length, in schematic and layout) by model_gain, 1.096 % at ss;
seq_ready_late (READY not dropped at once when SEL changes) by seq_bench, 70 failures;
bias_spare_as_output (the end dummy of bias's PMOS mirror row drawn as a fifth IBCC
unit) by LVS of signoff/bias.toml.

The model's long records (`make model-records`) are in doc/model.rst, the crossing runs
(`make crossings`, the core as extracted) in doc/crossings.rst, and the mismatch records
(the Z offset's device budget, 30 samples at each corner, the loops under mismatch at the
worst crossing) in doc/mismatch.rst. The datasheet is doc/datasheet.rst. Design failures
and their fixes are in doc/failures.rst, and the review table in doc/design_review.rst.

## Set-up and use

Two commands set up a fresh machine of this workplace's chip kind (Debian with the EDA
tools, OpenROAD-flow-scripts in /opt/orfs and the SKY130 kit in /opt/pdk) and do the
work:

    make main      # installs what is missing, builds everything, runs the main bench at tt
    make check     # the tests: what .ci/run calls (measurement tests, logic bench, sign-off)

Both start with `make setup` (tools/setup.sh: Debian's patch and make if missing; numpy,
matplotlib, pytest and klayout's Python module from PyPI if missing; and a check that
ngspice, Yosys, Icarus Verilog, Magic, netgen, KLayout, OpenROAD, OpenVAF, signoff, the
flow and the kit are there), then build the sequencer through the flow (`make seq`), the
drawn blocks' GDS (`make layout`) and the conveyor model (`make model`).

Other targets:

| target | what |
|---|---|
| `make seq-test`, `make seq-png` | the logic bench on the RTL and the routed netlist; the routed block's plot |
| `make layout-png` | the drawn blocks' plots in doc/ |
| `make model-records` | the model's long records (full linearity, THD) at tt, ss and ff (doc/model.rst) |
| `make noise` | the .noise estimate of I(Z) at each corner |
| `make datasheet`, `make datasheet-corners` | the runs behind the datasheet, and its plots (doc/plots.py) |
| `make crossings` | the crossing runs of every block (doc/crossings.rst) |
| `make leak`, `make r3`, `make blocks` | a kit flop's leakage against its Liberty, the R3 operating points, the mux alone |

The project needs **signoff**, the sign-off tool installed on these machines, to judge
it: `make check` ends with `signoff run` on every configuration of signoff/, the whole
macro's last, and the last line of each is its verdict. Only **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which `make check` prints.

## Files

| path | what |
|---|---|
| spice/ | the blocks, one a file: pad_esd, mux4_tg, ccii, ccii_oc, bias, zload; the top pin_conveyor.spice |
| rtl/seq.sv | the wake-up sequencer |
| flow/ | the sequencer's run through OpenROAD-flow-scripts (run.sh, config.mk, seq.sdc, timing.tcl), the flow bench's reader figures.py, seq.mk; writes build/seq/seq.spice and seq.v (doc/flow.rst) |
| benches/ | the sign-off benches (plain ngspice decks): transfer, offset, ac, step, stab, headroom, startup, wake and wake_neg (wake.inc), supply, main, and blocks/rail_pull; measure/ holds their Python measurement scripts; blocks/ the block and design benches (the pole-count bench loop_poles with its configuration), and the crossings' configuration |
| model/ | the conveyor's Verilog-A model (ccii.va), its fit (fit.py), the model bench (bench.py) and its decks, the long records' configuration (doc/model.rst) |
| layout/ | the klayout.db scripts of the drawn blocks (ccii, ccii_oc, bias) and their device module |
| tb/ | the sequencer's self-checking Icarus bench and its runner |
| tests/ | the tests of the measurement scripts, the fit and the flow's reader (cases/: the records they read), faults/: planted bugs |
| signoff/ | pin_conveyor.toml (the macro), ccii.toml, ccii_oc.toml and bias.toml (the drawn blocks), the locked limits' copy, pending |
| doc/ | datasheet.rst with its plots (made by plots.py), design_review.rst, failures.rst, flow.rst, model.rst, crossings.rst, mismatch.rst, the layout plots |

Nothing under build/ is committed: GDS, netlists, waveforms and run folders are made
there.
