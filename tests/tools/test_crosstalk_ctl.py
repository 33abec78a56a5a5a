#!/usr/bin/env python3
"""Tests of benches/crosstalk.ctl, the crosstalk deck's runs and figures.

Run from the project's root: python3 tests/tools/test_crosstalk_ctl.py
Each case prints 'ok' or 'FAIL'; the exit status is the count of failures.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from stand_in import near, number, run_deck as run  # noqa: E402
from tally import check, finish  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
KNOWN = ROOT / "tests" / "cases" / "crosstalk" / "known.sp"


known = KNOWN.read_text()

# known answers
result, figures = run(known)
check("known: ngspice exits 0 without errors", result.returncode == 0 and "Error" not in result.stderr,
      result.stderr[-400:])
for name, value in (("q_cat_idle_nc", -4.0), ("q_an_idle_nc", 4.04), ("charge_error_idle_pct", 1.0),
                    ("q_cat_kick_nc", -4.01), ("q_an_kick_nc", 4.06), ("charge_error_kick_pct", 1.24688),
                    ("dq_cat_pct", 0.25), ("dq_an_pct", 0.49505), ("dq_cat_on_pct", 0.5),
                    ("dq_an_on_pct", 0.49505), ("d_charge_error_pp", 0.24688)):
    check(f"known: {name} = {value}", near(figures, name, value, 2e-4 * max(1, abs(value))), figures.get(name))

# the larger of each rail's two bumps, with its sign, in every order
rails = {"vbn_cat": -20, "vcn_cat": -100, "vbp_cat": 10, "vcp_cat": 25,
         "vbn_an": 3, "vcn_an": -30, "vbp_an": 15, "vcp_an": 150}
for rail, value in rails.items():
    check(f"known: rail {rail} {value:+} mV", near(figures, f"rail_{rail}_kick_mv", value, 1e-3),
          figures.get(f"rail_{rail}_kick_mv"))
    check(f"known: rail {rail} flat in the idle run", near(figures, f"rail_{rail}_idle_mv", 0, 1e-6),
          figures.get(f"rail_{rail}_idle_mv"))

# kicks that take charge away: every change turns negative
reversed_kicks = re.sub(r"\{(-?)(\d+u) \* kick\}", lambda m: "{" + ("" if m[1] else "-") + m[2] + " * kick}",
                        known)
check("reversed: the case differs from the known one", reversed_kicks != known)
result, figures = run(reversed_kicks)
for name, value in (("dq_cat_pct", -0.25), ("dq_an_pct", -0.49505), ("dq_cat_on_pct", -0.5),
                    ("dq_an_on_pct", -0.49505)):
    check(f"reversed: {name} = {value}", near(figures, name, value, 2e-4), figures.get(name))
check("reversed: charge error 0.03 / 3.99 against the idle run's 1%",
      near(figures, "d_charge_error_pp", 0.03 / 3.99 * 100 - 1.0, 2e-4), figures.get("d_charge_error_pp"))

# the kicked run without its anodic phase: no figure of the idle run may stand in
no_anodic = re.sub(r"^(\+ \{at\(29\)\} 0 \{at\(29\) \+ tedge\}) 1\.2 \{at\(49\)\} 1\.2", r"\1 {1.2 * (1 - kick)} "
                   r"{at(49)} {1.2 * (1 - kick)}", known, flags=re.M)
check("no anodic phase: the case differs from the known one", no_anodic != known)
result, figures = run(no_anodic)
check("no anodic phase: the measure fails in the log", "failed" in result.stdout, result.stdout[-400:])
check("no anodic phase: ngspice reports the error", "Error" in result.stderr, result.stderr[-400:])
for name in ("q_an_kick_nc", "charge_error_kick_pct", "dq_an_pct", "d_charge_error_pp"):
    check(f"no anodic phase: {name} gets no value", number(figures, name) is None, figures.get(name))
check("no anodic phase: the idle run is still measured", near(figures, "charge_error_idle_pct", 1.0, 2e-4),
      figures.get("charge_error_idle_pct"))
check("no anodic phase: the cathodic change is still measured", near(figures, "dq_cat_pct", 0.25, 2e-4),
      figures.get("dq_cat_pct"))

# a rail missing: the rail before it must not stand in
no_vcp = re.sub(r"^Vcp .*\n(\+.*\n)*", "", known, flags=re.M)
check("no VCP: the case differs from the known one", no_vcp != known)
result, figures = run(no_vcp)
check("no VCP: ngspice reports the error", "Error" in result.stderr, result.stderr[-400:])
for phase in ("cat", "an"):
    for case in ("idle", "kick"):
        check(f"no VCP: rail_vcp_{phase}_{case}_mv gets no value",
              number(figures, f"rail_vcp_{phase}_{case}_mv") is None, figures.get(f"rail_vcp_{phase}_{case}_mv"))
check("no VCP: VBP is still measured", near(figures, "rail_vbp_an_kick_mv", 15, 1e-3),
      figures.get("rail_vbp_an_kick_mv"))

# garbled timing: without tdump_cs no window can be placed
no_timing = known.replace(".csparam tdump_cs={at(0)}\n", "")
check("no timing: the case differs from the known one", no_timing != known)
result, figures = run(no_timing)
check("no timing: ngspice reports the error", "Error" in result.stderr, result.stderr[-400:])
for name in ("dq_cat_on_pct", "dq_an_on_pct", "rail_vcn_cat_kick_mv", "rail_vcp_an_kick_mv"):
    check(f"no timing: {name} gets no value", number(figures, name) is None, figures.get(name))

finish()
