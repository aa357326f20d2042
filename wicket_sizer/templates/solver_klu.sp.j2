* ngspice's KLU sparse solver: the RC extraction's VDD and VSS meshes (some 7,700 resistors) make each factorisation
* of the default solver slow (design review DR-67). The noise bench keeps the default: ngspice runs no .noise with KLU.
.options klu
