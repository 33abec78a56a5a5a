#!/usr/bin/env python3
"""Tests of benches/channels.ctl, the figures of the pair and four decks.

Run from the project's root: python3 tests/tools/test_channels_ctl.py
Each case prints 'ok' or 'FAIL'; the exit status is the count of failures.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from stand_in import near, run_deck as run  # noqa: E402
from tally import check, finish  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
KNOWN = ROOT / "tests" / "cases" / "channels" / "known.sp"


known = KNOWN.read_text()

# known answers, each channel's own
result, figures = run(known)
check("known: ngspice exits 0", result.returncode == 0, result.stderr[-400:])
check("known: search cycles 77", near(figures, "search_cycles", 77, 0), figures)
check("known: first decision 24.5 us after 90%", near(figures, "first_decision_us", 24.5, 0.01), figures)
for rail, value in (("vbn", 0.05), ("vcn", -1.0), ("vbp", 0.02), ("vcp", 0.7)):
    check(f"known: {rail} at the window against idle, sign kept",
          near(figures, f"rail_{rail}_mv", value, 0.002), figures)
check("known: channel 0 code 16, fraction 6",
      near(figures, "trim_code_0", 16, 0) and near(figures, "trim_frac_0", 6, 0), figures)
check("known: channel 1 code 15, fraction 3",
      near(figures, "trim_code_1", 15, 0) and near(figures, "trim_frac_1", 3, 0), figures)
check("known: channel 0 charge error 0.2/186", near(figures, "charge_error_pct_0", 0.10753, 2e-4), figures)
check("known: channel 1 charge error 0.9/180", near(figures, "charge_error_pct_1", 0.5, 2e-4), figures)
check("known: settled imbalance keeps its sign",
      near(figures, "settled_imbalance_pct_0", 0.10753, 2e-4)
      and near(figures, "settled_imbalance_pct_1", -0.5, 2e-4), figures)
check("known: latencies 3 and 53 cycles from the stim edge",
      near(figures, "latency_cycles_0", 3, 0) and near(figures, "latency_cycles_1", 53, 0), figures)
check("known: waits 0 and 50 cycles beyond the shortest latency",
      near(figures, "wait_cycles_0", 0, 0) and near(figures, "wait_cycles_1", 50, 0), figures)

# the channels listed the other way round: the same figure under each name
result, swapped = run(known.replace("set channels = ( 0 1 )", "set channels = ( 1 0 )"))
check("order: each channel keeps its figures",
      all(swapped.get(name) == figures.get(name)
          for name in ("charge_error_pct_0", "charge_error_pct_1", "latency_cycles_0", "latency_cycles_1",
                 "wait_cycles_0", "wait_cycles_1")),
      swapped)

# channel 1's phases missing: no figure of channel 0 may stand in for it
result, missing = run(re.sub(r"^Vel1 .*$", "Vel1 c1_el 0 0", known, flags=re.MULTILINE))
check("missing: the measure fails in the log", "failed" in result.stdout, result.stdout[-400:])
check("missing: channel 1 gets no charge error",
      not near(missing, "charge_error_pct_1", 0.10753, 1) and not near(missing, "charge_error_pct_1", 0.5, 1),
      missing)
check("missing: channel 0 still measured", near(missing, "charge_error_pct_0", 0.10753, 2e-4), missing)

# channel 1's dump missing after the stim: no latency, and no wait of channel 0's
result, no_dump = run(re.sub(r"^Vsnk1 .*$", "Vsnk1 c1_snk4 0 pwl(0 0 20.5u 0 20.502u 1.2 85.5u 1.2 85.502u 0)",
                             known, flags=re.MULTILINE))
check("no dump: channel 1 gets no latency", "latency_cycles_1" in no_dump
      and not near(no_dump, "latency_cycles_1", 3, 100), no_dump)
check("no dump: channel 1 gets no wait", not near(no_dump, "wait_cycles_1", 0, 100), no_dump)

finish()
