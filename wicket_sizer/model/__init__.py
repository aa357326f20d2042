"""Each cell's model from the device tables, without ngspice: one module a cell."""
