=============================
pin_conveyor — crossing runs
=============================

The sign-off corners pair the process with one end of each other range: ss with
−40 °C, 1.62 V and high resistance and capacitance, ff with 85 °C, 1.98 V and low
resistance and capacitance. The crossings take the pairings apart. Slow and cold is the
sign-off ss corner itself, so the first crossing is slow and hot (ss_hot), where the
transistors carry the least current and the loops and the wake-up are slowest. The fast
corner at low supply, cold and hot (ff_cold_low, ff_hot_low), has the fastest loops
against the least headroom and, hot, the most leakage. The last two set the passives
against the transistors: slow transistors with low R and C (ss_rc_low), which leaves
the pad resistor and the compensation capacitors least damping, and fast transistors
with high R and C at high supply (ff_rc_high), which loads the fastest loops most.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - R and C
   * - ss_hot
     - ss
     - 1.62 V
     - 85 °C
     - high
   * - ff_cold_low
     - ff
     - 1.62 V
     - −40 °C
     - low
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 °C
     - low
   * - ss_rc_low
     - ss
     - 1.62 V
     - −40 °C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 85 °C
     - high

``make crossings`` runs each block's shortest bench at each crossing, three at a time,
with the configuration benches/blocks/crossings.toml, which includes the locked limits so
that every figure is held to its row. Each run is ``signoff sim
benches/blocks/crossings.toml BENCH --corner CROSSING --samples 0 -j 1 --out
build/crossings/BENCH-CROSSING``, with ``--at off_level=0,1`` for the mux bench and
``--at temp=-40,85`` for the offset bench. The offset row fixes 85 °C, so without the
second value the cold crossings would not be reached. Every block is simulated from its
schematic and the sequencer from its synthesised kit-cell netlist, without mismatch.

Results
-------

The table is from one run of ``make crossings`` on commit 115ded5, which exited 0: every run
gave its figures. The run column names each run's folder under build/crossings.

.. list-table::
   :header-rows: 1

   * - bench
     - crossing
     - figures
     - row
     - result
     - run
   * - mux
     - ss_hot
     - on-resistance 448 Ω, pad resistor 1846 Ω, off-pad current 0.27 nA, conveys 7.09 and −7.1 µA
     - none (the bench's own check: conveys 5 to 15 µA)
     - runs
     - ``mux-ss_hot``
   * - mux
     - ff_cold_low
     - on-resistance 257 Ω, pad resistor 1223 Ω, off-pad current 0.0049 nA, conveys 10.1 and −10.1 µA
     - none (the bench's own check: conveys 5 to 15 µA)
     - runs
     - ``mux-ff_cold_low``
   * - mux
     - ff_hot_low
     - on-resistance 290 Ω, pad resistor 1366 Ω, off-pad current 0.85 nA, conveys 9.4 and −9.4 µA
     - none (the bench's own check: conveys 5 to 15 µA)
     - runs
     - ``mux-ff_hot_low``
   * - mux
     - ss_rc_low
     - on-resistance 536 Ω, pad resistor 1251 Ω, off-pad current 0.0049 nA, conveys 9.87 and −9.91 µA
     - none (the bench's own check: conveys 5 to 15 µA)
     - runs
     - ``mux-ss_rc_low``
   * - mux
     - ff_rc_high
     - on-resistance 106 Ω, pad resistor 1804 Ω, off-pad current 0.85 nA, conveys 7.2 and −7.2 µA
     - none (the bench's own check: conveys 5 to 15 µA)
     - runs
     - ``mux-ff_rc_high``
   * - ac
     - ss_hot
     - bw_mhz 6.02, peak_db 3.3e−06
     - bandwidth ≥ 5 MHz
     - met
     - ``ac-ss_hot``
   * - ac
     - ff_cold_low
     - bw_mhz 9.8, peak_db 1e−06
     - bandwidth ≥ 5 MHz
     - met
     - ``ac-ff_cold_low``
   * - ac
     - ff_hot_low
     - bw_mhz 9.11, peak_db 1.4e−06
     - bandwidth ≥ 5 MHz
     - met
     - ``ac-ff_hot_low``
   * - ac
     - ss_rc_low
     - bw_mhz 8.07, peak_db 1.3e−06
     - bandwidth ≥ 5 MHz
     - met
     - ``ac-ss_rc_low``
   * - ac
     - ff_rc_high
     - bw_mhz 7.04, peak_db 6.4e−06
     - bandwidth ≥ 5 MHz
     - met
     - ``ac-ff_rc_high``
   * - transfer
     - ss_hot
     - inl_pct 0.01, vxy_mv 0.341, vpad_mv 46.5, gain_err_pct 0.271
     - inl ≤ 0.5 %, xy_offset ≤ 1 mV
     - met
     - ``transfer-ss_hot``
   * - transfer
     - ff_cold_low
     - inl_pct 0.017, vxy_mv 0.195, vpad_mv 29.9, gain_err_pct 0.224
     - inl ≤ 0.5 %, xy_offset ≤ 1 mV
     - met
     - ``transfer-ff_cold_low``
   * - transfer
     - ff_hot_low
     - inl_pct 0.0031, vxy_mv 0.174, vpad_mv 33.4, gain_err_pct 0.185
     - inl ≤ 0.5 %, xy_offset ≤ 1 mV
     - met
     - ``transfer-ff_hot_low``
   * - transfer
     - ss_rc_low
     - inl_pct 0.021, vxy_mv 0.227, vpad_mv 36.7, gain_err_pct 0.277
     - inl ≤ 0.5 %, xy_offset ≤ 1 mV
     - met
     - ``transfer-ss_rc_low``
   * - transfer
     - ff_rc_high
     - inl_pct 0.016, vxy_mv 0.399, vpad_mv 38.6, gain_err_pct 0.204
     - inl ≤ 0.5 %, xy_offset ≤ 1 mV
     - met
     - ``transfer-ff_rc_high``
   * - offset
     - ss_hot
     - iz_na −31.9 at −40 °C, −12.5 at 85 °C (worst of off pads at 0 and VDD)
     - z_offset ±100 nA
     - met
     - ``offset-ss_hot``
   * - offset
     - ff_cold_low
     - iz_na −31.2 at −40 °C, −27.6 at 85 °C (worst of off pads at 0 and VDD)
     - z_offset ±100 nA
     - met
     - ``offset-ff_cold_low``
   * - offset
     - ff_hot_low
     - iz_na −31.2 at −40 °C, −27.6 at 85 °C (worst of off pads at 0 and VDD)
     - z_offset ±100 nA
     - met
     - ``offset-ff_hot_low``
   * - offset
     - ss_rc_low
     - iz_na −56.4 at −40 °C, −50.3 at 85 °C (worst of off pads at 0 and VDD)
     - z_offset ±100 nA
     - met
     - ``offset-ss_rc_low``
   * - offset
     - ff_rc_high
     - iz_na 8.1 at −40 °C, 36.3 at 85 °C (worst of off pads at 0 and VDD)
     - z_offset ±100 nA
     - met
     - ``offset-ff_rc_high``
   * - stab
     - ss_hot
     - x_pm_deg 58.2 (cpad 10 pF), oc_pm_deg 69.6 (cpad 0), least of 0, 2, 10 pF
     - x_loop_pm, oc_loop_pm ≥ 45°
     - met
     - ``stab-ss_hot``
   * - stab
     - ff_cold_low
     - x_pm_deg 51.2 (cpad 10 pF), oc_pm_deg 64.9 (cpad 0), least of 0, 2, 10 pF
     - x_loop_pm, oc_loop_pm ≥ 45°
     - met
     - ``stab-ff_cold_low``
   * - stab
     - ff_hot_low
     - x_pm_deg 55.9 (cpad 10 pF), oc_pm_deg 67.4 (cpad 0), least of 0, 2, 10 pF
     - x_loop_pm, oc_loop_pm ≥ 45°
     - met
     - ``stab-ff_hot_low``
   * - stab
     - ss_rc_low
     - x_pm_deg 52.4 (cpad 2 pF), oc_pm_deg 66.0 (cpad 0), least of 0, 2, 10 pF
     - x_loop_pm, oc_loop_pm ≥ 45°
     - met
     - ``stab-ss_rc_low``
   * - stab
     - ff_rc_high
     - x_pm_deg 59.0 (cpad 10 pF), oc_pm_deg 69.1 (cpad 0), least of 0, 2, 10 pF
     - x_loop_pm, oc_loop_pm ≥ 45°
     - met
     - ``stab-ff_rc_high``
   * - startup
     - ss_hot
     - t_start_us 0.23, ibcc_ua 9.38
     - bias_startup ≤ 2 µs
     - met
     - ``startup-ss_hot``
   * - startup
     - ff_cold_low
     - t_start_us 0.135, ibcc_ua 10.1
     - bias_startup ≤ 2 µs
     - met
     - ``startup-ff_cold_low``
   * - startup
     - ff_hot_low
     - t_start_us 0.183, ibcc_ua 14.5
     - bias_startup ≤ 2 µs
     - met
     - ``startup-ff_hot_low``
   * - startup
     - ss_rc_low
     - t_start_us 0.187, ibcc_ua 10.5
     - bias_startup ≤ 2 µs
     - met
     - ``startup-ss_rc_low``
   * - startup
     - ff_rc_high
     - t_start_us 0.109, ibcc_ua 9.35
     - bias_startup ≤ 2 µs
     - met
     - ``startup-ff_rc_high``
   * - wake
     - ss_hot
     - t_wake_us 3.68, t_ready_us 4.73
     - wakeup ≤ 5 µs
     - met
     - ``wake-ss_hot``
   * - wake
     - ff_cold_low
     - t_wake_us 3.07, t_ready_us 4.73
     - wakeup ≤ 5 µs
     - met
     - ``wake-ff_cold_low``
   * - wake
     - ff_hot_low
     - t_wake_us 3.13, t_ready_us 4.73
     - wakeup ≤ 5 µs
     - met
     - ``wake-ff_hot_low``
   * - wake
     - ss_rc_low
     - t_wake_us 3.2, t_ready_us 4.73
     - wakeup ≤ 5 µs
     - met
     - ``wake-ss_rc_low``
   * - wake
     - ff_rc_high
     - t_wake_us 3.41, t_ready_us 4.73
     - wakeup ≤ 5 µs
     - met
     - ``wake-ff_rc_high``
   * - rail_pull
     - ss_hot
     - err_pct 0.24, 0.21, 0.19 and 0.16 at 1, 1.4, 2 and 4 µs after the release, vcp_min_v −0.21
     - none (the main bench's function rows, ≤ 1 %, read from 1.4 µs)
     - runs
     - ``rail_pull-ss_hot``
   * - rail_pull
     - ff_cold_low
     - err_pct 0.066, 0.13, 0.17 and 0.18 at 1, 1.4, 2 and 4 µs after the release, vcp_min_v −0.08
     - none (the main bench's function rows, ≤ 1 %, read from 1.4 µs)
     - runs
     - ``rail_pull-ff_cold_low``
   * - rail_pull
     - ff_hot_low
     - err_pct 0.062, 0.12, 0.15 and 0.16 at 1, 1.4, 2 and 4 µs after the release, vcp_min_v −0.29
     - none (the main bench's function rows, ≤ 1 %, read from 1.4 µs)
     - runs
     - ``rail_pull-ff_hot_low``
   * - rail_pull
     - ss_rc_low
     - err_pct 0.16, 0.22, 0.25 and 0.26 at 1, 1.4, 2 and 4 µs after the release, vcp_min_v −0.05
     - none (the main bench's function rows, ≤ 1 %, read from 1.4 µs)
     - runs
     - ``rail_pull-ss_rc_low``
   * - rail_pull
     - ff_rc_high
     - err_pct 0.11, 0.055, 0.023 and 0.0022 at 1, 1.4, 2 and 4 µs after the release, vcp_min_v −0.11
     - none (the main bench's function rows, ≤ 1 %, read from 1.4 µs)
     - runs
     - ``rail_pull-ff_rc_high``

Every row is met at every crossing. The least margins are the X loop's phase margin at
ff_cold_low (51.2° with 10 pF), the bandwidth at ss_hot (6.02 MHz against 5 MHz) and the
Z offset at ss_rc_low (−56.4 nA at −40 °C against ±100 nA). The wake-up is slowest at
ss_hot (3.68 µs), where READY follows at 4.73 µs. The mux conveys at every crossing.
rail_pull has no row of its own: its error, |I(Z) + I(PAD)| in % of 40 µA at −20 µA,
includes the channel's static gain error there (0.002 to 0.26 %, the figure 4 µs after
the release), and 1 µs after the release it differs from that settled figure by 0.11 %
or less at every crossing (failures, note 17).

These runs simulate every block from its schematic. On the extracted core the X loop's
margin at 10 pF and the bandwidth at ss are the binding pair ("pin_conveyor — design
failures", note 14); the crossings were not run on the extracted core.

Earlier runs of the same target, before the sequencer's counts and the conveyor's input
pair and compensation were changed, failed two cases, both since mended: the
wake-up at ss_hot, where READY rose at 3.33 µs before Z was valid at 3.41 µs (note 11),
and the X loop at ff_hot_low with −20 µA, unstable with the input pair's 5/1 units
(note 15).
