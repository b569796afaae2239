Flow slack by corner
====================

The first reading of the stock flow's final stage found no slack for each corner. With ``CORNERS = slow fast``,
``report_worst_slack`` in ``6_finish.rpt`` and the metrics ``finish__timing__setup__ws`` and
``finish__timing__hold__ws`` in ``6_report.json`` give the worst over both corners, and each path report names only
the corner of its own worst path. The power report is the one section that the stock report splits by corner.
A bench reading those could not tell a slow-corner setup miss from a fast one, nor print one figure for each row.

The flow now sources ``flow/corner_report.tcl`` through its ``POST_FINAL_REPORT_TCL`` hook, in the same session
as the final report, after the extraction and with the derate in place. It writes the worst setup and hold slack of
each corner with ``worst_slack -corner`` into ``6_finish_corners.rpt``. The bench takes the four figures from there
and fails unless the worst of them equals the flow's own metric within 1 ps. They agreed in every bench run so far
(run sim3: 1.6284 ns setup at slow, 0.1218 ns hold at fast).
