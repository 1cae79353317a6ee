# ============================================================================
# tests/test_read_margin_measure.py  read slice measurements
# ============================================================================

import numpy as np
import pytest

from measure import read_margin
from measure.waveforms import MeasureError
from tests.wavefile import steps, write

VDD = 1.62
NS = 1e-9
TRIP = 1.3
NEXT = 0.8
PERIOD = 10 * NS


# ----------------------------------------------------------------------------
# margin of a read of 0
# ----------------------------------------------------------------------------
def margin_wave(slope, sae_at=6.0, columns=(0,), slow=None):
    """Bitlines fall from 1.62 V at slope V/ns from 5 ns (column slow at
    half that), sae rises at sae_at ns (50% point 25 ps later)."""
    time = np.linspace(0, 10 * NS, 2001)
    wave = {"time": time, "trip": np.full_like(time, TRIP),
            "sae": steps(time, [(sae_at * NS, 1), ((sae_at + 1.5) * NS, 0)], VDD)}
    for bit in columns:
        rate = slope / 2 if bit == slow else slope
        wave[f"xcol{bit}.bl"] = VDD - np.clip((time - 5 * NS) / NS, 0, 4) * rate
    return wave


def test_margin_of_known_fall():
    # 0.4 V/ns for 1.025 ns: 1.21 V, 90 mV past the 1.3 V trip
    assert read_margin.margin(margin_wave(0.4), 0, PERIOD, 0, VDD) * 1e3 == pytest.approx(90, abs=2)


def test_bitline_short_of_trip_is_negative():
    # 0.2 V/ns for 1.025 ns: 1.415 V, 115 mV short of the trip
    assert read_margin.margin(margin_wave(0.2), 0, PERIOD, 0, VDD) * 1e3 == pytest.approx(-115, abs=2)


def test_later_sae_gives_more_margin():
    early = read_margin.margin(margin_wave(0.4, sae_at=5.5), 0, PERIOD, 0, VDD)
    late = read_margin.margin(margin_wave(0.4, sae_at=6.5), 0, PERIOD, 0, VDD)
    assert early * 1e3 == pytest.approx(-110, abs=2)
    assert late * 1e3 == pytest.approx(290, abs=2)


@pytest.mark.parametrize("slow", [0, 15])
def test_weakest_bitline_is_taken(slow):
    wave = margin_wave(0.4, columns=(0, 15), slow=slow)
    assert read_margin.margin(wave, 0, PERIOD, 0, VDD) * 1e3 == pytest.approx(-115, abs=2)


def test_sae_that_never_rises_fails():
    with pytest.raises(MeasureError):
        read_margin.margin(margin_wave(0.4, sae_at=20.0), 0, PERIOD, 0, VDD)


def test_missing_bitline_fails():
    wave = margin_wave(0.4)
    del wave["xcol0.bl"]
    with pytest.raises(MeasureError):
        read_margin.margin(wave, 0, PERIOD, 0, VDD)


# ----------------------------------------------------------------------------
# margin of a read of 1
# ----------------------------------------------------------------------------
def one_wave(peaks, sen=(5.0, 6.0), late=0.0):
    """sen high from sen[0] to sen[1] ns; each sense output rises linearly
    from 0 at 5 ns to its peak at 5.8 ns and holds it until 6.5 ns, then
    takes late volts more from 7 ns."""
    time = np.linspace(0, 10 * NS, 2001)
    wave = {"time": time, "next": np.full_like(time, NEXT),
            "sen": steps(time, [(sen[0] * NS, 1), (sen[1] * NS, 0)], VDD)}
    for bit, peak in peaks.items():
        rise = np.clip((time - 5 * NS) / (0.8 * NS), 0, 1) * peak
        wave[f"xcol{bit}.xsa.bl_n"] = np.where(time > 6.5 * NS, 0, rise) + (time > 7 * NS) * late
    return wave


def test_one_margin_of_known_drift():
    # highest output 0.3 V against a 0.8 V trip
    wave = one_wave({0: 0.3})
    assert read_margin.one_margin(wave, 0, PERIOD, 1, VDD) * 1e3 == pytest.approx(500, abs=2)


def test_output_after_sen_falls_is_ignored():
    wave = one_wave({0: 0.3}, late=1.5)
    assert read_margin.one_margin(wave, 0, PERIOD, 1, VDD) * 1e3 == pytest.approx(500, abs=2)


def test_early_sen_fall_cuts_the_window():
    # sen falls at 5.4 ns (50% at 5.425 ns), when the output is near 0.16 V
    wave = one_wave({0: 0.3}, sen=(5.0, 5.4))
    assert read_margin.one_margin(wave, 0, PERIOD, 1, VDD) * 1e3 == pytest.approx(640, abs=5)


@pytest.mark.parametrize("high", [0, 15])
def test_highest_output_is_taken(high):
    wave = one_wave({0: 0.6 if high == 0 else 0.2, 15: 0.6 if high == 15 else 0.2})
    word = 1 | 1 << 15
    assert read_margin.one_margin(wave, 0, PERIOD, word, VDD) * 1e3 == pytest.approx(200, abs=2)


def test_bits_that_read_zero_are_left_out():
    wave = one_wave({0: 0.3, 1: 1.6})
    assert read_margin.one_margin(wave, 0, PERIOD, 1, VDD) * 1e3 == pytest.approx(500, abs=2)


def test_output_above_the_trip_is_negative():
    wave = one_wave({0: 0.9})
    assert read_margin.one_margin(wave, 0, PERIOD, 1, VDD) * 1e3 == pytest.approx(-100, abs=2)


@pytest.mark.parametrize("sen", [(20.0, 21.0), (5.0, 30.0)])
def test_sen_without_both_edges_fails(sen):
    with pytest.raises(MeasureError):
        read_margin.one_margin(one_wave({0: 0.3}, sen=sen), 0, PERIOD, 1, VDD)


def test_no_output_of_a_one_fails():
    with pytest.raises(MeasureError):
        read_margin.one_margin(one_wave({0: 0.3}), 0, PERIOD, 0, VDD)


# ----------------------------------------------------------------------------
# dout at the sample
# ----------------------------------------------------------------------------
def dout_wave(levels):
    time = np.linspace(0, 10 * NS, 101)
    wave = {"time": time}
    for bit, high in levels.items():
        wave[f"dout{bit}"] = np.full_like(time, VDD * 0.9 if high else VDD * 0.1)
    return wave


@pytest.mark.parametrize("levels, word, wrong", [
    ({0: 1}, 1, 0), ({0: 0}, 0, 0), ({0: 0}, 1, 1), ({0: 1}, 0, 1),
    ({0: 1, 3: 0}, 0b1001, 1), ({0: 0, 3: 1}, 0b1001, 1), ({0: 0, 3: 0}, 0b1001, 2),
])
def test_failures_count_wrong_bits(levels, word, wrong):
    sample = {"time_ns": 5.0, "word": word}
    assert read_margin.failures(dout_wave(levels), sample, VDD) == wrong


def test_failures_without_dout_fail():
    with pytest.raises(MeasureError):
        read_margin.failures(dout_wave({}), {"time_ns": 5.0, "word": 0}, VDD)


# ----------------------------------------------------------------------------
# whole bench
# ----------------------------------------------------------------------------
def bench_wave(tmp_path, wrong_read=None):
    """Every read of the bench's sequence: sen from 1.5 to 2.5 ns after its
    edge, sae at 2.0 ns, a 0's bitline 1.0 V and a 1's sense output 0.2 V by
    then; dout follows the read 0.5 ns after sae, inverted in wrong_read."""
    expected = read_margin.expectations("read_margin")
    reads = [s for s in expected["samples"] if s["what"].startswith("read of")]
    time = np.linspace(0, (reads[-1]["edge_ns"] + 10) * NS, 20001)
    sen, sae, dout = [], [], []
    bitline = np.full_like(time, VDD)
    output = np.zeros_like(time)
    for index, read in enumerate(reads):
        edge = read["edge_ns"]
        sen += [(edge + 1.5) * NS, (edge + 2.5) * NS]
        sae += [(edge + 2.0) * NS, (edge + 3.0) * NS]
        one = bool(read["word"] & 1) != (index == wrong_read)
        dout.append(((edge + 2.5) * NS, int(one)))
        window = (time > (edge + 1.5) * NS) & (time < (edge + 2.5) * NS)
        if read["word"] & 1:
            output[window] = 0.2
        else:
            bitline[window] = 1.0
    def pulses(edges):
        return steps(time, [(t, 1 - k % 2) for k, t in enumerate(edges)], VDD)
    write(tmp_path / "read_margin.dat", time, {
        "trip": np.full_like(time, TRIP), "next": np.full_like(time, NEXT),
        "xmem.sae": pulses(sae), "xmem.sen": pulses(sen),
        "xmem.xcol0.bl": bitline, "xmem.xcol0.xsa.bl_n": output, "dout0": steps(time, dout, VDD)})
    return tmp_path


def test_bench_figures(tmp_path):
    figures = read_margin.measure(bench_wave(tmp_path), VDD)
    assert figures["margin_mv"] == pytest.approx(300, abs=2)
    assert figures["one_margin_mv"] == pytest.approx(600, abs=2)
    assert figures["failures"] == 0


@pytest.mark.parametrize("wrong_read", [0, 1, 2])
def test_bench_counts_a_wrong_read(tmp_path, wrong_read):
    assert read_margin.measure(bench_wave(tmp_path, wrong_read), VDD)["failures"] == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_margin.measure(tmp_path, VDD)


def test_missing_sen_fails(tmp_path):
    time = np.linspace(0, 10 * NS, 101)
    write(tmp_path / "read_margin.dat", time, {"trip": time * 0 + TRIP, "next": time * 0 + NEXT,
                                               "xmem.sae": time * 0})
    with pytest.raises(MeasureError):
        read_margin.measure(tmp_path, VDD)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "read_margin.dat").write_text("time v(trip)\n0 1.3\n1e-9 x\n")
    with pytest.raises(MeasureError):
        read_margin.measure(tmp_path, VDD)


def test_bench_reads_both_values_in_both_orders():
    # a 1 after reset, a 0 after a 1 and a 1 after a 0
    expected = read_margin.expectations("read_margin")
    words = [s["word"] & 1 for s in expected["samples"] if s["what"].startswith("read of")]
    assert words[0] == 1
    assert (1, 0) in zip(words, words[1:])
    assert (0, 1) in zip(words, words[1:])
