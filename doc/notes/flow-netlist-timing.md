# Routed netlist timed without a technology

Timing the routed netlist in `openroad` stopped at `read_verilog` with ORD-2010 (no technology has been read), because openroad builds its database from the LEF views before it accepts a netlist. Reading the final database instead would bring in the flow's own multi-corner setup.

Each corner is therefore timed in the standalone OpenSTA binary (`sta`), which needs only the corner's Liberty, `6_final.v`, `6_final.spef` and `flow/constraint.sdc`. The route violations and the cell count are still read from `6_final.odb` in openroad.
