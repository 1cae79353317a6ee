# ============================================================================
# tests/test_read_margin_measure.py  read margin measurement
# ============================================================================

import numpy as np
import pytest

from measure import read_margin
from measure.waveforms import MeasureError
from tests.wavefile import steps, write

VDD = 1.62
NS = 1e-9
TRIP = 1.3


def margin_wave(tmp_path, slope, sae_at=6.0, columns=(0,), slow=None):
    """Bitlines fall from 1.62 V at slope V/ns from 5 ns (column slow at
    half that), sae rises at sae_at ns (50% point 25 ps later)."""
    time = np.linspace(0, 10 * NS, 2001)
    signals = {"trip": np.full_like(time, TRIP),
               "xmem.sae": steps(time, [(sae_at * NS, 1), ((sae_at + 1.5) * NS, 0)], VDD)}
    for bit in columns:
        rate = slope / 2 if bit == slow else slope
        signals[f"xmem.xcol{bit}.bl"] = VDD - np.clip((time - 5 * NS) / NS, 0, 4) * rate
    write(tmp_path / "read_margin.dat", time, signals)
    return tmp_path


def test_margin_of_known_fall(tmp_path):
    # 0.4 V/ns for 1.025 ns: 1.21 V, 90 mV past the 1.3 V trip
    figures = read_margin.measure(margin_wave(tmp_path, 0.4), VDD)
    assert figures["margin_mv"] == pytest.approx(90, abs=2)


def test_bitline_short_of_trip_is_negative(tmp_path):
    # 0.2 V/ns for 1.025 ns: 1.415 V, 115 mV short of the trip
    figures = read_margin.measure(margin_wave(tmp_path, 0.2), VDD)
    assert figures["margin_mv"] == pytest.approx(-115, abs=2)


def test_later_sae_gives_more_margin(tmp_path):
    early = read_margin.measure(margin_wave(tmp_path, 0.4, sae_at=5.5), VDD)["margin_mv"]
    late = read_margin.measure(margin_wave(tmp_path, 0.4, sae_at=6.5), VDD)["margin_mv"]
    assert early == pytest.approx(-110, abs=2)
    assert late == pytest.approx(290, abs=2)


@pytest.mark.parametrize("slow", [0, 15])
def test_weakest_bitline_is_taken(tmp_path, slow):
    figures = read_margin.measure(margin_wave(tmp_path, 0.4, columns=(0, 15), slow=slow), VDD)
    assert figures["margin_mv"] == pytest.approx(-115, abs=2)


def test_sae_that_never_rises_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_margin.measure(margin_wave(tmp_path, 0.4, sae_at=20.0), VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_margin.measure(tmp_path, VDD)


def test_missing_bitline_fails(tmp_path):
    time = np.linspace(0, 10 * NS, 101)
    write(tmp_path / "read_margin.dat", time, {"trip": time * 0 + TRIP, "xmem.sae": time * 0})
    with pytest.raises(MeasureError):
        read_margin.measure(tmp_path, VDD)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "read_margin.dat").write_text("time v(trip)\n0 1.3\n1e-9 x\n")
    with pytest.raises(MeasureError):
        read_margin.measure(tmp_path, VDD)


def test_bench_reads_a_zero():
    # the margin is only the R4 case when the read discharges the bitline
    path = read_margin.expectations("read_margin")
    reads = [s for s in path["samples"] if s["what"].startswith("read of")]
    assert reads and all(s["word"] == 0 for s in reads)
