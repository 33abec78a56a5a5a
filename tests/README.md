# tests

- rtl/: the logic's own bench (benstim_ctrl_tb.sv), run by `make test-rtl`.
- faults/: planted faults; signoff applies each patch to a copy of the tree.
- tools/: tests of the project's report and plot scripts, run by
  `make test-tools`, with their inputs in cases/.
- cases/: test inputs written for this project (made-up signoff run folders and
  waveform files).
