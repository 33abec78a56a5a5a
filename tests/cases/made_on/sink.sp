sink: a deck written for the tests of tools/results_table.py
.include ip/ndac.sp
.end
