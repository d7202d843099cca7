import pytest

from scripts.main_job import verdict

PENDING = """waitune:spec:model_agreement       not built: the model does not exist yet
waitune:spec:noise                 not met: 95 to 138 uVrms
"""
MET = "row ones_fraction, met on the schematic: 0.629 (0.61 to 0.64) at tt\n"
UNBUILT = "row model_agreement, no value at tt\n"


def test_an_unbuilt_row_does_not_stop_the_job():
    assert verdict(MET + UNBUILT, PENDING, 1) == []
    assert verdict(UNBUILT + MET, PENDING, 1) == []


def test_a_missed_row_stops_the_job_even_when_pending():
    missed = "row noise, missed on the schematic: 138 uVrms (at most 70) at tt\n"
    assert len(verdict(MET + missed + UNBUILT, PENDING, 1)) == 1
    assert len(verdict(UNBUILT + missed, PENDING, 1)) == 1


def test_a_failed_run_with_every_row_met_stops_the_job():
    assert verdict(MET, PENDING, 1) != []
    assert verdict(MET, PENDING, 0) == []


@pytest.mark.parametrize("log", ["", "ones tt: fraction_pos=0.63\n", "garbled\nrow\n"])
def test_a_log_without_rows_stops_the_job(log):
    assert verdict(log, PENDING, 0) != []
