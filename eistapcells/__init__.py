"""eistapcells: Magic 8.3 Tcl, xschem views and benches for IHP SG13G2 analog primitives."""

__version__ = "0.1.0"
