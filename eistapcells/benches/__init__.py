"""Command benches for signoff: each runs ngspice on an xschem testbench and prints its figures."""
