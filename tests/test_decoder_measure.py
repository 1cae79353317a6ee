# ============================================================================
# tests/test_decoder_measure.py  decoder bench measurement
# ============================================================================

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure import decoder
from measure.waveforms import MeasureError, load
from tests.wavefile import steps, write

VDD = 1.8
NS = 1e-9
PS = 1e-12
CASES = pathlib.Path(__file__).resolve().parent / "cases" / "decoder"
ROOT = pathlib.Path(__file__).resolve().parent.parent

EDGES = [10 * NS, 20 * NS]
PERIOD = 10 * NS
CYCLES = [["W", 3, 0], ["W", 12, 0]]


def bench_wave(tmp_path, rises, bumps=(), en_delay=(0.6 * NS, 0.6 * NS), wl_delay=(1.0 * NS, 1.0 * NS),
               name="decoder.dat"):
    """Two accesses at 10 and 20 ns. rises: {row: [access, ...]} rows whose
    wordline rises wl_delay after en in that access and falls 2 ns later.
    bumps: [(row, access, volts)] short unselected excursions at 3 ns.
    addr_q changes 0.3 ns after each edge, en rises en_delay after it."""
    time = np.linspace(0, 30 * NS, 6001)
    signals = {}
    en = []
    for access, edge in enumerate(EDGES):
        en += [(edge + 0.3 * NS + en_delay[access], 1), (edge + 4 * NS, 0)]
    signals["xmem.en"] = steps(time, en, VDD)
    for bit in range(4):
        changes = [(edge + 0.3 * NS, (CYCLES[access][1] >> bit) & 1) for access, edge in enumerate(EDGES)]
        signals[f"xmem.addr_q{bit}"] = steps(time, changes, VDD)
    for row in range(16):
        values = np.zeros_like(time)
        changes = []
        for access in rises.get(row, []):
            up = EDGES[access] + 0.3 * NS + en_delay[access] + wl_delay[access]
            changes += [(up, 1), (up + 2 * NS, 0)]
        values = steps(time, sorted(changes), VDD)
        for bump_row, access, volts in bumps:
            if bump_row == row:
                centre = EDGES[access] + 3 * NS
                values = values + volts * np.exp(-(((time - centre) / (0.1 * NS)) ** 2))
        signals[f"xmem.wl{row}"] = values
    path = tmp_path / name
    write(path, time, signals)
    return load(path)


def run(wave):
    return decoder.figures(wave, CYCLES, EDGES, PERIOD, VDD)


def test_clean_accesses_are_good(tmp_path):
    result = run(bench_wave(tmp_path, {3: [0], 12: [1]}))
    assert result["bad_cycles"] == 0
    assert result["glitch_mv"] < 1


def test_double_select_is_bad(tmp_path):
    assert run(bench_wave(tmp_path, {3: [0], 12: [1], 7: [1]}))["bad_cycles"] == 1


def test_wrong_row_is_bad(tmp_path):
    assert run(bench_wave(tmp_path, {3: [0], 13: [1]}))["bad_cycles"] == 1


def test_missing_rise_is_bad(tmp_path):
    assert run(bench_wave(tmp_path, {3: [0]}))["bad_cycles"] == 1


def test_row_left_high_counts_in_the_next_access(tmp_path):
    wave = bench_wave(tmp_path, {3: [0], 12: [1]})
    late = (wave["time"] > 15 * NS) & (wave["time"] < 21 * NS)
    wave["wl3"] = np.where(late, VDD, wave["wl3"])
    assert run(wave)["bad_cycles"] == 1


def test_full_swing_on_an_unselected_row_is_its_glitch(tmp_path):
    result = run(bench_wave(tmp_path, {3: [0], 12: [1], 7: [1]}))
    assert result["glitch_mv"] == pytest.approx(1800, abs=1)


@pytest.mark.parametrize("bumps", [[(5, 0, 0.20), (9, 1, 0.35)], [(5, 0, 0.35), (9, 1, 0.20)]])
def test_worst_glitch_is_picked_in_either_order(tmp_path, bumps):
    result = run(bench_wave(tmp_path, {3: [0], 12: [1]}, bumps))
    assert result["bad_cycles"] == 0
    assert result["glitch_mv"] == pytest.approx(350, abs=2)


def test_glitch_below_half_supply_is_not_a_select(tmp_path):
    result = run(bench_wave(tmp_path, {3: [0], 12: [1]}, [(9, 1, 0.85)]))
    assert result["bad_cycles"] == 0
    assert result["glitch_mv"] == pytest.approx(850, abs=2)


def test_glitch_on_the_selected_row_is_not_counted(tmp_path):
    result = run(bench_wave(tmp_path, {3: [0], 12: [1]}, [(12, 0, 0.40)]))
    assert result["glitch_mv"] == pytest.approx(400, abs=2)
    result = run(bench_wave(tmp_path, {3: [0], 12: [1]}, [(3, 0, 0.40)]))
    assert result["glitch_mv"] < 1


@pytest.mark.parametrize("delays", [(0.4 * NS, 0.9 * NS), (0.9 * NS, 0.4 * NS)])
def test_rise_from_address_takes_the_worst_access(tmp_path, delays):
    result = run(bench_wave(tmp_path, {3: [0], 12: [1]}, en_delay=delays))
    assert result["wl_from_en_ps"] == pytest.approx(1000, abs=5)
    assert result["wl_from_addr_ps"] == pytest.approx(1900, abs=5)


@pytest.mark.parametrize("delays", [(0.5 * NS, 1.2 * NS), (1.2 * NS, 0.5 * NS)])
def test_rise_from_en_takes_the_worst_access(tmp_path, delays):
    result = run(bench_wave(tmp_path, {3: [0], 12: [1]}, wl_delay=delays))
    assert result["wl_from_en_ps"] == pytest.approx(1200, abs=5)
    assert result["wl_from_addr_ps"] == pytest.approx(1800, abs=5)


def test_truncated_waveform_fails(tmp_path):
    wave = bench_wave(tmp_path, {3: [0], 12: [1]})
    with pytest.raises(MeasureError):
        decoder.figures(wave, CYCLES, EDGES[:1] + [25 * NS], PERIOD, VDD)


def test_missing_wordline_fails(tmp_path):
    wave = bench_wave(tmp_path, {3: [0], 12: [1]})
    del wave["wl15"]
    with pytest.raises(MeasureError):
        run(wave)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        decoder.measure(tmp_path, VDD)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "decoder.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(MeasureError):
        decoder.measure(tmp_path, VDD)


def test_ragged_file_fails(tmp_path):
    (tmp_path / "decoder.dat").write_text((CASES / "ragged.dat").read_text())
    with pytest.raises(MeasureError):
        decoder.measure(tmp_path, VDD)


def test_script_exits_non_zero_without_data(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    result = subprocess.run([sys.executable, "-m", "measure.decoder"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "bad_cycles" not in result.stdout


def test_unknown_stimulus_fails(tmp_path):
    bench_wave(tmp_path, {3: [0], 12: [1]})
    with pytest.raises(MeasureError):
        decoder.measure(tmp_path, VDD, "decoder_none")


def test_stimulus_without_accesses_fails(tmp_path):
    bench_wave(tmp_path, {3: [0], 12: [1]})
    with pytest.raises(MeasureError):
        decoder.measure(tmp_path, VDD, "standby")


@pytest.mark.parametrize("arguments", [["decoder_none"], ["function"], ["decoder", "decoder_first"]])
def test_script_refuses_a_wrong_stimulus(tmp_path, arguments):
    bench_wave(tmp_path, {3: [0], 12: [1]})
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)}
    result = subprocess.run([sys.executable, "-m", "measure.decoder", *arguments], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
