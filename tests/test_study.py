import math

import numpy as np
import pytest

from curvewatch import extract, spice, study, tables

VDDIO = 3.3
TAU = 100e-12
LIMIT = study.WAVEFORM_LIMIT_PCT / 100 * VDDIO


def rc_step(t, delay=0.0):
    """VDDIO through R into C from t = delay."""
    return np.where(t >= delay, VDDIO * (1 - np.exp(-(t - delay) / TAU)), 0.0)


def driver_into_50_ohm(t, delay=0.0, rise=200e-12):
    """A 0 V to VDDIO ramp behind 50 ohm into 50 ohm: half the source, ramping from t = delay."""
    return VDDIO / 2 * np.clip((t - delay) / rise, 0.0, 1.0)


def record(waveforms, figures=None, label="candidate", cpu_s=1.0):
    return {"label": label, "cpu_s": cpu_s, "waveforms": waveforms,
            "figures": {name: {"share": share} for name, share in (figures or {}).items()}}


def compared(reference_t, reference_v, t, v):
    worst, at = study.waveform_difference(reference_t, reference_v, t, v)
    return {"wave": {"worst_pct": 100 * worst / VDDIO, "at_s": at}}


# the comparison against a known answer

@pytest.mark.parametrize("share, passes", [(0.999, True), (1.001, False)])
def test_rc_step_decision_turns_at_the_limit(share, passes):
    # a delayed RC step is worst off at the delay, by VDDIO (1 - exp(-delay/tau))
    delay = -TAU * math.log(1 - share * LIMIT / VDDIO)
    t = np.linspace(0, 20 * TAU, 200001)
    worst, at = study.waveform_difference(t, rc_step(t), t, rc_step(t, delay))
    assert worst == pytest.approx(share * LIMIT, rel=1e-4)
    assert at == pytest.approx(delay, abs=2 * t[1])
    assert study.verdict(record(compared(t, rc_step(t), t, rc_step(t, delay))))[0] is passes


@pytest.mark.parametrize("share, passes", [(0.999, True), (1.001, False)])
def test_driver_into_50_ohm_decision_turns_at_the_limit(share, passes):
    # the delayed ramp is off by half the swing times delay over rise time along the edge
    rise = 200e-12
    delay = share * LIMIT / (VDDIO / 2) * rise
    reference_t = np.linspace(0, 1e-9, 5001)
    t = np.linspace(0, 1e-9, 3001)
    waves = compared(reference_t, driver_into_50_ohm(reference_t), t, driver_into_50_ohm(t, delay))
    assert waves["wave"]["worst_pct"] == pytest.approx(share * study.WAVEFORM_LIMIT_PCT, rel=1e-3)
    assert study.verdict(record(waves))[0] is passes


def test_each_waveform_is_taken_between_its_own_points():
    # a coarse run of two points is a straight line, and the fine run's bend shows against it
    fine_t = np.linspace(0, 10 * TAU, 1001)
    worst, at = study.waveform_difference(fine_t, rc_step(fine_t), np.array([0.0, 10 * TAU]),
                                          rc_step(np.array([0.0, 10 * TAU])))
    line = rc_step(np.array([10 * TAU]))[0] * fine_t / (10 * TAU)
    assert worst == pytest.approx(np.max(np.abs(rc_step(fine_t) - line)), rel=1e-6)


def rc_run(folder, settings):
    deck = "\n".join([
        "* RC step of the study test",
        f".option {extract.option_words(settings)}",
        f"Vsource source 0 PWL(0 0 1p {VDDIO})",
        "Rseries source node 1k",
        "Cload node 0 0.1p",
        ".control",
        f"tran {settings['max_step_ps']:g}p 2n 0 {settings['max_step_ps']:g}p",
        "write rc.raw v(node)",
        ".endc",
        ".end",
    ])
    data = spice.run("ihp-sg13g2", deck, folder, "rc", {"rc.raw": ["time", "v(node)"]})["rc.raw"]
    return data["time"], data["v(node)"]


def test_rc_runs_against_the_known_answer(tmp_path):
    # response to the 1 ps ramp of the source
    t = np.linspace(0, 2e-9, 4001)
    ramp = 1e-12
    during = VDDIO / ramp * (t - TAU * (1 - np.exp(-t / TAU)))
    after = VDDIO - VDDIO * TAU / ramp * (np.exp(-(t - ramp) / TAU) - np.exp(-t / TAU))
    exact = np.where(t < ramp, during, after)

    coarse = {"max_step_ps": 20.0, "trtol": 7.0, "reltol": 1e-3}
    fine = study.fine_settings(coarse)
    assert fine == {"max_step_ps": 5.0, "trtol": 1.0, "reltol": 1e-4}
    fine_t, fine_v = rc_run(tmp_path / "fine", fine)
    coarse_t, coarse_v = rc_run(tmp_path / "coarse", coarse)

    # the quarter-step run stands for the exact answer within the limit, and the coarse run
    # is judged against it
    assert study.verdict(record(compared(t, exact, fine_t, fine_v)))[0] is True
    assert study.verdict(record(compared(fine_t, fine_v, coarse_t, coarse_v)))[0] is False
    assert study.verdict(record(compared(t, exact, coarse_t, coarse_v)))[0] is False


@pytest.mark.parametrize("reference_t, t, match", [
    (np.array([0.0, 1.0]), np.array([2.0, 3.0]), "no time span"),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0]), "differ in length"),
])
def test_waveforms_that_cannot_be_compared_fail(reference_t, t, match):
    with pytest.raises(study.StudyError, match=match):
        study.waveform_difference(reference_t, np.zeros(2), t, np.zeros(2))


def test_garbled_waveform_fails():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(tables.TableError):
        study.waveform_difference(t, np.array([0.0, np.nan, 1.0]), t, np.zeros(3))
    with pytest.raises(tables.TableError):
        study.waveform_difference(np.array([0.0, 2.0, 1.0]), np.zeros(3), t, np.zeros(3))


# figures and the choice

@pytest.mark.parametrize("share, passes", [(0.1999, True), (0.2, False)])
def test_a_figure_must_move_less_than_a_fifth_of_its_bound(share, passes):
    waves = {"wave": {"worst_pct": 0.01, "at_s": 0.0}}
    assert study.verdict(record(waves, {"[Ramp] dt_r": share}))[0] is passes


def test_a_record_without_waveforms_or_with_a_failure_fails():
    assert study.verdict(record({}))[0] is False
    failed = dict(record({"wave": {"worst_pct": 0.01, "at_s": 0.0}}), failures=["case clamp did not run"])
    assert study.verdict(failed) == (False, ["case clamp did not run"])


def test_timing_share_takes_the_larger_of_five_percent_and_2_ps():
    assert study.timing_share(20e-12, 21e-12) == pytest.approx(0.5)
    assert study.timing_share(1e-9, 1.01e-9) == pytest.approx(0.2)
    assert study.timing_share(1.01e-9, 1e-9) == pytest.approx(0.01 / 0.0505)


GOOD = {"wave": {"worst_pct": 0.05, "at_s": 0.0}}
BAD = {"wave": {"worst_pct": 0.2, "at_s": 0.0}}


@pytest.mark.parametrize("cheap, dear", [("a", "b"), ("b", "a")])
def test_the_cheaper_passing_candidate_is_chosen_in_either_order(cheap, dear):
    records = {item: [record(GOOD, label="a", cpu_s=2.0 if cheap == "a" else 5.0),
                      record(GOOD, label="b", cpu_s=2.0 if cheap == "b" else 5.0)] for item in ("x/typ", "x/fast")}
    chosen, totals = study.choose(records)
    assert chosen == cheap and totals[dear] == pytest.approx(10.0)


def test_a_candidate_that_fails_or_is_missing_at_one_item_is_not_chosen():
    records = {"x/typ": [record(GOOD, label="cheap", cpu_s=1.0), record(GOOD, label="dear", cpu_s=9.0),
                         record(GOOD, label="old", cpu_s=0.5)],
               "x/fast": [record(BAD, label="cheap", cpu_s=1.0), record(GOOD, label="dear", cpu_s=9.0)]}
    assert study.choose(records)[0] == "dear"
    records["x/fast"][1] = record(BAD, label="dear", cpu_s=9.0)
    with pytest.raises(study.StudyError, match="no candidate passes"):
        study.choose(records)
    with pytest.raises(study.StudyError, match="no study records"):
        study.choose({})


# DC option

def dc_sweep(currents, options=None, state="off"):
    v = np.linspace(-1.0, 4.0, len(currents))
    return {"v": v.tolist(), "i_pad": list(currents), "i_ground": list(currents), "i_power": [0.0] * len(currents),
            "vddio": VDDIO, "state": state, "options": options or {}}


@pytest.mark.parametrize("share, passes", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("order", ["plain first", "option first"])
def test_dc_option_held_to_a_thousandth_of_the_tolerance(share, passes, order):
    # beyond the rails the tolerance is 1 % of the 0.1 A full scale, so a thousandth is 1 uA
    currents = np.array([-0.05, 0.0, 0.0, 0.0, 0.05])
    moved = currents.copy()
    moved[0] -= share * 1e-3 * 0.01 * 0.1
    first, second = dc_sweep(currents), dc_sweep(moved, {"gminfactor": 1000})
    if order == "option first":
        first, second = second, first
    worst = study.dc_agreement(first, second)
    assert worst["share"] == pytest.approx(share, rel=1e-4)
    assert (worst["share"] <= 1) is passes
    assert worst["at_v"] == -1.0


def test_dc_sweeps_that_do_not_pair_fail():
    plain = dc_sweep([0.0, 1e-3])
    with pytest.raises(study.StudyError, match="i_power is missing"):
        study.dc_agreement(plain, {key: value for key, value in plain.items() if key != "i_power"})
    with pytest.raises(study.StudyError, match="not on one grid"):
        study.dc_agreement(plain, dict(plain, v=[-1.0, 3.0]))
    with pytest.raises(study.StudyError, match="one state"):
        study.dc_agreement(plain, dc_sweep([0.0, 1e-3], state="low"))


@pytest.mark.parametrize("first, second", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_the_worst_of_two_departures_is_taken_in_either_order(first, second):
    t = np.linspace(0, 10e-9, 1001)
    bumps = first * np.exp(-((t - 3e-9) / 0.2e-9) ** 2) + second * np.exp(-((t - 7e-9) / 0.2e-9) ** 2)
    worst, at = study.waveform_difference(t, np.zeros_like(t), t, bumps)
    assert worst == pytest.approx(max(first, second), rel=1e-6)
    assert at == pytest.approx(3e-9 if first > second else 7e-9, abs=1e-11)
    entries = {"one": {"worst_pct": first}, "two": {"worst_pct": second}}
    assert study.worst_of(entries, "worst_pct") == ("one" if first > second else "two", max(first, second))


@pytest.mark.parametrize("ground, power", [(2.0, 1.0), (1.0, 2.0)])
def test_dc_agreement_takes_the_current_that_moves_most(ground, power):
    currents = np.array([-0.05, 0.0, 0.0, 0.0, 0.05])
    plain = dc_sweep(currents)
    plain["i_power"] = list(currents)
    moved = dict(plain, options={"gminfactor": 1000})
    moved["i_ground"] = list(currents - np.array([ground * 1e-9, 0, 0, 0, 0]))
    moved["i_power"] = list(currents - np.array([power * 1e-9, 0, 0, 0, 0]))
    worst = study.dc_agreement(plain, moved)
    assert worst["current"] == ("i_ground" if ground > power else "i_power")


def test_a_departure_inside_the_last_interval_is_found_between_points():
    # the candidate is straight between its points: 2.0 at t = 1.5, inside its last interval
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 3.0])
    reference_t = np.array([0.0, 0.5, 1.0, 1.5, 2.0])
    reference_v = np.array([0.0, 0.5, 1.0, 2.004, 3.0])
    worst, at = study.waveform_difference(reference_t, reference_v, t, v)
    assert worst == pytest.approx(0.004) and at == 1.5
