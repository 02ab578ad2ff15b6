"""Running ngspice and reading what it prints"""

import pytest

from trng import ngspice

RC = """* rc step
v1 in 0 pulse(0 1 0 1p 1p 1 2)
r1 in out 1k
c1 out 0 1n
.control
tran 10n 5u
meas tran t63 when v(out)=0.632 rise=1
let tau_us = t63*1e6
echo "tau_us = $&tau_us"
{extra}
.endc
.end
"""


def test_an_rc_time_constant(tmp_path):
    values = ngspice.measures(ngspice.run(RC.format(extra=""), tmp_path, "rc"))
    print(values)
    assert values["tau_us"] == pytest.approx(1.0, rel=0.01)
    assert ngspice.need(values, "TAU_US") == [values["tau_us"]]


def test_a_failed_measure_fails_the_run(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(RC.format(extra="meas tran never when v(out)=2 rise=1"), tmp_path, "rc")


def test_a_broken_deck_fails_the_run(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(RC.replace("r1 in out 1k", "x1 in out nosuchcell"), tmp_path, "rc")


def test_reading_figures():
    values = ngspice.measures("period0_ns = 99.5\nt63                 =  1.000000e-06 targ=  1e-06\nnoise line\n")
    assert values == {"period0_ns": 99.5, "t63": 1e-06}
    with pytest.raises(ngspice.SimulationError):
        ngspice.need(values, "period1_ns")
