===================================
pin_conveyor — design review table
===================================

The plan was reviewed twice before design work began (R1–R9, then S1–S4), and the first
cut was reviewed from its netlists and runs (D1–D9). The project's own findings, met
while building, are O1–O11. The second phase's plan was reviewed by reading (K1–K5), and
the drawn core from its netlists, benches and layouts (E1–E10); K2 and K3 belong to the
voltage mode and to the whole macro drawn, and get their rows with those steps. Each row gives the failing case, its severity, the fix or the
reason for none, the test or run that covers it, and the current result.

Severity: high means a binding row fails or the macro can fail in use; medium means a
margin or a record is missing; low means style or housekeeping. Figures marked (CI) are
from the sign-off run that the README's table lists, on the extracted core where the
specification says extracted (ccii, ccii_oc and bias drawn, the rest schematic); other
figures name their run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - R1
     - Power-down current blown by the clock
     - high
     - CLK enters the sequencer through one and2b gate held off by PD
     - ``supply`` at ff 85 °C, CLK running (row ``pd_current``)
     - met: 0.0273 µA at ff 85 °C (CI)
   * - R2
     - SEL change lost behind the self-gated clock
     - high
     - two-flop synchroniser; the clock gate stays open while SEL differs
     - ``seq_tb`` (SEL change while READY) and the SEL change in ``main`` (row ``function``)
     - seq_tb: 0 failures on the RTL and the netlist; main: the window after the SEL change reads 0.107 % at tt and 0.319 % at ss, the worst window there (CI, from the run's record)
   * - R3
     - Headroom of the upper FCS path and the Z window at ss −40 °C 1.62 V
     - high
     - the headroom budget kept as a row of the project's configuration (D1)
     - ``headroom`` at ss −40 and 85 °C (row ``headroom``); ``transfer`` prints ``vz_min``, ``vz_max``
     - met: 53.8 mV at ss (CI)
   * - R4
     - A dead, halved or sign-flipped channel passes every binding figure
     - high
     - measurement tests with faulty records; planted circuit fault ``mux_en_polarity``
     - ``make test``; the fault against the project's row ``gain_error`` (the transfer bench), which takes seconds where ``function_tt`` took a main run
     - tests pass, the faulty records fail as they must; fault: caught, gain_error reads 4.57, 4.20 and 5.69 % at tt, ss and ff (CI; the CI run before it missed it at ss, failures, note 38)
   * - R5
     - Start-up row fails a working bias at ss
     - high
     - start-up timed to 95% of the corner's own running current; ramp case from VDD crossing 1.62 V
     - ``startup`` at every corner (row ``bias_startup``)
     - met: 0.284 µs at ss (CI)
   * - R6
     - X port inductive: bandwidth and stability on the right model
     - high
     - ``stab`` with Tian's probe at cpad 0, 2 and 10 pF; ``ac`` with the pad's 10 pF
     - rows ``x_loop_pm``, ``oc_loop_pm``, ``bandwidth``
     - met with the Kelvin sense: X loop 68.6° (ss, 10 pF), offset loop 100.9° (ff, 10 pF), bandwidth 6.36 MHz (ss) (CI on 30e4051); the peak is the project's row transfer_peak, 0.82 dB worst at ff −40 °C 1.62 V
   * - R7
     - Z offset under mismatch had no share
     - high
     - the FCS sources and their replica sized for it (D2)
     - ``offset`` with 30 samples (row ``z_offset_mismatch``)
     - met at tt: −271.5 and +309.5 nA (CI); at ss and ff met as well (doc/mismatch.rst)
   * - R8
     - Offset-compensation loop can wind up on overload
     - high
     - VC clamped in ccii_oc, and tied to VA while ENA is low
     - ``main``: ±40 µA and the pad pulled to each rail before the steps (row ``function``)
     - met: function_tt 0.144 % at tt, function 0.319 % at ss (CI); the regulated upper cascodes' slow recovery from the pull to VDD is mended by MQ and MFL (failures, note 17)
   * - R9
     - Budgets set at tt for rows that bind at 85 °C
     - medium
     - the offset row run at 85 °C at every corner, off pads at either rail
     - ``offset`` (row ``z_offset``)
     - met: −12.7 nA at ss 85 °C (CI)
   * - S1
     - Power-up with PD low leaves the sequencer unreset
     - medium
     - none built: PD must be held high until VDD has reached 1.62 V, as stated in the README and beside the sequencer in spice/pin_conveyor.spice
     - ``main`` powers up with PD high; ``seq_tb`` checks that PD high from t = 0 defines every output
     - held by the stated requirement
   * - S2
     - READY stays high for the old pad after a SEL change; SEL bits captured a cycle apart
     - high
     - READY forced low while the SEL pins differ from the latched SEL; break-before-make restarted on every change
     - ``seq_tb``; planted logic fault ``seq_ready_late`` against row ``seq_bench``
     - 0 failures; the fault makes seq_tb print 66 failures (CI)
   * - S3
     - Bandwidth and phase margin measured only at zero input
     - medium
     - ``ac`` and ``stab`` at I(PAD) = −20, 0 and +20 µA, the worst printed
     - rows ``bandwidth``, ``x_loop_pm``, ``oc_loop_pm``
     - as R6
   * - S4
     - The X loop's margin at low pad capacitance comes from the bench's 10 kΩ
     - medium
     - ``stab`` also with a current-fed pad and with the mux open; the worst variant is the figure
     - rows ``x_loop_pm``, ``oc_loop_pm``
     - as R6
   * - D1
     - Z cascodes in triode at ss 85 °C, 1.62 V: their strong-inversion bias diodes did not track the near-weak-inversion cascodes
     - high
     - regulated upper cascodes (MB compares P with VBB on RCP and drives VCP), VCN from a diode at MZN's density on RCN
     - ``headroom`` at ss −40 and 85 °C (row ``headroom``, at least 50 mV, extracted core)
     - met: 53.8 mV at ss (CI)
   * - D2
     - Z offset under mismatch 3σ 1751 nA against 400 nA
     - high
     - replica at 1:1 (MU/MUR and ML/MLR 12 + 12 units of 38/9.5 and 28/7), ML and MLR degenerated by res_high_po, common-centroid arrays
     - row ``z_offset_mismatch`` (30 samples at tt); doc/mismatch.rst: the device budget (zbudget), the bin study, 30 samples at tt, ss, ff
     - met at tt: −271.5 and +309.5 nA (CI); budget σ 87 nA; measured σ 96.8, 95.1 and 112.4 nA at tt, ss and ff, each corner met (doc/mismatch.rst); the earlier miss at ss was a false operating point of the simulator (failures, note 35)
   * - D3
     - X-loop margin thinner than its mismatch spread
     - high
     - wider followers; after extraction, C1 and C2 at 28 × 28 µm, CRD and CRDR across RD and RDR, the diamond nets drawn apart; pad resistor 1.5 kΩ (see O5)
     - rows ``x_loop_pm``, ``oc_loop_pm`` on the extracted core; ``stab`` with 30 samples at tt and at ss 85 °C (doc/mismatch.rst)
     - met at the three corners before the Kelvin sense (45.2° at ss, 10 pF, CI on 656bc5e), but missed at ff −40 °C 1.62 V on the extracted core (41.99°), which the crossing runs on the schematic had not shown; closed by E1
   * - D4
     - Each off pad leaks about 4 µA at ff 85 °C through the mux's pad-side LVT PMOS
     - high
     - the pad-side switch is an LVT NMOS alone in an isolated p-well, tied to its source while on and to VSS while off
     - mux block bench, off-pad current at either rail (``make blocks``; crossings)
     - 0.85 nA at ff 85 °C (mux bench, schematic)
   * - D5
     - Rx is not collapsed: RB bounds the X loop's DC gain at about 46 dB
     - medium
     - none: RB sets the sign of gB − gA, which ccii_oc would otherwise leave to chance; a second gain stage in the X loop, or gB − gA set by design (a deliberate mirror ratio), would raise the gain, and both move the loop's poles
     - ``transfer`` prints ``rx_ohm``, the slope of V(X) against I(PAD)
     - rx_ohm 7.66 Ω at ss, 4.68 at tt, 3.23 at ff (CI); xy_offset met
   * - D6
     - ``make seq-test`` named a test that did not exist
     - medium
     - the converter (flow/v2spice.py) is retired: the flow writes the sequencer's transistor netlist with OpenROAD's ``write_cdl`` (doc/flow.rst)
     - ``make seq-test``: the logic bench on the RTL and on the routed netlist, and the tests of the flow's figures
     - runs and passes
   * - D7
     - The review table and the failure notes were not in doc/
     - low
     - doc/design_review.rst (this table) and doc/failures.rst in reStructuredText
     - —
     - done
   * - D8
     - Block comments carried design history; files opened with port summaries
     - low
     - comments reduced to labels and short reasons; history moved to doc/failures.rst
     - reading of ccii, ccii_oc, bias, mux4_tg, pad_esd, pin_conveyor.spice and the files of this step
     - done
   * - D9
     - ``pd_current`` (transistors, ff 85 °C) is 20 times under the kit's Liberty sum for the sequencer's cells
     - medium
     - none to the row; the larger estimate is reported beside it in the README
     - ``make leak``: one dfrtp_1 in reset, extracted and as the kit's netlist, at ff 85 °C, at the Liberty's ff 100 °C 1.95 V and tt 25 °C 1.8 V
     - see below
   * - O1
     - An off pad at VDD leaked ~4 µA into Y through the mux's pad-side PMOS
     - high
     - as D4
     - as D4
     - closed by D4
   * - O2
     - Tian's probe of each conveyor loop sees two right-half-plane poles (each loop works only through the other), so 180° + phase is no margin
     - high
     - stab.py counts the encirclements of −1 against the poles given with ``--rhp-poles`` and reads the margin to the nearest odd multiple of 180°
     - ``stab``, and stab.py's tests
     - in the bench
   * - O3
     - ccii_oc's DC gain is about 34 dB against the architecture's 60 dB budget
     - medium
     - none: the swing of VC over the full scale is about 2.4 mV, so VA − VB tracks to about 43 µV, and the rows the amplifier serves (xy_offset, z_offset, inl) are met
     - stretch row ``oc_gain`` of signoff/ccii_oc.toml; three attempts, each ``signoff sim signoff/ccii_oc.toml ccii_oc_block --corner ss --schematic`` on an edited copy of spice/ccii_oc.spice (vcm 1.1 V): the loads MPA, MPB at 4/8 µm; the pair at 8/4 µm as well; PMOS cascodes on the loads on top of both
     - 30.3 dB worst (ss), as the least gain since E9 (CI on 5b8bf47; 32.6 dB as the row read before); the attempts read 33.6, 40.0 and 40.6 dB: the pair's output resistance bounds the gain, and an NMOS cascode above the pair would need VC above about 1.35 V at vcm 1.1 V, where the mirror M3/M4 needs VC near 1.0 V at 1.62 V; 60 dB needs a second stage inside the nested loops; listed in signoff/pending
   * - O4
     - The upper cascodes' regulation loop runs on 0.16 µA into CCP: Z settles with a 0.45 µs tail after a current step, READY came before Z was valid at ss, and after a pull of the pad to VDD the channel takes about 8 µs to recover
     - high
     - the sequencer's counts for the wake-up (N_BIAS 26, N_READY 20); MQ (gate P, source SCP) pulls VCP up through MFL (gate VCPR) only while P is far below SCP, so the integrator no longer winds down during the pull (failures, notes 11 and 17)
     - ``wake`` (row ``wakeup``, the bench fails a run whose READY precedes a valid Z); ``main`` (rows ``function_tt``, ``function``); block bench ``rail_pull`` (the pulls, then −20 µA), also at the crossings
     - wakeup met: 4.26 µs, READY 4.73 µs at ss (CI); function rows met (CI); rail_pull met after the release from VSS, its later pull (0.991 % at ss, CI); after a release from VDD the row fails at tt, ss and ff, because the channel takes several microseconds to recover (listed in signoff/pending)
   * - O5
     - The bandwidth and the X loop's margin at 10 pF trade through the pad resistor and the diamond's damping: at ss on the extracted core, 1.8 kΩ gave 48.0° but 4.54 MHz, and 1.5 kΩ gives 45.2° and 5.05 MHz (CI)
     - high
     - pad resistor 1.5 kΩ; a lower X-port impedance at 5 MHz (more follower current, or a faster X loop with its second pole moved out) would widen both margins
     - rows ``bandwidth`` and ``x_loop_pm`` on the extracted core; crossings
     - met at the three corners before the Kelvin sense, with under 1% and 0.3° to spare at ss (CI on 656bc5e); the trade is gone with the Kelvin sense, which takes the damping out of the series path (E1)
   * - O6
     - The extracted core lost 14° of X-loop margin against the schematic
     - high
     - the diamond nets' wiring and couplings cut in the layout, C1, C2 enlarged, CRD and CRDR added (failures, note 34)
     - ``stab`` on the extracted core
     - as D3
   * - O7
     - A mismatch sample can read a false Z offset: where an operating point does not converge, ngspice falls back to a transient one, and the analyses after it carried 3.1 µA in each ESD diode to VDD at reverse bias (sample 1 at ss read 1158 nA)
     - high
     - the offset and transfer benches reset the circuit before each analysis (failures, note 35)
     - ``offset`` with 30 samples at tt, ss and ff on the extracted core (doc/mismatch.rst)
     - all three corners met; at ss six samples take the fallback, and the 30 give the same mean and sigma as a run at reltol 1e-4 without resets
   * - O8
     - The active current at ff, 272.7 µA, is over the architecture's 250 µA budget there (the specification's row is at tt: 180.9 µA, met)
     - medium
     - none yet: the 1:1 replicas of D2 add about 41 µA at tt, and the beta-multiplier bias rises 2.2 times from ss to ff (6.71 to 14.9 µA) against the 1.7 that the budget assumed; a bias with less process spread is the lever
     - ``supply`` at ff (printed beside the pd_current row)
     - 272.8 µA (CI on 5b8bf47), now the project's row active_current_ff; listed in signoff/pending. The 200 µA margin at tt is met (180.9 µA)
   * - O9
     - The whole-macro transients on the routed sequencer ran three times slower than on the synthesised netlist: the main bench at tt did not finish within signoff's 30 minutes, and CI ran over its 30-minute aim
     - medium
     - CTS on the CLK port net alone, so no clock tree; KLU in main, wake and supply; main's pads driven by current sources with 1 MΩ, without a calibration transient (failures, notes 36 and 37)
     - ``.ci/run`` on a clean clone; ``signoff sim signoff/pin_conveyor.toml main`` at each corner
     - main 1194, 1250 and 1625 s at tt, ss and ff, three at once, outside CI; CI on 656bc5e 28.9 min, with main 17.4, 17.9 and 21.0 min; since K4 main is 13.5 µs (CI on 5b8bf47: 24.0 min in all)
   * - O10
     - The specification's four planted faults: two in circuits, one in the layout, one in the logic
     - high
     - mux_en_polarity (the mux's shunt PMOS with its gate drive swapped) against ``gain_error``; mzn_short_length (the 16 lower Z cascodes at L = 0.15 µm in schematic and layout) against ``model_gain``; bias_spare_as_output (bias's end dummy drawn as a fifth IBCC unit) against LVS of signoff/bias.toml; seq_ready_late against ``seq_bench``; with the Kelvin sense, sense_after_rf (each pad cell's sense resistor starting at the force tap) against ``pad_voltage``
     - the faults of signoff/pin_conveyor.toml and signoff/bias.toml, in CI
     - all five caught (CI on 5b8bf47): gain_error 7.28 to 7.78 %; pad_voltage 3.88 to 4.68 mV; model_gain 1.096 % at ss; seq_bench 70 failures; LVS of bias
   * - O11
     - Claims beyond the runs: settling and wakeup_neg at ss, rail_pull, READY after SEL changes
     - medium
     - claims narrowed
     - step, wake_neg, rail_pull runs lengthened or reordered; SEL change at ss, 90 ns clock
     - settling at ss, rail_pull from VDD fail (signoff/pending)
   * - E1
     - X-loop margin missed at ff −40 °C 1.62 V on the extracted core (41.99° at 10 pF, current-fed pad), a crossing that the locked corners do not visit; doc/crossings.rst claimed every row met at every crossing from schematic runs, where extraction costs about 8°
     - high
     - the X port reworked with the Kelvin sense (E2, K1, K5 and the notes 43 to 48 of the design failures); the crossings are rows of the project's configuration (x_loop_margin, oc_loop_margin, bandwidth_margin, transfer_peak, with their tt rows) and ``make crossings`` runs the core as extracted
     - the project's rows at ss and ff, −40 and 85 °C, 1.62 and 1.98 V, and tt at −40 and 85 °C, each with 0, 2 and 10 pF (stab) or 10 pF (ac), extracted core; ``make crossings`` (doc/crossings.rst)
     - met at every crossing (CI on 30e4051, extracted core): X loop 66.5° worst (ff −40 °C 1.62 V, 10 pF; 41.99° before), offset loop 99.8° worst, bandwidth 6.36 MHz worst (ss −40 °C 1.62 V), peak 0.82 dB worst (ff −40 °C 1.62 V); ``make crossings`` on 850c3d1: every row met, rail_pull's own check refused at two crossings (listed in signoff/pending)
   * - E2
     - The pad had no capacitance of its own in the schematic: 0.3 pF more on the pin failed the bandwidth at ss
     - high
     - pad_esd carries its primary diodes at 2 × 80 µm² each way, the force and sense resistors with their clamps and a pad wiring estimate (MIM 4 × 4 µm); the mux's off switches hang on the force and sense taps
     - mux block bench, pin capacitance (cpin_ff) at ff and ss; every row is judged with it
     - 343 and 391 fF at ff 85 °C with the off pad at VDD and at 0 V, 481 fF at ss (mux bench, schematic, e7a9712), under the 1 pF budget
   * - E3
     - X-loop margin under mismatch had been run only at tt and ss 85 °C
     - medium
     - ``stab`` with 30 samples at the worst crossing after the rework (ff −40 °C 1.62 V, 10 pF)
     - ``signoff sim signoff/pin_conveyor.toml stab --corner ff --at temp=-40 --at vdd=1.62 --at cpad=1e-11 --samples 30`` (doc/mismatch.rst)
     - the 28 samples that stab.py reads keep 64.1° (X loop) and 102.6° (offset loop) against 66.5° and 103.6° nominal (e7a9712); two samples fail stab.py's fixed pole count but their kicked transients decay (listed in signoff/pending)
   * - E4
     - The slow tail is on the negative side, and wake-up was shown only at +20 µA
     - medium
     - wake at −20 µA as a second bench and row (``wake_neg``, ``wakeup_neg``); a step bench of either sign (``step``, row ``settling``); the upper cascodes' standing current at −20 µA was not changed
     - ``wake``, ``wake_neg``, ``step`` at every corner
     - wakeup_neg met at ss, with no figure: it rests on a final value that must be read from a settled record; settling 0.32 µs at tt, 0.23 at ff (CI), and failing at ss, where I(Z) is still outside 0.5 % of its settled value 1 µs after a step toward −20 µA (listed in signoff/pending); wakeup 4.58 µs at ss, +20 µA, slow end of the clock (CI on 5b8bf47)
   * - E5
     - stab assumed two right-half-plane poles of Tian's T for every variant and corner, unmeasured
     - medium
     - benches/blocks/loop_poles.sp kicks each stab variant closed and with either loop opened; stab.py prints the low-side gain margin at the +180° crossing (x_gm_low_db, oc_gm_low_db)
     - ``signoff sim benches/blocks/loop_poles.toml loop_poles`` at tt and ff −40 °C 1.62 V; ``stab``
     - two right-half-plane poles in every variant at 0, 2 and 10 pF, both loops, at tt and ff −40 °C 1.62 V (old netlist, 1bba23c): every stab table encircles −1 twice and every closed-loop kick decays; low-side margin 41.3 to 41.7 dB (X) and 14.5 dB (offset loop) at tt
   * - E6
     - ac.sp, stab.sp and headroom.sp lacked the reset that O7 put into transfer.sp and offset.sp
     - low
     - a reset before each analysis
     - the three benches in CI
     - done
   * - E7
     - main.sp drove its pads from current sources with 1 MΩ, not through 10 kΩ and 2 pF
     - medium
     - voltage sources through 10 kΩ with 2 pF on each pad; I(Z) is compared with the measured I(PAD)
     - ``main`` (rows ``function_tt``, ``function``)
     - function 0.479 % at ss, 0.254 % at tt, 0.179 % at ff (CI on 30e4051)
   * - E8
     - startup.sp ramped ENA with VDD, so its supply-ramp case read 0 and timed nothing
     - medium
     - ENA held low through the ramp and raised 100 ns after VDD crosses 1.62 V, as the sequencer's second edge after PD falls at the earliest; startup.py fails a record whose ENA is high before the crossing
     - ``startup`` (row ``bias_startup``) and its tests
     - bias_startup 0.385 µs at ss, the ramp case now timing the bias's start (CI on 30e4051)
   * - E9
     - ``oc_gain`` took the largest gain of its sweep, and ccii_block.sp took abs() of the Z current change, so a negative Z output resistance would pass
     - low
     - the least gain where the conveyor holds VC (VDD − 1 V to VDD − 0.8 V); the Z output resistance keeps its sign
     - signoff/ccii_oc.toml (stretch row ``oc_gain``), signoff/ccii.toml (row ``z_output_resistance``)
     - oc_gain 30.3 dB at ss (the least, stretch, listed); z_output_resistance met on the drawn ccii (CI)
   * - E10
     - READY comes by clock count, with no stated clock tolerance; the measurement scripts opened with usage summaries
     - low
     - the datasheet states 10 MHz ± 10 %; ``wake`` and ``wake_neg`` run at the slow end (110 ns), which the rows read, and at the fast end (90 ns), where READY before a valid Z fails the run; the scripts' headers cut
     - ``wake``, ``wake_neg``
     - at ss and +20 µA the fast end first gave READY 0.05 µs before Z was valid (CI on 30e4051, failure note 49); with N_READY 24 READY follows Z by 0.31 µs there (CI on 5b8bf47: Z valid 4.30 µs, READY 4.61 µs)
   * - K1
     - With XF and XS split, the X loop has no DC path while no pad is connected, so ccii_oc winds up during the bias count and in the break of a SEL change, and XF jumps into the sensor at each connect
     - high
     - the local switch L in mux4_tg joins XF to XS while ENL is high; the sequencer holds ENL high in power-down, BIAS and BREAK and drops it one edge after a pair has closed (make before break); seq_tb checks it
     - ``wake`` and ``wake_neg`` at ss (rows ``wakeup``, ``wakeup_neg``); ``main`` prints the pad's current at each connect (connect_ua); ``seq_tb``
     - L closed from power-down until one edge after the pair closes (seq_tb, 0 failures); in main at tt VC settles 1.8 µs after ENA and holds 0.912 V until the connect, which moves it 33 mV (e809466); connect_ua 175 to 377 µA at ss and ff (CI on 30e4051), the sensor's charge
   * - K4
     - The CI-time plan did not add up: three split whole-macro runs each paying a power-up
     - medium
     - one main run a corner (power-up on a 0.5 µs ramp, 1 µs steps, the SEL change, 13.5 µs); the overloads and rail pulls on the analog part without the clock (``rail_pull``, project row)
     - ``.ci/run`` on a clean clone
     - one main run a corner of 13.5 µs, 0.57 to 0.68 min a simulated µs (ngspice's analysis time) on the 8-core machine with the other runs beside it (CI on 30e4051); CI 26.1 min on 30e4051, 24.0 min on 5b8bf47 and 26.4 min on 99eb4bd with the same figures; the wake runs at −20 µA end each run; over the 25-minute aim in two of three runs, listed in signoff/pending
   * - K5
     - Rx at the pad of 2 Ω would need about 61 dB of X-loop gain with a sign left to mismatch
     - medium
     - Rx at the pad printed, not budgeted; the pad voltage itself is a project row (``pad_voltage``, 1 mV)
     - ``transfer`` prints rx_pad_ohm and vpad_mv
     - rx_pad_ohm 6.36, 11.9 and 4.47 Ω at tt, ss and ff; pad_voltage 0.345, 0.424 and 0.319 mV (CI on 30e4051)

D9: leakage of one kit flop
---------------------------

``make leak`` runs benches/blocks/dff_leak.sp, one sky130_fd_sc_hd__dfrtp_1 held in reset
with CLK and D low, as the kit's layout extracted and as its netlist. Against its Liberty
entry (state !RESET_B & !CLK & !D & !Q):

.. list-table::
   :header-rows: 1

   * - corner
     - extracted (nW)
     - kit netlist (nW)
     - Liberty (nW)
   * - ff, 85 °C, 1.98 V (the row's corner)
     - 0.676
     - 0.643
     - —
   * - ff, 100 °C, 1.95 V (ff_100C_1v95)
     - 1.37
     - 1.32
     - 35.3
   * - tt, 25 °C, 1.8 V (tt_025C_1v80)
     - 0.062
     - 0.070
     - 0.0138

The cell's junction areas in the kit's SPICE add only 4% (extracted against netlist), and
the Liberty's states span 26 to 44 nW at ff 100 °C, so neither the areas nor the state
explains the gap. The Liberty rises 2560 times from tt 25 °C to ff 100 °C, the models 20
times, so the Liberty's characterisation differs from the models that the benches use.
The sum over the routed sequencer's 102 cells at ff_100C_1v95 is 1122 nW, or 0.58 µA at
1.95 V (doc/flow.rst; the 61 cells of the earlier synthesised netlist gave 832 nW): the
README gives it beside the row's transistor-level figure.
