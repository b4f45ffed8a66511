"""rc_clamp sizing arithmetic and verdicts."""

import pytest

import size_clamp

TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 30}


def test_timer_known_answer():
    print("one 100 um leg of 1 um and a 10 x 10 um MIM at the model's nominal temperature")
    resistor = {"w": 1.0, "l": 100.0}
    capacitor = {"w": 10.0, "l": 10.0}
    ohms, farads, product = size_clamp.passive_rc(TT, [resistor], capacitor)
    body = 325.0 * 100.247 / 0.999
    head = 345.8312 / 1.1548
    assert ohms == pytest.approx(body + head, rel=1e-9)
    assert farads == pytest.approx(2e-15 * 10.15 * 10.15, rel=1e-9)
    assert product == pytest.approx(ohms * farads, rel=1e-12)


def test_timer_corners_move_the_right_way():
    print("high and low passives at the same temperature")
    resistor = [{"w": 1.0, "l": 100.0}]
    capacitor = {"w": 30.0, "l": 30.0}
    high = size_clamp.passive_rc({**TT, "res": "high", "cap": "high"}, resistor, capacitor)
    low = size_clamp.passive_rc({**TT, "res": "low", "cap": "low"}, resistor, capacitor)
    nominal = size_clamp.passive_rc(TT, resistor, capacitor)
    assert low[2] < nominal[2] < high[2]


def test_diffusion_known_answer():
    print("one finger, then four fingers sharing their inner strips")
    assert size_clamp.diffusion_area(5.0, 1) == pytest.approx((1.45, 1.45, 10.58, 10.58))
    assert size_clamp.diffusion_area(20.0, 4) == pytest.approx((2.9, 4.35, 21.16, 31.74))


def test_odd_finger_count_fails():
    print("three fingers do not share strips as the formula assumes")
    with pytest.raises(ValueError):
        size_clamp.diffusion_area(15.0, 3)
    with pytest.raises(ValueError):
        size_clamp.diffusion_area(15.0, 0)


def ramp_run(peak_ma, cross):
    return {"clamp_peak": peak_ma * 1e-3, "v_cross": cross}


def test_verdicts_catch_each_budget():
    print("every budget missed once")
    results = {
        ("pulse", "ss_hot"): {"vdd_hold": 2.2},
        ("hold", "ff_cold"): {"t_off": 150e-9},
        ("ramp", "ss_hot"): ramp_run(1.2, 0.3),
        ("threshold", "ss_hot"): {"v_target": 0.5},
        ("idle", "tt"): {"idd": 3e-6},
    }
    assert len(size_clamp.verdicts(results)) == 4
    results[("ramp", "ss_hot")] = ramp_run(0.2, 0.6)
    failures = size_clamp.verdicts(results)
    assert any("crossover" in failure for failure in failures)


def test_verdicts_pass_a_clean_set_in_either_order():
    print("the same runs listed in both orders, one of them over budget")
    clean = [(("ramp", "tt"), ramp_run(0.1, 0.0)), (("mismatch", 3), ramp_run(1.5, 0.0))]
    assert len(size_clamp.verdicts(dict(clean))) == 1
    assert len(size_clamp.verdicts(dict(reversed(clean)))) == 1
    assert size_clamp.verdicts({("ramp", "tt"): ramp_run(0.1, 0.0)}) == []
