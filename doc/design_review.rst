===================================
pin_conveyor — design review table
===================================

The plan was reviewed twice before design work began (R1–R9, then S1–S4), and the first
cut was reviewed from its netlists and runs (D1–D9). The project's own findings, met
while building, are O1–O10. The second phase's plan was reviewed by reading (K1–K5), and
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
     - met: X loop 45.2° (ss, 10 pF), offset loop 62.3° (ff, 2 pF), bandwidth 5.05 MHz (ss) (CI)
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
     - 32.6 dB worst (ss) (CI); the attempts read 33.6, 40.0 and 40.6 dB: the pair's output resistance bounds the gain, and an NMOS cascode above the pair would need VC above about 1.35 V at vcm 1.1 V, where the mirror M3/M4 needs VC near 1.0 V at 1.62 V; 60 dB needs a second stage inside the nested loops; listed in signoff/pending
   * - O4
     - The upper cascodes' regulation loop runs on 0.16 µA into CCP: Z settles with a 0.45 µs tail after a current step, READY came before Z was valid at ss, and after a pull of the pad to VDD the channel takes about 8 µs to recover
     - high
     - the sequencer's counts for the wake-up (N_BIAS 26, N_READY 20); MQ (gate P, source SCP) pulls VCP up through MFL (gate VCPR) only while P is far below SCP, so the integrator no longer winds down during the pull (failures, notes 11 and 17)
     - ``wake`` (row ``wakeup``, the bench fails a run whose READY precedes a valid Z); ``main`` (rows ``function_tt``, ``function``); block bench ``rail_pull`` (the pulls, then −20 µA), also at the crossings
     - wakeup met: 4.26 µs, READY 4.73 µs at ss (CI); function rows met (CI); rail_pull 1 µs after the release 0.05, 0.11 and 0.10 % at tt, ss and ff (schematic, commit ac68403)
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
     - 272.7 µA (CI); listed in signoff/pending
   * - O9
     - The whole-macro transients on the routed sequencer ran three times slower than on the synthesised netlist: the main bench at tt did not finish within signoff's 30 minutes, and CI ran over its 30-minute aim
     - medium
     - CTS on the CLK port net alone, so no clock tree; KLU in main, wake and supply; main's pads driven by current sources with 1 MΩ, without a calibration transient (failures, notes 36 and 37)
     - ``.ci/run`` on a clean clone; ``signoff sim signoff/pin_conveyor.toml main`` at each corner
     - main 1194, 1250 and 1625 s at tt, ss and ff, three at once, outside CI; CI on 656bc5e 28.9 min, with main 17.4, 17.9 and 21.0 min
   * - O10
     - The specification's four planted faults: two in circuits, one in the layout, one in the logic
     - high
     - mux_en_polarity (the mux's shunt switch with its gate drives swapped) against ``gain_error``; mzn_short_length (the 16 lower Z cascodes at L = 0.15 µm in schematic and layout) against ``model_gain``; bias_spare_as_output (bias's end dummy drawn as a fifth IBCC unit) against LVS of signoff/bias.toml; seq_ready_late against ``seq_bench``
     - the faults of signoff/pin_conveyor.toml and signoff/bias.toml, in CI
     - all four caught (CI): gain_error 4.57, 4.20 and 5.69 % at tt, ss and ff; model_gain 1.088 % at ss; seq_bench 66 failures; LVS: XMOC1 W = 32 in the schematic against 40 in the layout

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
