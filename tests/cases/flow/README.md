# Flow report cases (tests/test_flow.py)

Short text files in the shapes that flow/flow.py reads from a run folder: the three OpenROAD
sessions' logs (sta_corner.tcl's `rafter_sta NAME = VALUE` lines), the detailed route's log
(DRT-0199 lines), the final metrics (6_report.json) and the final report's report_power
section (6_finish.rpt). They were written by hand for the test, in the formats of a real run;
the figures are made up. `good/` is a whole run folder; the others are single files with one
fault each.
