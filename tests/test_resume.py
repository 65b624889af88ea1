# ============================================================================
# test_resume.py           tolerance tightened at a stop of the run bench
# ============================================================================

import re

import numpy as np

from tests.conftest import ROOT

DECK = """* diode clamp
v1 in 0 sin(0 1 10k)
r1 in out 1k
c1 out 0 10n
d1 out 0 clamp
.model clamp d
.options reltol=1e-2
.tran 1u 2m
.control
set num_threads=1
save out
stop when time > 1m
run
{change}
delete all
resume
wrdata clamp.data out
.endc
.end
"""


def points_after_stop(ngspice, change):
    folder = ngspice(DECK.format(change=change))
    time = np.loadtxt(folder / "clamp.data")[:, 0]
    return np.count_nonzero(time > 1.01e-3)


# ----------------------------------------------------------------------------
# ngspice takes a new tolerance when the netlist's .tran resumes
# ----------------------------------------------------------------------------
def test_tolerance_changed_at_a_stop_applies_after_it(ngspice):
    loose = points_after_stop(ngspice, "")
    tight = points_after_stop(ngspice, "option reltol=1e-6 trtol=1")
    assert tight > 1.5 * loose


def test_run_bench_tightens_its_tolerance_at_settled():
    text = (ROOT / "benches" / "run.sp").read_text()
    control = text[text.index(".control"):text.index(".endc")]
    assert re.search(r"^\.tran\s", text, re.M)
    assert not re.search(r"^\s*tran\s", control, re.M)
    steps = [line.strip() for line in control.splitlines()
             if re.match(r"\s*(option reltol|stop when|run|resume)\b", line)]
    assert steps == ["option reltol=1e-3", "stop when v(settled) > 0.8", "run",
                     "option reltol=1e-4", "resume"]
