import math

import numpy as np
import pytest

from wicktail import loop

PLAN = dict(kvp_hz_per_v=150e6, kvi_hz_per_v=75e6, ip_a=1e-3, ii_a=100e-6,
            r_ohm=2.5e3, cp_f=5e-12, ci_f=12.5e-12, n=30)


def proportional_only(**change):
    values = dict(PLAN, kvi_hz_per_v=0.0, cp_f=1e-21)
    values.update(change)
    return loop.LoopParams(**values)


def test_proportional_path_crosses_at_kir_over_2pi_n():
    fc, margin = loop.crossover(proportional_only())
    assert fc == pytest.approx(150e6 * 1e-3 * 2.5e3 / (2 * math.pi * 30), rel=1e-4)
    assert margin == pytest.approx(90.0, abs=0.01)


def test_doubled_divider_halves_the_bandwidth():
    fc30, _ = loop.crossover(proportional_only())
    fc60, _ = loop.crossover(proportional_only(n=60))
    assert fc30 / fc60 == pytest.approx(2.0, rel=1e-4)


def test_pole_and_delay_take_their_phase():
    params = proportional_only(cp_f=5e-12, delay_s=6.25e-9)
    fc, margin = loop.crossover(params)
    expected = 90 - math.degrees(math.atan(2 * math.pi * fc * 2.5e3 * 5e-12)) - 360 * fc * 6.25e-9
    assert margin == pytest.approx(expected, abs=0.01)


def test_plan_values():
    fc, margin = loop.crossover(loop.LoopParams(**PLAN, delay_s=6.25e-9))
    assert 1.8e6 < fc < 2.3e6
    assert 55 < margin < 75


def test_integral_path_lowers_the_margin_below_the_zero():
    slow = loop.LoopParams(**dict(PLAN, kvi_hz_per_v=10 * PLAN["kvi_hz_per_v"]))
    _, margin_plan = loop.crossover(loop.LoopParams(**PLAN))
    _, margin_slow = loop.crossover(slow)
    assert margin_slow < margin_plan - 10


def test_transfers_add_to_one():
    params = loop.LoopParams(**PLAN)
    f = np.logspace(4, 8, 50)
    total = loop.closed_loop(params, f) + loop.error_transfer(params, f)
    assert np.allclose(total, 1.0)
    assert abs(loop.closed_loop(params, 1e4)) == pytest.approx(1.0, abs=0.01)
    assert abs(loop.error_transfer(params, 1e8)) == pytest.approx(1.0, abs=0.01)


def test_negative_gain_is_refused():
    with pytest.raises(loop.LoopError):
        loop.crossover(proportional_only(kvp_hz_per_v=-150e6))


def test_fit_with_a_missing_key_fails():
    with pytest.raises(loop.LoopError):
        loop.from_fit({"vco": {}}, band=7, ip_code=24, n=30)
