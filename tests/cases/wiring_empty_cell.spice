* wiring_empty_cell: a subcircuit with no element
.subckt empty A VSS
.ends empty
