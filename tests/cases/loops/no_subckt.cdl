* a netlist with no subcircuit
