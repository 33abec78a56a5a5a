# tests

- rtl/: the logic's own unit bench (benstim_ctrl_tb.sv) for one channel
  against a bench comparator that weighs each window's mean trim against a
  balance point, run by `make test-rtl`: every code and fraction and the
  ends of the range, cycle by cycle, with every amplitude and fine set and
  clear; the settle words with the DACs' turn-on, stims refused in a
  search, dropped in a pulse and held in the shorting phase, and recals
  from idle, during a pulse, beside a held stim and during a search.
- logic/: the logic's self-checking benches around the real-number model:
  ctrl_model_tb.sv, one channel (balance points inside an eighth for every
  trim code, the ends of the range, the safe state, stims refused before
  cal_done, reset in every pulse phase, amplitude 0, the anodic trim with
  fine set and clear, the charge of a full-scale pulse);
  engine_model_tb.sv, four channels around four model channels
  (model/benstim_channels_rnm.sv: the lockstep search over different
  balance points, the staggered turn-on, one span at a time checked every
  cycle, stims swept around each span's end and the recal's edge, every
  stim edge one pulse or one flag, recals that follow moved balances); and
  the reset test from an unknown state (ctrl_reset_tb.sv, at one and four
  channels). benches/logic.sh runs them as the signoff bench `logic`.
  tally.svh (checks and their count) and time_trim.svh (the anodic time
  trim worked in real arithmetic) are shared with rtl/'s bench,
  search_reference.svh (the code and fraction that the search keeps, and
  the anodic code trim) and balance_params.svh (the model's parameter file
  for a balance point) by the two benches around the model.
- flow/: tests of flow/figures.py, the reader of the OpenROAD flow's
  reports, run by `make test-flow`.
- layout/: the placement check of both arrays' tables, with swapped
  tables, and each layout script's refusal of a failing table.
- faults/: planted faults, each a patch whose first lines say that it is a
  deliberate test bug; signoff applies each to a copy of the tree
  (sink_bits_reversed, pdac_array_wrong_track, ndac_array_wrong_track,
  trim_lines_swapped, logic_wrong_sense, fraction_wraps, arbiter_early,
  recal_stale, recal_mid_pulse).
- tools/: tests of the project's measurement, report and plot scripts
  (benches/model.py, tools/*.py, and the control scripts of the
  multi-channel and crosstalk decks, benches/channels.ctl and
  benches/crosstalk.ctl, on stand-in decks of known figures), run by
  `make test-tools`, and of
  tools/kit_rules.py (`make test-kit-rules`), of benches/rail_drop.py
  (`make test-rail-drop`) and of the array benches, the source array's
  trim steps and the sink array's DNL and INL, on stand-in arrays of known
  figures from cases/array/ and cases/sink_array/
  (`make test-array-benches`).
- tally.py: the Python tests' shared check: each case prints 'ok' or
  'FAIL' with its name, and a script's exit status is its count of
  failures.
- stand_in.py: ngspice on a stand-in deck and the figures it prints, shared
  by the tests of the decks' control scripts.
- cases/: test inputs written for this project, one folder a script; where
  a script typed them out, it lies beside them and says so.
