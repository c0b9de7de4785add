# Equivalence report cases (tests/test_equiv.py)

Short files in the shapes that flow/equiv.py reads, written by hand for the test in the formats
of a real run (the points are made up):

- `status_*.txt`: a module's `equiv_status.txt` (Yosys's equiv_status output, which the bench
  tees into each module's folder): all proven, two unproven (one a bit of a vector), three
  undecided, and three that the bench must refuse: no status line (Yosys stopped before it),
  no point at all, and fewer unproven points listed than counted.
- `netlist.v`: a synthesised netlist in the form that the flow's synthesis writes (escaped
  names, flops `REG$_TYPE_` after the RTL register bit REG): a QN-only flop whose register net
  synthesis names through an inverter, one it does not name, one that drives a bit of a port
  vector, a flop with Q, a flop with no register name, a clock gate and a kept child module.
- `held.log`: the two OPT_DFF passes of a module's Yosys log (the RTL's, then the netlist's)
  with the lines that name the flops `opt_dff -sat` made constants (four of the RTL's, one of
  them by a flattened module's name; none of the netlist's).
