# Flow report cases (tests/test_flow.py)

Short text files in the shapes that flow/flow.py reads from a run folder: the three OpenROAD
sessions' logs (sta_corner.tcl's `rafter_sta NAME = VALUE` lines), the detailed route's log
(DRT-0199 lines), the final metrics (6_report.json) and the final report's report_power
section (6_finish.rpt). They were written by hand for the test, in the formats of a real run;
the figures are made up. `good/` is a whole run folder; the others are single files with one
fault each.

`syn/syn_slow.log` is the short flow bench's session (flow/flow.py syn, flow/sta_floorplan.tcl):
its `rafter_sta` lines are those of a real run (flow/flow.py syn on 9e418ec: its floorplan at
the slow library corner), the session's reports between them left out.

The typical session also prints the logic's power at the logic bench's own activity in three
windows (`rafter_sta adapt_*`, `trained_*` and `trained_chk_off_*`: TRAINED with the PRBS
checker's clock off), and `good/` holds what flow/flow.py reads beside it:
`sta_typical_cells.txt` (the session's cells, their power in each window and their pins' nets:
17 cells, written by hand so that every rule of flow.module_table is met once, and summing to
the session's power; the third window's column is 0.9 of TRAINED's) and `activity/` (the headers
of tb/logic_bench.py activity's files, with two lines of bits; the VCDs are not kept), and the
same for the session at the gate-level activity (`sta_typical_gate.log`,
`sta_typical_gate_cells.txt`: the cells at 0.8, 0.75 and 0.675 of their power, `activity_gate/`).
