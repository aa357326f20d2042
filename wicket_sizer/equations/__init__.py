"""Design equations of the dissertation, one module a circuit, pure functions of floats in SI units."""
