==================================
pin_conveyor — the sequencer flow
==================================

The wake-up sequencer (rtl/seq.sv) is taken through the stock OpenROAD-flow-scripts flow
in ``$FLOW_HOME`` on the sky130hd platform: Yosys synthesis, floorplan with tap cells and
the platform's power grid, global and detailed placement, clock tree synthesis (which
finds no clock net to buffer, see below), global
and detailed routing, fill, and the final report with extraction by OpenRCX. ``make seq``
runs flow/run.sh, which starts from an empty work area in build/flow, adds the flow's
KLayout DRC of the final GDS, queries the final database with OpenSTA (flow/timing.tcl),
and writes the two netlists that the benches simulate into build/seq. None of the flow's
own files is copied into the project. The settings are in flow/config.mk and the
constraints in flow/seq.sdc.

Settings
--------

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - ``CORNERS``
     - ``slow fast``
     - the flow repairs and reports both corners in one run
   * - ``SLOW_LIB_FILES``
     - sky130_fd_sc_hd__ss_n40C_1v60
     - the macro's slow corner is cold, at 1.62 V
   * - ``FAST_LIB_FILES``
     - sky130_fd_sc_hd__ff_n40C_1v95
     - the fastest library of the kit inside the macro's range, for hold
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - hold is repaired to a margin on the estimated parasitics
   * - ``ABC_CLOCK_PERIOD_IN_PS``
     - 100000
     - the flow would otherwise pass the SDC's period in ns to ABC, which reads ps
   * - ``ABC_AREA``, ``ADDER_MAP_FILE``
     - 1, empty
     - area mapping, and no half-adder cells for the 5-bit counter
   * - ``DONT_USE_CELLS``
     - ``sky130_fd_sc_hd__clkdlybuf4s*`` (added to the platform's list)
     - delay cells stay out of the logic
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40 %, 0.6
     -
   * - ``DONT_BUFFER_PORTS``
     - 1
     - the ports are nets inside the macro, and a buffer on CLK would toggle in power-down
   * - ``CTS_ARGS``
     - ``-clk_nets CLK -dont_use_dummy_load``, buffers clkbuf_1 and clkbuf_2
     - CLK's one sink is u_clkin, so no tree is built and u_clkin and u_cg drive their 7 and 9 registers directly; a tree's buffer stages made each CLK edge about three times as costly in the whole-macro transients (failures, note 37); dummy loads would toggle with the clock, and the final report stops on them
   * - ``OR_SEED``
     - 1
     - fixed seed of the detailed router
   * - ``CDL_FILE``
     - the kit's sky130_fd_sc_hd.cdl (``override``)
     - the platform names its own copy of the cells' CDL
   * - ``NUM_CORES``
     - ``nproc`` unless set
     -

Constraints
-----------

CLK is a 10 MHz clock (100 ns) with 0.5 ns of setup and 0.1 ns of hold uncertainty. It
reaches the registers through the static gate u_clkin (and2b, held low by PD) and, for
the state, the latched SEL and the counter, through the kit clock gate u_cg (dlclkp).
Both cells are part of the propagated clock, so the skew across u_cg is timed, and the dlclkp's GATE has its own setup and hold checks. The gating check that
OpenSTA infers at u_clkin is kept. Every cell and net delay is derated by 5 %, early
0.95 and late 1.05.

Inputs are driven by a kit buf_2. The outputs carry their loads: 0.15 pF on each ENF (the
gates of one force switch and their route), 0.05 pF on each ENS and on ENL (the small
sense and local switches), 0.6 pF on ENA (the conveyor's 0.5 pF wake-up
boost capacitor and its route) and 0.05 pF on READY. Every output must settle within
half a cycle (output delay 50 ns, and 0 ns for hold). PD, SEL0 and SEL1 are
asynchronous and enter the two-flop synchronisers rst_q, sel_m and sel_s. Their paths
into registers are bounded at 10 ns in place of setup and recovery, and have no hold
check. The combinational path from SEL to READY, which drops READY at once, is timed
within the outputs' half cycle.

Results
-------

The figures below come from ``make seq`` from an empty build/flow and build/seq on the
sources of commit ee77970 (N_READY 24), the flow of CI on 5b8bf47 (run F3), read from that run's final database
(6_final.odb with the OpenRCX parasitics, one extraction for both corners), its reports
and flow/timing.tcl's query (build/flow/reports/sky130hd/seq/base/seq_timing.rpt).

.. list-table::
   :header-rows: 1

   * - corner
     - worst setup slack
     - worst hold slack
   * - slow (ss_n40C_1v60)
     - 9.695 ns, sel_m[0] D (the 10 ns bound on SEL)
     - 0.542 ns, cnt[2] RESET_B
   * - fast (ff_n40C_1v95)
     - 9.919 ns, sel_m[0] D
     - 0.127 ns, sel_s[1] D

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - routing violations (detailed router, final iteration)
     - 0
   * - antenna violations (check_antennas on the final database)
     - 0
   * - DRC violations (the platform's KLayout deck on 6_final.gds)
     - 0
   * - max slew and max capacitance violations
     - 0 and 0
   * - standard cells (taps and fill aside)
     - 111 in run F2 (bd8b273), 1021 µm² at 51 % utilisation in F2 and F3; 16 flops and the clock gate
   * - of which clock tree buffers, placement repair buffers, hold buffers
     - 0, 7, 4
   * - tap cells
     - 27
   * - die
     - 48.4 × 48.4 µm
   * - transistors in build/seq/seq.spice (the kit's SPICE cells)
     - 902
   * - run time of ``make seq`` (run F2 on bd8b273, NUM_CORES=2)
     - 73 s

doc/seq_layout.png shows the routed block of run F2 on bd8b273, which differs from F3
only in N_READY (``make seq-png``).

.. image:: seq_layout.png

The synthesised netlist that the benches used before had 61 cells and 799 transistors.
The routed one is larger by the buffers and upsized gates that drive the outputs' loads
within the Liberty's slew and capacitance limits, by the hold buffers, and by ABC's own
sizing. The kit's Liberty at ff_100C_1v95 sums the 111 cells' leakage to 1207 nW, or
0.62 µA at 1.95 V, against 1122 nW for the 102 cells of run F1 and 832 nW for the 61
cells of the synthesised netlist. The power-down row's figure comes from the transistor
models (see below).

Netlists of the benches
-----------------------

The analog benches simulate build/seq/seq.spice as the cell ``seq`` of
signoff/pin_conveyor.toml. It is written by OpenROAD's ``write_cdl`` from the routed
database against the kit's CDL masters (sky130_fd_sc_hd.cdl), so each instance's pins
follow the kit's subcircuit, whose order the kit's SPICE library shares. The writer
leaves the fill cells out and keeps the tap cells, which contain no device. It lists the
ports in the database's order, alphabetical with the supplies last, so run.sh puts the
``.SUBCKT`` line into the order ``CLK PD SEL0 SEL1 ENF0 ENF1 ENF2 ENF3 ENS0 ENS1 ENS2
ENS3 ENL ENA READY VDD VSS``,
in which spice/pin_conveyor.spice and the benches connect it, after checking that the
writer's ports are exactly these. Nothing else in the writer's output is changed. run.sh
also fails when CLK drives anything but u_clkin, because a buffer ahead of the gate
would toggle in power-down. signoff takes the sky130_fd_sc_hd subcircuits from the kit.

The netlist run of the logic bench (``bash tb/run_seq_tb.sh netlist``) simulates
build/seq/seq.v, the flow's final Verilog (6_final.v, without the physical-only cells),
with the kit's functional cell models in Icarus. Under signoff it first checks that this
Verilog and the seq subcircuit that signoff simulates hold the same kit cells, as many
of each, the physical-only cells aside.

.. list-table::
   :header-rows: 1

   * - run, on this netlist
     - figures
     - view
   * - ``bash tb/run_seq_tb.sh rtl --gate`` and ``netlist --gate``
     - failures 0, x_outputs 0 (both)
     - RTL, routed netlist
   * - ``seq_tb`` in CI (the project README, section "Results")
     - failures 0, x_outputs 0
     - routed netlist
   * - ``supply`` at ff in CI
     - idd_pd_ua 0.0273, idd_on_ua 272.7 (the active row is judged at tt only)
     - extracted core, schematic pads, mux and Z load, sequencer as kit cells
   * - ``wake`` at tt, ss and ff in CI
     - t_wake_us 3.42, 4.26 and 3.11; t_ready_us 4.73
     - as above
   * - ``main`` at tt, ss and ff in CI
     - err_pct 0.144, 0.319 and 0.106
     - as above

The figures of the table above are from runs on the netlist of run F1, before the
sense and local-switch enables; the benches now run on run F3's, without a clock tree,
and their figures are in the datasheet. The planted fault seq_ready_late, which signoff
applies to a copy of the project and rebuilds with ``make seq``, gives 70 failures in the
netlist run of the logic bench (run on bd8b273, outside CI).

The flow bench
--------------

The command bench ``flow`` runs ``python3 flow/figures.py build/flow`` on the reports of
the last ``make seq``. It prints ``slack_ns``, the worst setup or hold slack of the two
corners (every check, recovery, removal, gating and the bounds included), and
``violations``, the sum of the detailed router's final count, the antenna violations and
the KLayout DRC items. The router's count must agree with its DRC report. A missing or
unreadable report, a timing query that did not finish, a corner or check without a path,
and any warning of ``check_setup`` (an unconstrained endpoint or a missing delay) make
the bench fail, and it prints no figure. The rows ``seq_slack`` and ``seq_route`` judge
the two figures in ``signoff run``; ``make seq-test`` prints them.

Not run
-------

The flow's own LVS (``make lvs``) is not run, because it fails as installed. The routed
block is not checked by Magic's DRC nor by netgen's LVS, and its GDS is not used by any
other layout. OpenRCX extracts one parasitic corner, which both timing corners use.
``RECOVER_POWER`` cannot be used with two corners, because the flow's power report is
called without a scene and stops the global routing step.
