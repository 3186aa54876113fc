import math
from pathlib import Path

import numpy as np
import pytest

from ondloopsizer import ngspice, waveform
from ondloopsizer.waveform import MeasureError

CASES = Path(__file__).parent / "cases" / "waveform"
LOADS = ["v(load0)", "v(load90)", "v(load180)", "v(load270)"]
PERIOD = 12.5e-12


def measured(path):
    time, vectors = waveform.read(path, LOADS)
    return waveform.oscillation(time, [vectors[load] for load in LOADS])


def record(periods_before, periods_after=None, step=0.1e-12, second_period=PERIOD,
           lag90_after=90.0, amplitude180_after=0.2, amplitude=0.2):
    """Four outputs in quadrature whose rising crossings sit at (k + 1/2) periods. At the crossing
    after periods_before + 1/2 periods the period, the lag of out90 or the amplitude of out180 may
    change, which is the boundary between the halves of the measured window when periods_after is 21."""
    boundary = (periods_before + 0.5) * PERIOD
    after = periods_before if periods_after is None else periods_after
    end = boundary + (after + 0.25) * second_period
    time = np.arange(0, end, step)
    late = time > boundary
    phase = np.where(late, 2 * np.pi * ((periods_before + 0.5) + (time - boundary) / second_period),
                     2 * np.pi * time / PERIOD)
    outputs = []
    for k, lag in enumerate((0.0, 90.0, 180.0, 270.0)):
        lags = np.where(late & (k == 1), lag90_after, lag)
        peak = np.where(late & (k == 2), amplitude180_after, amplitude)
        outputs.append(-peak * np.sin(phase - np.radians(lags)))
    return time, outputs


# READING

def test_read_gives_the_time_and_the_named_vectors(waveforms):
    time, vectors = waveform.read(waveforms / "plus.raw", ["V(LOAD0)", "v(load90)"])
    assert set(vectors) == {"V(LOAD0)", "v(load90)"}
    assert time.size == vectors["V(LOAD0)"].size > 1000
    assert time[0] == pytest.approx(0.545e-9, abs=1e-12) and time[-1] == pytest.approx(1.1e-9)
    assert np.max(vectors["v(load90)"]) == pytest.approx(0.2, abs=1e-3)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        waveform.read(tmp_path / "osc_1.raw", LOADS)


def test_raw_cut_in_half_fails(tmp_path, waveforms):
    data = (waveforms / "plus.raw").read_bytes()
    (tmp_path / "half.raw").write_bytes(data[:len(data) // 2])
    with pytest.raises(MeasureError, match="cannot be read"):
        waveform.read(tmp_path / "half.raw", LOADS)


@pytest.mark.parametrize("content", [b"", b"not a raw file\n" * 50])
def test_garbled_raw_fails(tmp_path, content):
    (tmp_path / "garbled.raw").write_bytes(content)
    with pytest.raises(MeasureError):
        waveform.read(tmp_path / "garbled.raw", LOADS)


def test_missing_vector_fails_and_names_it(waveforms):
    with pytest.raises(waveform.MissingVector, match=r"v\(load45\)") as caught:
        waveform.read(waveforms / "plus.raw", ["v(load0)", "v(load45)"])
    assert caught.value.names == ["v(load45)"]


# DECKS OF THE CASES

@pytest.mark.parametrize("deck, raw", [("quadrature.sp", "minus_31.raw"), ("edges.sp", "falling.raw"),
                                       ("settle.sp", "drifting.raw"), ("osc/osc.sp", "osc/osc_2.raw"),
                                       ("tune/tune.sp", "tune/tune_1.raw")])
def test_raw_matches_its_deck_run_by_the_project(tmp_path, waveforms, deck, raw):
    source = CASES / deck
    assert source.read_text().startswith("* generator of")
    ngspice.run(source.read_text(), tmp_path, name=source.stem)
    names = ["v(load0)", "v(load90)"]
    time, vectors = waveform.read(waveforms / raw, names)
    again_time, again = waveform.read(tmp_path / Path(raw).name, names)
    assert np.allclose(time, again_time, rtol=0, atol=1e-18)
    assert all(np.allclose(vectors[name], again[name], rtol=0, atol=1e-9) for name in names)


def test_raw_cases_stay_small(waveforms):
    assert all(path.stat().st_size < 200_000 for path in waveforms.rglob("*.raw"))


# CROSSINGS

def test_rising_crossings_interpolate_linearly():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([-1.0, 3.0, 1.0, -3.0, -1.0, 1.0])
    assert waveform.rising_crossings(time, values, level=0.0) == pytest.approx([0.25, 4.5])


def test_ripple_near_the_mean_counts_once():
    time = np.arange(4000) * 1e-12
    values = np.sin(2 * np.pi * 1e9 * time) + 0.05 * np.sin(2 * np.pi * 40e9 * time)
    assert waveform.rising_crossings(time, values) == pytest.approx([1e-9, 2e-9, 3e-9], abs=2e-12)



def test_ripple_without_hysteresis_would_count_more(monkeypatch):
    time = np.arange(4000) * 1e-12
    values = np.sin(2 * np.pi * 1e9 * time) + 0.05 * np.sin(2 * np.pi * 40e9 * time)
    monkeypatch.setattr(waveform, "HYSTERESIS", 0.0)
    assert len(waveform.rising_crossings(time, values)) > 3


def test_fractional_record_does_not_bias_the_crossings():
    time = np.arange(0, 44.5 * PERIOD, 0.1e-12)
    values = 1.0 + 0.2 * np.sin(2 * np.pi * time / PERIOD - 1.0)
    found = waveform.rising_crossings(time, values)
    expected = (np.arange(found.size) + 1.0 / (2 * np.pi)) * PERIOD
    assert np.max(np.abs(found - expected)) < 1e-16


# QUADRATURE

@pytest.mark.parametrize("lags, sequence", [((90, 180, 270), 1), ((270, 180, 90), -1)])
def test_perfect_quadrature_has_no_error_in_either_sequence(lags, sequence):
    assert waveform.quadrature(*lags) == (sequence, 0)


def test_lags_around_zero_average_to_zero():
    assert waveform.mean_lag([359.0, 1.0, 358.0, 2.0]) % 360 == pytest.approx(0, abs=1e-9)
    assert waveform.mean_lag([350.0, 10.0, 0.0, 3.0]) == pytest.approx(0.75, abs=0.01)
    assert waveform.mean_lag([89.0, 91.0]) == pytest.approx(90)


def test_error_is_the_worst_step_and_unsigned():
    assert waveform.quadrature(95, 180, 270) == (1, 5)
    assert waveform.quadrature(90, 180, 274) == (1, 4)
    assert waveform.quadrature(266, 180, 90) == (-1, 4)
    assert waveform.quadrature(270, 183, 90) == (-1, 3)


@pytest.mark.parametrize("name, sequence", [("plus.raw", 1), ("minus.raw", -1)])
def test_raw_quadrature_in_both_sequences(waveforms, name, sequence):
    found = measured(waveforms / name)
    assert found.frequency == pytest.approx(80e9, rel=1e-6)
    assert found.sequence == sequence
    assert found.error == pytest.approx(0, abs=0.05)
    assert found.lags[1] == pytest.approx(180, abs=0.05)


# The interpolation of 25 samples a period reads about 0.03 degrees high in these cases.
@pytest.mark.parametrize("name, sequence, error", [("plus_29.raw", 1, 2.9), ("plus_31.raw", 1, 3.1),
                                                   ("minus_29.raw", -1, 2.9), ("minus_31.raw", -1, 3.1)])
def test_quadrature_error_either_side_of_3_degrees(waveforms, name, sequence, error):
    found = measured(waveforms / name)
    assert found.sequence == sequence
    assert found.error == pytest.approx(error, abs=0.05)
    assert (found.error < 3) == (error < 3)


def test_rising_edges_out_of_quadrature_fail_where_falling_edges_pass(waveforms):
    time, vectors = waveform.read(waveforms / "falling.raw", LOADS)
    rising = waveform.oscillation(time, [vectors[load] for load in LOADS])
    falling = waveform.oscillation(time, [-vectors[load] for load in LOADS])
    assert rising.error == pytest.approx(9.2, abs=0.1)
    assert falling.error < 1


def test_inverted_output_is_far_from_quadrature(waveforms):
    found = measured(waveforms / "inverted.raw")
    assert found.lags[0] == pytest.approx(270, abs=0.1)
    assert found.error == pytest.approx(180, abs=0.1)


def test_output_at_twice_the_frequency_fails():
    time, outputs = record(21, 21)
    outputs[2] = 0.2 * np.sin(4 * np.pi * time / PERIOD)
    with pytest.raises(MeasureError, match="crossings"):
        waveform.oscillation(time, outputs)


# PERIODS AND AMPLITUDE

def test_41_periods_suffice():
    time, outputs = record(20, 21)
    assert waveform.oscillation(time, outputs).frequency == pytest.approx(80e9, rel=1e-9)


def test_40_periods_fail():
    time, outputs = record(20, 20)
    with pytest.raises(MeasureError, match="40 periods in the data, 41 are needed"):
        waveform.oscillation(time, outputs)


@pytest.mark.parametrize("amplitude, fails", [(4.9e-3, True), (5.1e-3, False)])
def test_amplitude_floor(amplitude, fails):
    time, outputs = record(21, 21, amplitude=amplitude, amplitude180_after=amplitude)
    if fails:
        with pytest.raises(MeasureError, match="no oscillation"):
            waveform.oscillation(time, outputs)
    else:
        assert waveform.oscillation(time, outputs).amplitudes[0] == pytest.approx(amplitude, rel=1e-4)


def test_silent_output_fails():
    time, outputs = record(21, 21)
    outputs[3] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="no oscillation on out270"):
        waveform.oscillation(time, outputs)


@pytest.mark.parametrize("samples, fails", [(19.5, True), (20.5, False)])
def test_sample_density(samples, fails):
    time, outputs = record(21, 21, step=PERIOD / samples)
    if fails:
        with pytest.raises(MeasureError, match="samples a period"):
            waveform.oscillation(time, outputs)
    else:
        waveform.oscillation(time, outputs)


# SETTLING

@pytest.mark.parametrize("change, fails", [(0.019, False), (0.021, True), (-0.021, True)])
def test_amplitude_change_between_halves(change, fails):
    time, outputs = record(21, 21, amplitude180_after=0.2 * (1 + change))
    if fails:
        with pytest.raises(MeasureError, match="amplitude of out180"):
            waveform.oscillation(time, outputs)
    else:
        waveform.oscillation(time, outputs)


@pytest.mark.parametrize("drift, fails", [(0.0009, False), (0.0011, True), (-0.0011, True)])
def test_period_drift_between_halves(drift, fails):
    time, outputs = record(21, 21, second_period=PERIOD * (1 + drift))
    if fails:
        with pytest.raises(MeasureError, match="period moves"):
            waveform.oscillation(time, outputs)
    else:
        waveform.oscillation(time, outputs)


@pytest.mark.parametrize("lag, fails", [(90.9, False), (91.1, True), (88.9, True)])
def test_quadrature_change_between_halves(lag, fails):
    time, outputs = record(21, 21, lag90_after=lag)
    if fails:
        with pytest.raises(MeasureError, match="quadrature error moves"):
            waveform.oscillation(time, outputs)
    else:
        assert waveform.oscillation(time, outputs).error == pytest.approx(abs(lag - 90) / 2, abs=0.01)


@pytest.mark.parametrize("name, message", [("growing.raw", "amplitude of out0 moves"),
                                           ("drifting.raw", "period moves")])
def test_run_that_never_settled_fails(waveforms, name, message):
    with pytest.raises(MeasureError, match=message):
        measured(waveforms / name)


# HARMONICS AND POWER

def test_power_of_a_sine_by_hand():
    assert waveform.power_dbm(0.2, 50) == pytest.approx(10 * math.log10(0.4))
    assert waveform.power_dbm(0.2, 50) == pytest.approx(-3.979, abs=1e-3)


def test_peak_and_rms_differ_by_a_factor_of_two_in_power():
    assert waveform.power_dbm(0.2 * math.sqrt(2), 50) - waveform.power_dbm(0.2, 50) == pytest.approx(10 * math.log10(2))
    assert waveform.power_dbm(0.2, 100) - waveform.power_dbm(0.2, 50) == pytest.approx(-10 * math.log10(2))


def test_raw_sine_reads_its_peak_and_its_power(waveforms):
    time, vectors = waveform.read(waveforms / "plus.raw", LOADS)
    found = waveform.oscillation(time, [vectors[load] for load in LOADS])
    peak = waveform.harmonic(time, vectors["v(load0)"], found.bounds, 1)
    assert peak == pytest.approx(0.2, rel=1e-4)
    assert waveform.power_dbm(peak, 50) == pytest.approx(-3.98, abs=0.01)


@pytest.mark.parametrize("peak, ohms", [(0.0, 50), (-0.1, 50), (0.1, 0)])
def test_power_of_nothing_fails(peak, ohms):
    with pytest.raises(MeasureError):
        waveform.power_dbm(peak, ohms)


def test_harmonics_of_a_distorted_wave():
    time = np.arange(0, 10 * PERIOD, 0.2e-12)
    angle = 2 * np.pi * time / PERIOD
    values = 1.0 + 0.2 * np.sin(angle) + 0.05 * np.sin(2 * angle + 0.5) + 0.01 * np.cos(3 * angle)
    bounds = np.arange(1, 10) * PERIOD
    assert [waveform.harmonic(time, values, bounds, n) for n in (1, 2, 3, 4)] == pytest.approx(
        [0.2, 0.05, 0.01, 0], abs=1e-5)
    assert waveform.average(time, values, bounds[0], bounds[-1]) == pytest.approx(1.0, abs=1e-6)


def test_harmonic_outside_the_data_fails():
    time = np.arange(0, 5 * PERIOD, 0.2e-12)
    with pytest.raises(MeasureError, match="outside"):
        waveform.harmonic(time, np.sin(2 * np.pi * time / PERIOD), np.arange(3, 7) * PERIOD, 1)


# WORST OF

@pytest.mark.parametrize("name, smallest, largest", [("unequal_90.raw", 1, 3), ("unequal_270.raw", 3, 1)])
def test_smallest_and_largest_output_in_both_orders(waveforms, name, smallest, largest):
    amplitudes = measured(waveforms / name).amplitudes
    assert waveform.smallest(amplitudes) == pytest.approx(0.18, rel=1e-4)
    assert waveform.largest(amplitudes) == pytest.approx(0.22, rel=1e-4)
    assert amplitudes.index(waveform.smallest(amplitudes)) == smallest
    assert amplitudes.index(waveform.largest(amplitudes)) == largest


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_worst_of_in_both_orders(values):
    assert waveform.largest(values) == 3.0
    assert waveform.smallest(iter(values)) == 1.0


@pytest.mark.parametrize("helper", [waveform.largest, waveform.smallest])
def test_worst_of_nothing_fails(helper):
    with pytest.raises(MeasureError):
        helper([])
