import math

import numpy as np
import pytest

from eucans import measure, plots, spectrum

PERIOD = 1e-6
STEP = 10e-9
CYCLES = 12
RESET_CYCLES = 2


def swing_waves(first, second, spike=0.9):
    """Both phases, reset and two integrator outputs held at one value per phase after reset.

    Phase 1 is high from 5 to 485 ns of each cycle and phase 2 from 505 to 985 ns (edges half way
    between grid points). Each output changes at 495 and 995 ns, so a sample 2 ns before a falling edge
    reads that phase's value. A feedthrough spike at the start of phase 2 shows in the waveform but in
    no settled sample.
    """
    time = np.arange(0, CYCLES * PERIOD + STEP / 2, STEP)
    offset = np.round((time % PERIOD) / STEP).astype(int)
    cycle = np.minimum((time // PERIOD).astype(int), CYCLES - 1)
    ph1 = np.where((offset >= 1) & (offset <= 48), 1.2, 0.0)
    ph2 = np.where((offset >= 51) & (offset <= 98), 1.2, 0.0)
    rst = np.where(time < RESET_CYCLES * PERIOD + 20e-9, 1.2, 0.0)
    waves = {"time": time, "v(xdut.ph1)": ph1, "v(xdut.ph2)": ph2, "v(rst)": rst}
    for name, values in (("x1", first), ("x2", second)):
        held = np.where((offset >= 50) & (offset <= 99), values[cycle, 1], values[cycle, 0])
        held[time < RESET_CYCLES * PERIOD] = 0.0
        held = held + np.where((offset == 52) & (time > RESET_CYCLES * PERIOD), spike, 0.0)
        waves[f"v(xdut.{name}p)"] = 0.6 + held / 2
        waves[f"v(xdut.{name}n)"] = 0.6 - held / 2
    return waves


def levels(seed):
    return np.random.default_rng(seed).uniform(-0.2, 0.2, (CYCLES, 2))


def test_settled_samples_before_each_falling_edge():
    first = levels(1)
    waves = swing_waves(first, levels(2))
    when, values = plots.settled_samples(waves, "v(xdut.x1p)", "v(xdut.x1n)")

    # after release at 2.02 us: 2.483, 2.983, 3.483 ... us, reading phase 1 then phase 2 of each cycle
    expected = np.sort(np.concatenate([(np.arange(RESET_CYCLES, CYCLES) * PERIOD + edge)
                                       for edge in (485e-9, 985e-9)])) - 2e-9
    assert when == pytest.approx(expected, abs=1e-12)
    assert values == pytest.approx(first[RESET_CYCLES:].ravel(), abs=1e-9)

    settled, waveform = measure.settled_peak(waves, "v(xdut.x1p)", "v(xdut.x1n)", list(plots.PHASES))
    assert np.max(np.abs(values)) == pytest.approx(settled, abs=1e-12)
    assert waveform > settled + 0.5


@pytest.mark.parametrize("sign", [1, -1])
def test_swing_plot_peaks_of_both_integrators(tmp_path, sign):
    # x1 peaks positive and x2 negative, then the other way round, with unequal sizes
    first, second = levels(3) * 0.5, levels(4) * 0.5
    first[5, 1], second[7, 0] = 0.23 * sign, -0.11 * sign
    path = tmp_path / "swing.png"
    peaks = plots.swing_plot(swing_waves(first, second), path, "synthetic waves")
    assert peaks == pytest.approx({"x1": 0.46, "x2": 0.22}, abs=1e-6)
    peaks = plots.swing_plot(swing_waves(second, first), path, "synthetic waves")
    assert peaks == pytest.approx({"x1": 0.22, "x2": 0.46}, abs=1e-6)
    assert path.stat().st_size > 5000


def test_swing_plot_needs_its_columns_and_caption(tmp_path):
    waves = swing_waves(levels(5), levels(6))
    with pytest.raises(plots.PlotError, match="caption"):
        plots.swing_plot(waves, tmp_path / "swing.png", " ")
    del waves["v(xdut.x2n)"]
    with pytest.raises(plots.PlotError, match="x2n"):
        plots.swing_plot(waves, tmp_path / "swing.png", "synthetic waves")
    waves = swing_waves(levels(5), levels(6))
    waves["v(rst)"] = np.full_like(waves["time"], 1.2)
    with pytest.raises(plots.PlotError, match="never released"):
        plots.settled_samples(waves, "v(xdut.x1p)", "v(xdut.x1n)")


def test_spectrum_plot_of_a_sine_with_known_snr(tmp_path):
    # -5 dBFS sine at bin 57 with white noise: the band holds 256 of 32768 bins of the noise power
    n = np.arange(spectrum.POINTS)
    amplitude = 10 ** (-5 / 20)
    sigma = 2e-3
    record = amplitude * np.sin(2 * np.pi * spectrum.TONE_BIN * n / spectrum.POINTS)
    record = record + np.random.default_rng(7).normal(0, sigma, n.size)
    expected = 10 * math.log10((amplitude**2 / 2) / (sigma**2 * spectrum.BAND_BINS / (spectrum.POINTS / 2)))
    result = plots.spectrum_plot(record, tmp_path / "spectrum.png", "synthetic sine")
    assert result.snr_db == pytest.approx(expected, abs=0.5)
    assert result.signal_dbfs == pytest.approx(-5.0, abs=0.05)
    assert (tmp_path / "spectrum.png").stat().st_size > 5000


def test_decision_records(tmp_path):
    path = tmp_path / "tone.txt"
    path.write_text("0110\n10\n")
    assert list(plots.read_decisions(path)) == [-1, 1, 1, -1, 1, -1]
    path.write_text("0120")
    with pytest.raises(plots.PlotError, match="other than 0 and 1"):
        plots.read_decisions(path)
    with pytest.raises(plots.PlotError, match="can't read"):
        plots.read_decisions(tmp_path / "missing.txt")


def test_sweep_from_printed_figures(tmp_path):
    path = tmp_path / "model.log"
    path.write_text("gain1_db = 80.1\nsnr_m5_db = 81.5\nsnr_m2p5_db = 82.0\nsnr_sweep_m70_db = 15.2\n"
                    "snr_sweep_m20_db = 65.1\nsnr_sweep_m40_db = 45.0\ndr_db = 85.1\n")
    levels_dbfs, snr, dr = plots.read_sweep(path)
    assert list(levels_dbfs) == [-70, -40, -20, -5, -2.5]
    assert list(snr) == [15.2, 45.0, 65.1, 81.5, 82.0]
    assert dr == 85.1

    path.write_text("snr_sweep_m70_db = 15.2\nsnr_sweep_m40_db = 45.0\n")
    assert plots.read_sweep(path)[2] is None
    for text, message in (("snr_sweep_m70_db = 15.2\n", "at least 2"),
                          ("snr_sweep_m70_db = 15.2\nsnr_sweep_m40_db = nope\n", "no number"),
                          ("snr_sweep_m70_db = 15.2\nsnr_sweep_m70_db = 15.3\n", "twice"),
                          ("snr_sweep_m70_db = 15.2\nsnr_sweep_m40_db = nan\n", "not finite")):
        path.write_text(text)
        with pytest.raises(plots.PlotError, match=message):
            plots.read_sweep(path)


def test_sweep_plot_reads_the_dynamic_range(tmp_path):
    # noise-limited below -20 dBFS at 85 dB, compressed above, so only the low levels may set the line
    levels_dbfs = np.array([-70.0, -50.0, -30.0, -20.0, -5.0, -2.5])
    snr = np.array([15.0, 35.0, 55.0, 65.0, 78.0, 79.0])
    assert plots.sweep_plot(levels_dbfs, snr, tmp_path / "sweep.png", "synthetic sweep") == pytest.approx(85.0)
    assert plots.sweep_plot(levels_dbfs, snr, tmp_path / "sweep.png", "synthetic sweep", dr=84.2) == 84.2
    with pytest.raises(plots.PlotError, match="two levels"):
        plots.sweep_plot(levels_dbfs[3:], snr[3:], tmp_path / "sweep.png", "synthetic sweep")


def test_command_fails_on_a_bad_source(tmp_path, capsys):
    garbled = tmp_path / "wave.txt"
    garbled.write_text("time v(clk)\n0 0\n1e-9 x\n")
    assert plots.main(["swing", str(garbled), str(tmp_path / "swing.png"), "--caption", "run"]) == 1
    assert "plot failed" in capsys.readouterr().err
    assert plots.main(["spectrum", str(tmp_path / "none.txt"), str(tmp_path / "s.png"), "--caption", "run"]) == 1
    assert not (tmp_path / "swing.png").exists()
    with pytest.raises(SystemExit):
        plots.main(["swing", str(garbled), str(tmp_path / "swing.png")])
