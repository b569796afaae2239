Logic flow
==========

The control logic (``rtl/``, top ``ormeld_logic``) is taken from RTL to a routed layout by the stock OpenROAD
flow of the ihp-sg13g2 platform, as installed at ``$FLOW_HOME`` (``/opt/orfs/flow`` when it is unset).
``flow/run.sh`` calls the flow's own Makefile with ``flow/config.mk`` and runs every stage through
``6_final`` into ``build/flow``. Nothing in the flow is copied or wrapped. The project adds only files that the
flow reads through its configuration variables:

.. list-table::
   :header-rows: 1

   * - File
     - Read by the flow as
     - Purpose
   * - ``flow/config.mk``
     - ``DESIGN_CONFIG``
     - Design, corners, floorplan and repair settings
   * - ``flow/constraint.sdc``
     - ``SDC_FILE``
     - Clocks, port budgets and derates
   * - ``flow/post_cts.tcl``
     - ``POST_CTS_TCL``
     - Re-reads the constraints against the built clock tree, then repairs timing
   * - ``flow/make_tracks.tcl``
     - ``MAKE_TRACKS``
     - Routing tracks on the cell grid
   * - ``flow/fastroute.tcl``
     - ``FASTROUTE_TCL``
     - Global routing layers with a 0.3 capacity adjustment
   * - ``flow/corner_report.tcl``
     - ``POST_FINAL_REPORT_TCL``
     - Worst setup and hold slack of each corner in ``6_finish_corners.rpt``

The logic is read with the slang frontend that is built into Yosys. It synthesises to about 2100 cells, 277 of
them registers. The core is filled to 30 % with a placement density of 0.5, which gives a die of 359 x 359 um and
leaves the detailed router room on Metal2 and Metal3, where it spends most of the flow's time.

Clocks and port budgets
-----------------------

.. list-table::
   :header-rows: 1

   * - Clock
     - Port
     - Period
     - Source
   * - clk_logic
     - clk
     - 10.00 ns (100 MHz)
     - Reference divided by 2
   * - cnt_clk
     - cnt_clk
     - 16.67 ns (60 MHz)
     - Gated fb divided by 4 from the monitor

The two clocks are asynchronous (``set_clock_groups -asynchronous``). The feedback counter counts cnt_clk in its
own domain and is read by clk_logic only after the gate has closed and cnt_clk has stopped. Its clear, a clk_logic
register, is released while the gate is closed.

Every port budget is given against clk_logic, as the delay outside the logic in percent of its period. Once the
clock tree is built, the budgets count from the mean arrival of clk_logic at the registers, so a port path is timed
against the clock that its registers see. Inputs are driven by ``sg13g2_buf_4`` and every output carries 10 fF.

.. list-table::
   :header-rows: 1

   * - Ports
     - Direction
     - Outside, max
     - Outside, min
     - Reason
   * - reg_addr, reg_wdata, reg_we
     - input
     - 3.0 ns (30 %)
     - 0
     - The bus master launches on clk_logic
   * - reg_rdata
     - output
     - 3.0 ns (30 %)
     - 0
     - The bus master samples at the next edge. The read mux from reg_addr gets the remaining 4.0 ns
   * - rst_n
     - input
     - 5.0 ns (50 %)
     - 0
     - No synchroniser inside, so recovery and removal are timed and the reset tree is held to half a cycle
   * - flag_up, flag_dn, cnt_q0, cnt_q1
     - input
     - 5.0 ns (50 %)
     - 0
     - Asynchronous, each goes through a two-flop synchroniser. The budget only keeps the wire to the first flop short
   * - band, code, swallow, force, cal_up, cal_dn, pfd_en, gate, clear, lock
     - output
     - 5.0 ns (50 %)
     - 0
     - The analog switches settle over microseconds. The budget only keeps each path from its register short

Corners and derate
------------------

The flow times and repairs both corners in one session (``CORNERS = slow fast``). Every cell and net delay is
derated by 5 % (``set_timing_derate -early 0.95 -late 1.05``). The derate stays in the SDC that the flow writes at
each stage, so the final report includes it. It takes 0.30 ns of the slow corner's setup slack in the run below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
   * - slow
     - ``sg13g2_stdcell_slow_1p08V_125C.lib``
   * - fast
     - ``sg13g2_stdcell_fast_1p32V_m40C.lib``

The final stage extracts the routed layout with OpenRCX and the platform's rules, and times it at both corners.
Repair aims at 0.1 ns of setup and hold slack (``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``). Timing repair after
the clock tree is moved into ``flow/post_cts.tcl`` (``SKIP_CTS_REPAIR_TIMING = 1``), which first re-reads the SDC
with the tree built so that the port budgets follow it. Leaves of the clock tree hold 8 sinks at most
(``CTS_CLUSTER_SIZE``), the fanout limit of the library, and the root is buffered every 100 um
(``CTS_BUF_DISTANCE``).

The routing tracks of Metal1 to Metal5 are laid at 0.48 um in x (the site width) and 0.42 um in y (a ninth of the
3.78 um row), so that they meet the cells' pins. Filler cells are ``sg13g2_fill_1`` and ``sg13g2_fill_2`` without
decaps.

Running the flow
----------------

You run the flow alone with::

    make flow

It takes about 8 minutes on two threads, and exits non-zero when any stage fails. Its results, logs and reports
are under ``build/flow``. To run it and print its figures, run the flow bench::

    python3 flow/flow_bench.py

The bench writes the flow's output to ``flow.log`` in ``$SIGNOFF_DIR`` (``build/`` without it), prints each stage as
it starts, and reads these reports:

.. list-table::
   :header-rows: 1

   * - Figure
     - Source under build/flow
   * - setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
     - ``reports/.../6_finish_corners.rpt``, checked against the worst slack in ``logs/.../6_report.json``
   * - route_violations
     - ``detailedroute__route__drc_errors`` in ``logs/.../5_2_route.json``
   * - logic_area_um2
     - ``finish__design__instance__area__stdcell`` in ``logs/.../6_report.json``
   * - logic_power_mw
     - The slow corner's total in the report_power section of ``reports/.../6_finish.rpt``
   * - cpu_minutes
     - User and system time of the flow and every process that it started

A failed stage, a missing report, section or corner, or a number that cannot be read makes the bench exit non-zero.
In sign-off the bench is ``flow`` in ``signoff/ormeld.toml``, and ``signoff sim signoff/ormeld.toml flow`` runs it
alone.

Results
-------

The figures come from the routed and extracted layout, in the run ``signoff sim signoff/ormeld.toml flow`` on the
sources of this page (run folder ``sim3``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Setup slack, slow
     - at least 0 ns
     - 1.628 ns
   * - Hold slack, slow
     - at least 0 ns
     - 0.288 ns
   * - Setup slack, fast
     - at least 0 ns
     - 3.191 ns
   * - Hold slack, fast
     - at least 0 ns
     - 0.122 ns
   * - Detailed-route violations
     - 0
     - 0
   * - Standard-cell area
     -
     - 32703 um2
   * - Power, slow corner
     -
     - 2.65 mW
   * - CPU
     -
     - 11.7 minutes (7.3 minutes of wall time)

The worst setup path runs from reg_addr to the sequencer's ``best_error`` register. The antenna check after routing
found no violating net.

The power figure uses OpenSTA's default switching activity, not a simulated one. Registers and the clock tree draw
82 % of it. At the fast corner (1.32 V, -40 C) the same report gives 4.06 mW.
