# The pair bench under mismatch

Two channels of benstim4 share the bias rails and the lockstep search, and
each is fed from the star by its own supply branch (ip/channel_pair.sp).
If the feed were shared, channel 1's rails would move with channel 0's
current in the search but not in channel 1's own pulse, and its trim would
be set against a different sink than it drives (DR24). The record checks
it: each of 4 fixed mismatch seeds runs the pair bench twice at tt, once
with both channels searching (hold0 = 0) and once with channel 0's DAC
controls held low by bench switches through the search (hold0 = 1), so
that channel 1 searches alone. Channel 1's balance point, code plus
fraction, must agree within one eighth of a step. The seeds give the two
channels different balance points, so a swapped comparator input or trim
vector between the channels would show as well.

## Run

    signoff sim benches/pair_mc.toml pair --corner tt -j 4 --out build/pair-mc
    python3 tools/pair_mc_table.py build/pair-mc/spec/values.csv 127a7ff

These are the commands of `make pair-mc` with four runs at a time instead
of eight, because other runs shared the 8-core machine. The nine runs (the
nominal one and 4 seeds twice) started from the deck of commit 8f92c92,
with the stim 3.2 us after cal_done; their figures were read at the runs'
ends by benches/channels.ctl as at commit 127a7ff, whose changes from
8f92c92 touch only the rails' idle values and the wait, which this record
does not use, and move the stim to 8.2 us after cal_done. Each run took 21
to 25 minutes of wall time with eight to ten runs on the machine, the nine
72 minutes in all.

## Results

| sample | channel 0, code + eighths | channel 1 beside it | channel 1 alone | distance (eighths) | channel 0 charge (%) | channel 1 charge, beside / alone (%) |
|---|---|---|---|---|---|---|
| 1 | 14.375 | 14.375 | 14.375 | +0 | 0.0544 | 0.0716 / 0.0721 |
| 2 | 18.875 | 18.125 | 18.125 | +0 | 0.0138 | 0.0386 / 0.0411 |
| 3 | 14.750 | 14.000 | 14.000 | +0 | 0.0082 | 0.0064 / 0.0080 |
| 4 | 14.750 | 14.125 | 14.000 | +1 | 0.0015 | 0.0553 / 0.0612 |

Channel 1 keeps the same balance point with channel 0 beside it and alone
in three seeds, and one eighth higher beside it in sample 4; the limit is
one eighth. Every pulse's charge error lies within 0.072% (row 0.2%), and
channel 1's charge moves by at most 0.006 pp between the two searches. The
nominal run gives both channels 16 + 6/8 and charge errors of 0.039% and
0.030%.

The table is printed by tools/pair_mc_table.py from the run's values.csv;
the nominal run's figures are from its run.log.
