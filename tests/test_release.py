import numpy as np
import pytest

from eucans import measure, release

PERIOD = 1e-6
VDD = 1.2
STEP = 0.05e-9


def square(time, rise, fall):
    """High from rise to fall within each period (times in s, taken modulo the period)."""
    phase = np.mod(time, PERIOD)
    return np.where((phase >= rise) & (phase < fall), VDD, 0.0)


def falling(time, at, back=None):
    wave = np.where(time < at, VDD, 0.0)
    if back is not None:
        wave = np.where(time >= back, VDD, wave)
    return wave


def table(rst_at, rsti_at, rstc_at, cycles=8):
    """CLK high in the second half of each period, ph1 3 ns behind it, ph2 from 5 ns after CLK falls.

    RST, rsti and rstc each fall once at the given times and rise again 6 periods in.
    """
    time = np.arange(0, cycles * PERIOD, STEP)
    back = 6 * PERIOD
    return {"time": time, "v(clk)": square(time, PERIOD / 2, PERIOD), "v(ph1)": square(time, PERIOD / 2 + 3e-9, PERIOD) +
            square(time, 0, 3e-9), "v(ph2)": square(time, 5e-9, PERIOD / 2 - 2e-9),
            "v(rst)": falling(time, rst_at, back), "v(rsti)": falling(time, rsti_at, back), "v(rstc)": falling(time, rstc_at, back)}


def test_release_after_the_next_ph1_known_answer():
    # RST 1 ns after CLK falls at 2 us; ph1 rises at 2.503 us; rsti 0.6 ns later; ph2 next rises at 3.005 us
    (record,) = release.releases(table(2e-6 + 1e-9, 2.5036e-6, 3.0058e-6))
    assert record["rst_after_clk_ns"] == pytest.approx(1.0, abs=0.1)
    assert record["rsti_after_ph1_ns"] == pytest.approx(0.6, abs=0.1)
    assert record["rstc_after_ph2_ns"] == pytest.approx(0.8, abs=0.1)


def test_release_through_the_open_phase_1_latch_is_early():
    # rsti follows RST at once, while ph1 is still high: that is before the next rising ph1, by half a period
    (record,) = release.releases(table(2e-6 + 1e-9, 2e-6 + 1.3e-9, 2.0058e-6))
    assert record["rsti_after_ph1_ns"] == pytest.approx(1.3 - 503, abs=0.2)
    values = release.figures([record])
    assert values["release_early"] == 1 and values["release_delay_ns"] < 0


def test_worst_delay_and_early_count_in_either_order():
    late = {"rst_after_clk_ns": 20.0, "rsti_after_ph1_ns": 2.5, "rstc_after_ph2_ns": 0.5}
    early = {"rst_after_clk_ns": 0.2, "rsti_after_ph1_ns": -500.0, "rstc_after_ph2_ns": 0.4}
    prompt = {"rst_after_clk_ns": 3.0, "rsti_after_ph1_ns": 0.5, "rstc_after_ph2_ns": 0.9}
    for records in ([late, early, prompt], [prompt, early, late]):
        values = release.figures(records)
        assert values["release_early"] == 1
        assert values["release_delay_ns"] == 2.5
        assert values["release_rstc_delay_ns"] == 0.9
        assert values["release_rstc_early"] == 0


def test_rsti_that_never_falls_fails():
    waves = table(2e-6 + 1e-9, 7e-6, 3.0058e-6)
    with pytest.raises(measure.MeasureError, match="rsti never falls"):
        release.releases(waves)


def test_missing_column_fails():
    waves = table(2e-6 + 1e-9, 2.5036e-6, 3.0058e-6)
    del waves["v(ph1)"]
    with pytest.raises(measure.MeasureError, match="no column"):
        release.releases(waves)


def write(path, waves):
    names = list(waves)
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="")


def test_command_prints_figures_and_checks_the_release_count(tmp_path, capsys):
    write(tmp_path / "wave.txt", table(2e-6 + 1e-9, 2.5036e-6, 3.0058e-6))
    assert release.main([str(tmp_path / "wave.txt"), "--releases", "1"]) == 0
    printed = capsys.readouterr().out
    assert "release_early = 0" in printed and "release_delay_ns = 0.6" in printed
    assert release.main([str(tmp_path / "wave.txt"), "--releases", "5"]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("time v(clk)\n0 x\n")
    assert release.main([str(tmp_path / "wave.txt"), "--releases", "1"]) == 1
