"""Each cell's calculated-against-simulated table: the shared machinery (compare) and one module a cell."""
