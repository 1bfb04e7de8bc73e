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
