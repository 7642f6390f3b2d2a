"""Testbench commands of signoff's spec rows, each a module run as python -m bilt.benches.NAME."""
