"""PairedTank measurements: pure functions from simulated arrays to the figures the benches print.

Each function states its definition in its docstring; tests/ checks each against a signal whose
answer is known in closed form. The post scripts in benches/post/ read what a deck wrote and call them.
"""
