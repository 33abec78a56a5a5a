* harness written for the tests of tools/results_table.py
.include ip/benstim.sp
