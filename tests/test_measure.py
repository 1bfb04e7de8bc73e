import numpy as np
import pytest

from eucans import measure

PERIOD = 1e-6
VDD = 1.2


def waves(bits_per_stretch, reset_cycles=4, undecided_at=None):
    """A clock, a reset that is high for reset_cycles before each stretch, and data that holds each bit from
    50 ns after the rising edge and is low from 30 ns before to 50 ns after every rising edge (so rising edges see 0)."""
    edges, resets, datas = [], [], []
    cycle = 0
    rows = []
    for bits in bits_per_stretch:
        schedule = [(None, True)] * reset_cycles + [(bit, False) for bit in bits]
        for bit, in_reset in schedule:
            start = cycle * PERIOD
            for offset in np.arange(0, PERIOD, PERIOD / 100):
                time = start + offset
                clock = VDD if offset < PERIOD / 2 else 0.0
                # reset changes 20 ns after the falling edge of the cycle before
                reset = VDD if in_reset else 0.0
                data = VDD if bit and 0.05e-6 <= offset < 0.97e-6 else 0.0
                if undecided_at == cycle and offset >= 0.05e-6:
                    data = VDD / 2
                rows.append((time, clock, reset, data))
            cycle += 1
    rows.append((cycle * PERIOD, VDD, VDD, 0.0))
    return {"time": np.array([r[0] for r in rows]), "v(clk)": np.array([r[1] for r in rows]),
            "v(rst)": np.array([r[2] for r in rows]), "v(dout)": np.array([r[3] for r in rows])}


def shifted_reset(table):
    """Move each reset edge back to 20 ns after the falling clock edge before it, as the benches drive them."""
    time = table["time"]
    table["v(rst)"] = np.interp(time + PERIOD / 2 - 20e-9, time, table["v(rst)"], right=VDD)
    return table


def test_counts_known_answer_per_stretch():
    first = [1, 1, 0, 1, 1, 1, 0, 1, 0, 1]   # 7 ones
    second = [0, 0, 1, 0, 0, 0, 1, 0, 0, 0]  # 2 ones
    table = shifted_reset(waves([first, second]))
    assert measure.count_windows(table, 10) == [7, 2]


def test_rising_edge_would_read_zero():
    table = shifted_reset(waves([[1] * 10]))
    assert measure.count_windows(table, 10) == [10]
    swapped = dict(table, **{"v(clk)": VDD - table["v(clk)"]})
    assert measure.count_windows(swapped, 10) != [10]


def test_too_few_cycles_fails():
    table = shifted_reset(waves([[1] * 5]))
    with pytest.raises(measure.MeasureError, match="not 10"):
        measure.count_windows(table, 10)


def test_undecided_data_fails():
    table = shifted_reset(waves([[1] * 10], undecided_at=6))
    with pytest.raises(measure.MeasureError, match="undecided"):
        measure.count_windows(table, 10)


def test_missing_column_fails():
    table = shifted_reset(waves([[1] * 10]))
    del table["v(dout)"]
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.count_windows(table, 10)


def write(path, table):
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")


def test_command_prints_counts_and_worst_error(tmp_path, capsys):
    table = shifted_reset(waves([[1, 0, 0, 0], [1, 1, 0, 0], [1, 1, 1, 0]]))
    write(tmp_path / "wave.txt", table)
    code = measure.main([str(tmp_path / "wave.txt"), "--names", "a", "b", "c", "--cycles", "4", "--expect", "2", "2", "2"])
    assert code == 0
    assert capsys.readouterr().out.split("\n") == ["a = 1", "b = 2", "c = 3", "count_error = 1", ""]


def test_command_worst_error_in_either_order(tmp_path, capsys):
    table = shifted_reset(waves([[1, 1, 1, 0], [1, 0, 0, 0]]))
    write(tmp_path / "wave.txt", table)
    assert measure.main([str(tmp_path / "wave.txt"), "--names", "a", "b", "--cycles", "4", "--expect", "3", "3"]) == 0
    assert capsys.readouterr().out.endswith("count_error = 2\n")


def test_missing_file_fails(tmp_path, capsys):
    assert measure.main([str(tmp_path / "none.txt"), "--names", "a", "--cycles", "4"]) == 1
    assert "can't read" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "wave.txt").write_text("time v(clk) v(rst) v(dout)\n0 1 1 0\n1e-9 x 1 0\n")
    assert measure.main([str(tmp_path / "wave.txt"), "--names", "a", "--cycles", "4"]) == 1
    assert "not numbers" in capsys.readouterr().err


def test_wrong_stretch_count_fails(tmp_path, capsys):
    write(tmp_path / "wave.txt", shifted_reset(waves([[1] * 4, [0] * 4])))
    assert measure.main([str(tmp_path / "wave.txt"), "--names", "a", "--cycles", "4"]) == 1
    assert "2 stretches" in capsys.readouterr().err


def phase_waves():
    """Two phases per 1 us cycle; the difference settles to a known level per phase and spikes to 0.9 V for
    the first 30 ns of every phase."""
    time = np.arange(0, 10e-6, 1e-9)
    offset = np.mod(time, PERIOD)
    ph1 = np.where((offset > 5e-9) & (offset < 0.49e-6), VDD, 0.0)
    ph2 = np.where((offset > 0.505e-6) & (offset < 0.99e-6), VDD, 0.0)
    cycle = np.floor(time / PERIOD)
    level = np.where(offset < 0.5e-6, 0.1, -0.2) * (1 + 0.1 * (cycle == 6))
    spike = (np.mod(offset, 0.5e-6) < 30e-9)
    difference = np.where(spike, 0.9, level)
    reset = np.where(time < 2.02e-6, VDD, 0.0)
    return {"time": time, "p": 0.6 + difference / 2, "n": 0.6 - difference / 2, "ph1": ph1, "ph2": ph2, "v(rst)": reset}


def test_settled_peak_reads_phase_ends_not_spikes():
    settled, wave = measure.settled_peak(phase_waves(), "p", "n", ["ph1", "ph2"])
    assert settled == pytest.approx(0.22, abs=1e-6)
    assert wave == pytest.approx(0.9, abs=1e-6)


def test_settled_peak_with_swapped_sides_is_the_same_magnitude():
    settled, _ = measure.settled_peak(phase_waves(), "n", "p", ["ph1", "ph2"])
    assert settled == pytest.approx(0.22, abs=1e-6)


def test_settled_peak_one_phase_only_misses_the_larger_level():
    settled, _ = measure.settled_peak(phase_waves(), "p", "n", ["ph1"])
    assert settled == pytest.approx(0.11, abs=1e-6)


def test_settled_peak_needs_a_reset_release():
    table = phase_waves()
    table["v(rst)"] = np.full_like(table["time"], VDD)
    with pytest.raises(measure.MeasureError, match="never released"):
        measure.settled_peak(table, "p", "n", ["ph1", "ph2"])


def release_waves(levels):
    """Reset high at 0 to 2 us and 5 to 6 us. Each node steps to the level of release k (given as vcmi, vcm, x1p,
    x1n, x2p, x2n) 1 us before that release, and to other values at every other time, so a sample taken on the
    wrong edge or at the wrong time reads something else."""
    time = np.arange(0, 8e-6, 1e-9)
    reset = np.where((time < 2e-6) | ((time >= 5e-6) & (time < 6e-6)), VDD, 0.0)
    names = ["v(xdut.vcmi)", "v(vcm)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"]
    table = {"time": time, "v(xdut.rsti)": reset}
    for column, name in enumerate(names):
        wave = np.full_like(time, 0.9)
        for release, at in zip(levels, (2e-6, 6e-6)):
            wave[(time > at - 1e-6) & (time < at)] = release[column]
        table[name] = wave
    return table


FIRST = (0.300, 0.600, 0.650, 0.570, 0.580, 0.600)   # cm1 +10 mV, cm2 -10 mV
SECOND = (0.320, 0.600, 0.560, 0.580, 0.610, 0.600)  # VCMI 20 mV high, cm1 -30 mV, cm2 +5 mV


def test_release_known_answer():
    states = measure.release_states(release_waves([FIRST, SECOND]))
    assert len(states) == 2
    vcmi, vcm, errors = states[0]
    assert (vcmi, vcm) == pytest.approx((0.300, 0.600))
    assert errors == pytest.approx([0.010, -0.010])
    figures = measure.release_figures(states)
    assert figures["release2_vcmi"] == pytest.approx(0.320)
    assert figures["release2_cm1_mv"] == pytest.approx(-30.0)
    assert figures["release2_cm2_mv"] == pytest.approx(5.0)
    assert figures["release_vcmi_error_mv"] == pytest.approx(20.0)
    assert figures["release_cm_error_mv"] == pytest.approx(30.0)


def test_release_worst_in_either_order():
    figures = measure.release_figures(measure.release_states(release_waves([SECOND, FIRST])))
    assert figures["release1_cm1_mv"] == pytest.approx(-30.0)
    assert figures["release_vcmi_error_mv"] == pytest.approx(20.0)
    assert figures["release_cm_error_mv"] == pytest.approx(30.0)


def test_release_needs_every_column():
    table = release_waves([FIRST, SECOND])
    del table["v(xdut.x2n)"]
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.release_states(table)


def test_release_needs_a_release():
    table = release_waves([FIRST, SECOND])
    table["v(xdut.rsti)"] = np.full_like(table["time"], VDD)
    with pytest.raises(measure.MeasureError, match="never released"):
        measure.release_states(table)


def test_command_prints_release_figures(tmp_path, capsys):
    table = shifted_reset(waves([[1, 0, 0, 0]]))
    time = table["time"]
    table["v(xdut.rsti)"] = table["v(rst)"]
    for name, level in (("v(xdut.vcmi)", 0.31), ("v(vcm)", 0.6), ("v(xdut.x1p)", 0.62), ("v(xdut.x1n)", 0.6),
                        ("v(xdut.x2p)", 0.6), ("v(xdut.x2n)", 0.6)):
        table[name] = np.full_like(time, level)
    write(tmp_path / "wave.txt", table)
    assert measure.main([str(tmp_path / "wave.txt"), "--names", "a", "--cycles", "4", "--release"]) == 0
    out = capsys.readouterr().out
    assert "release1_cm1_mv = 10" in out
    assert "release_vcmi_error_mv = 10" in out


def test_command_release_fails_without_its_columns(tmp_path, capsys):
    write(tmp_path / "wave.txt", shifted_reset(waves([[1, 0, 0, 0]])))
    assert measure.main([str(tmp_path / "wave.txt"), "--names", "a", "--cycles", "4", "--release"]) == 1
    assert "no column" in capsys.readouterr().err
