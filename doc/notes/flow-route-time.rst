Flow routing time
=================

The first complete run of the logic through the stock flow, at 40 % core utilisation and a placement density of
0.6, met every row (1.449 ns setup slack at slow, 0.114 ns hold slack at fast, no violation after routing), but
took 14.9 CPU minutes on two threads, against the 15 minutes that the plan gives the logic bench and the flow
together. The detailed router took two thirds of it: 615 violations on Metal2 and Metal3 after its first pass,
cleared in four passes. Pin access runs twice, once before global routing and again in the detailed router, at
about 1.6 CPU minutes each.

Denser and sparser floorplans were run on one thread each (run folder ``variants``). The flow gives the same
layout on one thread and on two.

.. list-table::
   :header-rows: 1

   * - Utilisation, density
     - Violations after the first pass
     - Detailed routing
     - CPU, whole flow
     - Die
     - Setup slack, slow
   * - 55 %, 0.7
     - 740
     - 797 s
     - 16.3 min
     - 75279 um2
     - 1.585 ns
   * - 40 %, 0.6
     - 615
     - 613 s
     - 12.9 min
     - 99660 um2
     - 1.449 ns
   * - 30 %, 0.5
     - 608
     - 491 s
     - 11.2 min
     - 128960 um2
     - 1.628 ns
   * - 25 %, 0.45
     - 627
     - 481 s
     - 11.5 min
     - 152135 um2
     - 1.973 ns

The flow now uses 30 % and 0.5. On two threads it took 12.3 CPU minutes and 8.0 minutes of wall time, and 11.7 to
13.3 CPU minutes in the bench runs sim2 and sim3, with other jobs on the machine. Two threads cost about 10 % more
CPU than one, for 40 % less wall time.
