system: a deck written for the tests of tools/results_table.py
.include tests/cases/made_on/harness.inc
.end
