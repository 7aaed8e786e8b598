"""IBIS models from transistor-level pad netlists, with ngspice."""
