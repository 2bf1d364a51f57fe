"""Deliberate test bugs: each module here plants a fault in a COPY (a netlist, a cell record, a
routed GDS, a Liberty text) for a test to show that a check catches it. Nothing in ogris/, block/
or bench/ imports them (tests/test_18_hygiene.py)."""
