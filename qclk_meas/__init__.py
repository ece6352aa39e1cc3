"""Measurement code of the qclk benches: running ngspice, reading its output, edge timing, lock."""
