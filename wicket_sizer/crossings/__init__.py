"""Each cell at the crossings that the specification's ranges allow and its corners do not hold: one module a cell."""
