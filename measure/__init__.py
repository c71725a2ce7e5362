"""Eritrip testbench measurements."""
