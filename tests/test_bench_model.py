import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model as bench  # noqa: E402


def test_points_cover_every_code_at_27_c_and_the_swept_codes_over_temperature():
    points = bench.compare_points()
    assert {(rng, code) for rng, code, temp in points if temp == 27.0} == {(rng, code) for rng in (0, 1) for code in range(32)}
    swept = {(rng, code) for rng, code, temp in points if temp != 27.0}
    assert swept == {(rng, code) for rng in (0, 1) for code in (0, 4, 10, 22, 28, 31)}
    assert min(temp for *_, temp in points) == -40.0 and max(temp for *_, temp in points) == 85.0


def test_supply_points_run_before_power_down_and_cover_the_fit():
    points = bench.supply_points()
    running = [point for point in points if point[0] == 1]
    assert points[:len(running)] == running
    fit = {(rng, code, temp) for rng in (0, 1) for code in (0, 16, 31) for temp in (-40.0, 27.0, 85.0)}
    assert fit < {(rng, code, temp) for _, rng, code, temp in running}
    assert {temp for en, rng, _, temp in points if not en and rng == 0} >= {-40.0, 27.0, 85.0}
    assert {rng for en, rng, _, _ in points if not en} == {0, 1}
