import json
import math

import numpy
import pytest

from dromo import kept, newton, search
from dromo.kept import KeptError


class Figures:
    def __init__(self):
        self.end = {"xin": 0.1401234567, "x1.vf": 0.12}
        self.last = {"xin": 0.14, "x1.vf": 0.1199}


def outcome(root):
    point = newton.Point(numpy.array([math.log(250.0), 140.0]), numpy.zeros(2), numpy.ones(2),
                         {"figures": Figures(), "im": 250e-9})
    found = search.Outcome(reason="" if root else "no root: Rnet stays negative", last=point, first=point)
    if root:
        found.root = search.Root(point, numpy.array([[2.0, 0.1], [0.3, -4.0]]), {}, 6, point.extra["figures"])
    return found


class Finder:
    plan = search.Plan(["xin"], 16, {}, 0j, {}, retained={"xin": 0.98, "x1.vf": 0.2},
                       candidates=["xin", "x1.vf"])


@pytest.mark.parametrize("root", [True, False])
def test_round_trip(tmp_path, root):
    record = kept.record("tt", Finder(), outcome(root), "abc1234")
    kept.write(record, tmp_path)
    again = kept.read("tt", tmp_path)
    assert again["root"] is root and again["im"] == pytest.approx(250e-9)
    assert again["x"] == {"xin": 140.0} and again["unknowns"] == ["xin"]
    assert again["end"]["xin"] == pytest.approx(0.1401235, abs=1e-9)
    assert again["jacobian"] == ([[2.0, 0.1], [0.3, -4.0]] if root else None)
    assert again["generator"] == "python -m dromo.kept tt on abc1234"


def test_a_missing_or_garbled_start_fails(tmp_path):
    with pytest.raises(KeptError, match="no kept start"):
        kept.read("tt", tmp_path)

    kept.path("tt", tmp_path).write_text("{ not json")
    with pytest.raises(KeptError, match="Expecting"):
        kept.read("tt", tmp_path)

    record = kept.record("tt", Finder(), outcome(True))
    for key, value, message in [("corner", "ff_hot", "kept for ff_hot"), ("im", -1e-9, "positive"),
                                ("im", float("nan"), "positive"), ("end", {"xin": "x"}, "not a number")]:
        broken = dict(record, **{key: value})
        kept.path("tt", tmp_path).write_text(json.dumps(broken))
        with pytest.raises(KeptError, match=message):
            kept.read("tt", tmp_path)
    del record["last"]
    kept.path("tt", tmp_path).write_text(json.dumps(record))
    with pytest.raises(KeptError, match="no last"):
        kept.read("tt", tmp_path)


def test_a_rootless_search_keeps_its_first_standing_point():
    found = outcome(False)
    wandered = newton.Point(numpy.array([math.log(1500.0), 190.0]), numpy.zeros(2), numpy.ones(2),
                            {"figures": Figures(), "im": 1500e-9})
    found.last = wandered
    record = kept.record("tt", Finder(), found)
    assert record["im"] == pytest.approx(250e-9) and record["x"] == {"xin": 140.0}
    found.first = None
    assert kept.record("tt", Finder(), found)["im"] == pytest.approx(1500e-9)


def test_nothing_to_keep():
    with pytest.raises(KeptError, match="nothing to keep"):
        kept.record("tt", Finder(), search.Outcome(reason="no root"))


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_the_committed_starts_read(corner):
    found = kept.read(corner)
    assert found["corner"] == corner and found["generator"].startswith(f"python -m dromo.kept {corner}")
    assert set(found["unknowns"]) <= set(found["candidates"]) and set(found["x"]) == set(found["unknowns"])
