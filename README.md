# pin_conveyor

A current-input analog pin channel for a microcontroller, as a SKY130 hard macro. It
holds the selected one of four ESD-protected pads at Y = 0.9 V and hands the pad current,
inverted, to an on-chip 15 kΩ load referred to mid-rail, which the ADC reads:
V(Z) − VMID = 15 kΩ · I(PAD), ±0.3 V for ±20 µA, with INL within 0.5% of full scale. Its
core is a negative second-generation current conveyor (CCII−) with the offset
compensation of Awad and Soliman ("New CMOS Realization of the CCII−", section III-B): a
high-gain loop drives the gate of the input mirror's diode device so that the input
pair's drains track at every X current. Supply 1.62–1.98 V, −40 to 85 °C, a power-down
pin and READY.

```
           pad_esd ×4         mux4_tg                   ccii                zload
PAD0..3 ──[D↑ D↓ R C2]─P0..3─[T-sw ×4]─ X ─┬─ XS (sense) ┌───────────┐ Z ─[15k]─ VMID
                               ▲ EN0..3    └─ XF (force) │ M1/M2 lvt │
Y (0.9 V) ─────────────────────┼──────────────── Y ──────│ mirror    │
                               │                         │ class-AB  │
                               │           VA VB ◄───────│ FCS       │
                               │          ┌────────┐ VC ►│           │
                               │          │ccii_oc │     └───────────┘
                               │          └────────┘        ▲ IBCC ▲ IBOC
CLK PD SEL1:0 ──[ seq ]── EN0..3, ENA, READY   [ bias ]─────┴──────┘  (ENA)
```

Macro ports (`pin_conveyor`, spice/pin_conveyor.spice): `PAD0 PAD1 PAD2 PAD3 Y VMID Z
CLK PD SEL0 SEL1 READY VDD VSS`. PD high = power-down. **PD must be held high until VDD
has reached 1.62 V**: the sequencer has no power-on reset of its own. READY high = Z
valid; it falls at once when SEL changes and returns N_READY clocks after the new pad is
connected. Y, VMID and CLK (10 MHz) come from the chip.

## Results

Figures from the **schematic** (no block is drawn yet: every block is simulated from its
SPICE netlist, the sequencer from its synthesised kit-cell netlist), made by CI:
`.ci/run` on a clean clone of commit ba406b6 with an empty HOME, 2026-12-25, 22 min on
the 8-core machine, verdict **SIGNOFF OPEN** (all that failed is pending). Since then
only the review table changed. "Worst" is the
worst over the corners the row names (tt 1.8 V 27 °C; ss 1.62 V −40 °C, high R and C; ff
1.98 V 85 °C, low R and C) and the row's `at` values.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| inl | ≤ 0.5 % of 40 µA | 0.063 % | ss | met |
| z_offset (85 °C, off pads at 0 and VDD) | ±100 nA | 31.1 nA | ff | met |
| z_offset_mismatch (30 samples, 3σ) | ±400 nA | 1751 nA (σ 551 nA) | tt | **not met**: pending |
| xy_offset | ≤ 1 mV | 0.394 mV | ss | met |
| bandwidth (10 pF, −20/0/+20 µA) | ≥ 5 MHz | 7.34 MHz (peak 0.74 dB at tt) | ss | met |
| wakeup | ≤ 5 µs | 2.42 µs (READY at 3.33 µs) | ss | met |
| pd_current (CLK running) | ≤ 1 µA | 0.021 µA | ff 85 °C | met |
| active_current | ≤ 250 µA | 120.4 µA | tt | met |
| function_tt (whole macro, sequencer as cells) | ≤ 1 % | 0.309 % | tt | met |
| function | ≤ 1 % | 0.350 % | ss | met |
| x_loop_pm (cpad 0, 2, 10 pF; voltage- and current-fed pad, mux open) | ≥ 45° | 46.9° | tt, 10 pF | met |
| oc_loop_pm (same variants) | ≥ 45° | 66.0° | ff, 0 pF | met |
| bias_startup | ≤ 2 µs | 0.18 µs | ss | met |
| model_gain | ≤ 0.5 % | — | — | **not built**: pending (the model) |
| seq_bench (Icarus, netlist) | 0 failures | 0 | — | met |
| seq_reset | 0 unknown outputs | 0 | — | met |
| seq_slack, seq_route (OpenROAD flow) | ≥ 0 ns, 0 | — | — | **not built**: pending |
| pad_voltage_error (reported) | — | 44.6 mV | ss | reported |
| gain_error_mismatch (stretch) | ≤ 1 % | 0.498 % | tt, 30 samples | met |
| thd (stretch, model) | ≤ −66 dBc | — | — | not built (the model) |

Planted faults, each caught in that run: `mux_en_polarity` (the mux's shunt switch driven
with the wrong enable polarity) makes `function_tt` read 2.95 %; `seq_ready_late` (READY
not forced low on a SEL change) makes `seq_bench` read 66 failures. What is not built
yet (the drawn blocks, the Verilog-A model, the sequencer's OpenROAD flow, two more
faults, the crossing runs, the datasheet) is listed in signoff/pending.

## Set-up and use

Two commands set up a fresh machine of this workplace's chip kind (Debian with the EDA
tools and the SKY130 kit in /opt/pdk) and do the work:

    make main      # installs what is missing, builds the sequencer, runs the main bench at tt
    make check     # the tests: what .ci/run calls (measurement tests, logic bench, sign-off)

Both start with `make setup` (tools/setup.sh: Debian's patch and make if missing, numpy
and pytest from PyPI if missing, and a check that ngspice, Yosys, Icarus Verilog, signoff
and the kit are there). `make r3` and `make blocks` run the design benches of
benches/blocks (the R3 operating points, the mux alone).

The project needs **signoff**, the sign-off tool installed on these machines, to judge
it: `make check` ends with `signoff run signoff/pin_conveyor.toml`, whose last line is
the verdict. Only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending, which `make check` prints.

## Files

| path | what |
|---|---|
| spice/ | the blocks, one a file: pad_esd, mux4_tg, ccii, ccii_oc, bias, zload; the top pin_conveyor.spice |
| rtl/seq.sv | the wake-up sequencer; flow/seq.mk, flow/synth.ys, flow/v2spice.py synthesise it to sky130_fd_sc_hd and write build/seq/seq.spice (built, not committed) |
| benches/ | the sign-off benches (plain ngspice decks): transfer, offset, ac, stab, startup, wake, supply, main; measure/ holds their Python measurement scripts; blocks/ the design benches |
| tb/ | the sequencer's self-checking Icarus bench and its runner |
| tests/ | the measurement scripts' tests (cases/: the records they read), faults/: planted bugs |
| signoff/ | pin_conveyor.toml, the locked limits' copy, pending |
| doc/ | design_review.rst (the review table), failures.rst (design failures met), crossings.rst (the crossing runs), mismatch.rst (the Z offset budget and the mismatch runs) |
