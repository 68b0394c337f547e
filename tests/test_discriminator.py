import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mamut_rx.measure import acquisition, crossings, hit_errors, kickback, pulse_spans  # noqa: E402

NS = 1e-9


def test_crossings_of_a_sine_in_both_directions():
    time = np.linspace(0, 2e-6, 20001)
    wave = np.sin(2 * np.pi * 1e6 * time)
    up = crossings(time, wave, 0.5)
    down = crossings(time, wave, 0.5, rising=False)
    assert up == pytest.approx([1 / 12 * 1e-6, 13 / 12 * 1e-6], abs=1e-11)
    assert down == pytest.approx([5 / 12 * 1e-6, 17 / 12 * 1e-6], abs=1e-11)


def trapezoids(time, pulses):
    current = np.zeros_like(time)
    for start, width, height in pulses:
        rise = np.clip((time - start) / 0.5e-9, 0, 1)
        fall = np.clip((time - start - width) / 0.5e-9, 0, 1)
        current += height * (rise - fall)
    return current


def test_pulse_spans_of_unequal_pulses():
    time = np.linspace(0, 1e-6, 100001)
    current = trapezoids(time, [(100 * NS, 7 * NS, 40e-6), (500 * NS, 30 * NS, 200e-6)])
    spans = pulse_spans(time, current, 1e-6)
    assert len(spans) == 2
    assert spans[0][0] == pytest.approx(100 * NS + 0.5 * NS / 40, abs=2e-11)
    assert spans[1][1] - spans[1][0] == pytest.approx(30 * NS + 0.5 * NS * (1 - 2 / 200), abs=2e-11)
    assert [peak for _, _, peak in spans] == pytest.approx([40e-6, 200e-6])


def test_pulse_spans_refuse_a_pulse_that_never_ends():
    time = np.linspace(0, 1e-6, 10001)
    current = np.where(time > 500 * NS, 40e-6, 0.0)
    with pytest.raises(ValueError, match="pair up"):
        pulse_spans(time, current, 1e-6)


# a pixel run drawn by hand: Z rises by 5 mV for each uA, HIT fires where Z clears the threshold
def pixel_run(heights, code, extra_edges=()):
    time = np.linspace(0, 2.2e-6, 220001)
    pulses = [(200 * NS + k * 300 * NS, 30 * NS, height) for k, height in enumerate(heights)]
    current = trapezoids(time, pulses)
    z = 1.0 + 5e3 * current
    fire = (z - 1.0) > code * 5e-3
    for edge in extra_edges:
        fire |= (time > edge) & (time < edge + 5 * NS)
    hit = np.where(fire, 1.8, 0.0)
    return time, z, hit, pulse_spans(time, current, 1e-6)


def test_hit_errors_clean_run():
    time, z, hit, spans = pixel_run([40e-6, 13e-6, 7e-6, 10e-6], 10)
    wrong, judged, step = hit_errors(time, z, hit, spans, [True] * 4, 10, 0.9)
    assert step == pytest.approx(5e-3, rel=1e-3)
    assert (wrong, judged) == (0, 3)


def test_hit_errors_count_a_stray_edge_and_a_missed_pulse():
    time, z, hit, spans = pixel_run([40e-6, 12e-6, 5e-6], 10, extra_edges=[1.5e-6])
    assert hit_errors(time, z, hit, spans, [True] * 3, 10, 0.9)[0] == 1
    # judged against code 2, the 5 uA pulse should have fired as well
    assert hit_errors(time, z, hit, spans, [True] * 3, 2, 0.9)[0] == 2
    silent = np.zeros_like(hit)
    assert hit_errors(time, z, silent, spans, [True] * 3, 10, 0.9)[0] == 2


# pulses every 100 ns from 100 ns on, EN rising at 200 ns, HIT edges 5 ns into each pulse that fires
def acquisition_case(first_firing, extra_edges=(), skipped=()):
    spans = [(100 * NS * k, 100 * NS * k + 30 * NS, 30e-6) for k in range(1, 30)]
    edges = [start + 5 * NS for start, _, _ in spans if start >= first_firing and start not in skipped]
    return spans, sorted(edges + list(extra_edges))


def test_acquisition_counts_from_the_reference_to_the_first_edge():
    spans, edges = acquisition_case(1.3e-6)
    delay, wrong = acquisition(spans, edges, 200 * NS)
    assert delay == pytest.approx(1.105e-6)
    assert wrong == 0


def test_acquisition_counts_an_early_edge_a_stray_edge_and_a_missed_pulse():
    spans, edges = acquisition_case(200 * NS, extra_edges=[150 * NS])
    assert acquisition(spans, edges, 200 * NS)[1] == 1
    spans, edges = acquisition_case(1.3e-6, extra_edges=[1.77e-6])
    assert acquisition(spans, edges, 200 * NS)[1] == 1
    spans, edges = acquisition_case(1.3e-6, skipped=[spans[20][0]])
    assert acquisition(spans, edges, 200 * NS)[1] == 1


def test_acquisition_refuses_a_run_that_never_fires():
    spans, _ = acquisition_case(1.3e-6)
    with pytest.raises(ValueError, match="never fires"):
        acquisition(spans, [], 200 * NS)


def test_kickback_is_the_largest_move_against_the_quiet_run():
    time = np.linspace(0, 400 * NS, 40001)
    quiet = 1.0 + 0.05 * np.exp(-((time - 200 * NS) / (10 * NS)) ** 2)
    kicked = quiet + 2e-3 + 1.5e-3 * np.exp(-((time - 230 * NS) / (1 * NS)) ** 2)
    # the fixed 2 mV offset between the runs is not kickback
    assert kickback(time, kicked, time, quiet, 190 * NS, 340 * NS) == pytest.approx(1.5e-3, rel=1e-3)
