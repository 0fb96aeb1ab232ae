import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("trip_bench", ROOT / "benches" / "trip.py")
trip = importlib.util.module_from_spec(specification)
specification.loader.exec_module(trip)


# release timing

@pytest.mark.parametrize("period", [0.2, 0.2381, 0.25, 0.3, 30.0 / 121])
def test_later_releases_keep_the_phase_of_the_first_reference(period):
    capture, second, lead = trip.timing(period)
    cycles = capture / period
    assert cycles == pytest.approx(round(cycles), abs=1e-9)
    assert 0.01 <= trip.RELEASE_NS - capture < period + 0.01
    assert trip.LEAD_NS <= lead < trip.LEAD_NS + period
    turns = (trip.RELEASE_NS - capture - lead) / period
    assert turns == pytest.approx(round(turns), abs=1e-9)
    turns = (trip.RELEASE_NS - second) / period
    assert turns == pytest.approx(round(turns), abs=1e-9)
    assert abs(second - trip.SECOND_NS) <= 0.5 * period + 1e-9
    assert second - (trip.RELEASE_NS - capture) > 0


def test_capture_never_meets_the_release():
    capture, _, _ = trip.timing(trip.RELEASE_NS / 120)
    assert math.isclose(trip.RELEASE_NS - capture, trip.RELEASE_NS / 120)


# echoed runs

def test_runs_reads_scale_decision_det_and_rep():
    log = ("step 0 scale 0.987959 above 1.8 det 0.423806 rep 0.423168\n"
           "other line\n"
           "step 1 scale 0.980714 above -1.47412E-06 det 0.420879 rep 0.423168\n")
    assert trip.runs(log, "step", "search_1") == [
        [0.987959, 1.8, 0.423806, 0.423168], [0.980714, -1.47412e-06, 0.420879, 0.423168]]


def test_runs_raises_on_a_failed_measure():
    log = "reference 0 scale 1.263538 above  det 0.443991 rep 0.443784\n"
    with pytest.raises(RuntimeError, match="a measure failed"):
        trip.runs(log, "reference", "search_1")
