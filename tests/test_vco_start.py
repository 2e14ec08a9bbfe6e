import threading
import time
from types import SimpleNamespace

import pytest

from bench import ring


@pytest.fixture
def offsets(monkeypatch):
    table = {}
    monkeypatch.setattr(ring, "start_offsets", table)
    return table


def test_offsets_between_two_levels_are_interpolated(offsets):
    offsets.update({("tt", 25.0, 0.30): (16e-3, 26e-3), ("tt", 25.0, 0.40): (15e-3, 24e-3),
                    ("tt", 125.0, 0.35): (1.0, 1.0)})
    assert ring.fitted_offsets(("tt", 25.0, 0.35)) == pytest.approx((15.5e-3, 25e-3))


def test_offsets_beyond_the_levels_follow_their_line(offsets):
    offsets.update({("tt", 25.0, 0.40): (15e-3, 24e-3), ("tt", 25.0, 0.30): (16e-3, 26e-3)})
    assert ring.fitted_offsets(("tt", 25.0, 0.45)) == pytest.approx((14.5e-3, 23e-3))
    assert ring.fitted_offsets(("tt", 25.0, 0.15)) == pytest.approx((17.5e-3, 29e-3))


def test_two_close_levels_give_no_slope(offsets):
    offsets.update({("tt", 25.0, 0.35): (15.5e-3, 25e-3), ("tt", 25.0, 0.3584): (15.0e-3, 25.1e-3)})
    assert ring.fitted_offsets(("tt", 25.0, 0.45)) == pytest.approx((15.0e-3, 25.1e-3))


def test_new_temperature_follows_the_line_through_two_others(offsets):
    offsets.update({("tt", 25.0, 0.3584): (15.4e-3, 25.1e-3), ("tt", -40.0, 0.3557): (15.0e-3, 24.5e-3),
                    ("tt", -40.0, 0.20): (9.0, 9.0), ("slow", 125.0, 0.36): (1.0, 1.0)})
    share = 100 / 65
    assert ring.fitted_offsets(("tt", 125.0, 0.364)) == pytest.approx((15.4e-3 + 0.4e-3 * share,
                                                                         25.1e-3 + 0.6e-3 * share))


def test_first_temperature_copies_and_nothing_learnt_gives_none(offsets):
    assert ring.fitted_offsets(("tt", 25.0, 0.35)) is None
    offsets[("tt", 25.0, 0.3584)] = (15.4e-3, 25.1e-3)
    assert ring.fitted_offsets(("tt", -40.0, 0.3557)) == (15.4e-3, 25.1e-3)


def test_bias_levels_are_run_once_for_callers_at_once(monkeypatch):
    runs = []
    log = "vcm = 0.358\nibias = 0.39\nvstn = 0.43\nxbias.ngate = 0.33\nxbias.pptat = 0.43\n"

    def deck(corner, name, body, temp=None):
        runs.append(name)
        time.sleep(0.05)
        return log

    monkeypatch.setattr(ring, "bias_points", {})
    monkeypatch.setattr(ring, "has_bias", lambda corner: True)
    monkeypatch.setattr(ring.ngspice, "run", deck)
    corner = SimpleNamespace(name="tt", temp=25.0)
    found = []
    threads = [threading.Thread(target=lambda: found.append(ring.bias_point(corner))) for _ in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert runs == ["bias_op_25"]
    assert all(levels["vcm"] == 0.358 for levels in found) and len(found) == 3
