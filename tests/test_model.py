import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from eucans import decimator, loops, measure, model, noise, scaling, spectrum

CASES = Path(__file__).parent / "cases"
K1, K2, K3 = 1 / 7, 1 / 5, 2 / 35

# an ideal loop: no leak, gain error, settling error, clipping, offset or noise
IDEAL = {
    "VREF": 0.5, "FS": 1.024e6, "TEMP_C": 27.0,
    "CS1": 2e-12, "CI1": 14e-12, "CP1": 0.0, "TEST_SHARE": 0.25, "GAIN1": 1e15, "SETTLE1": 0.0, "RANGE1": 10.0,
    "OFFSET1": 0.0, "CX2": 0.35e-12, "CR2": 0.1e-12, "CI2": 1.75e-12, "CP2": 0.0, "GAIN2": 1e15, "SETTLE2": 0.0,
    "RANGE2": 10.0, "OFFSET2": 0.0, "OFFSET_COMP": 0.0, "COMP_NOISE": 0.0,
    "OTA1_INBAND_DENSITY": 0.0, "OTA1_WHITE_DENSITY": 0.0, "OTA1_NOISE_BANDWIDTH": 0.0,
}


def icarus(folder, noise_scale=0.0, seed=model.SEED, **changes):
    return model.Simulator(folder, dict(IDEAL, **changes), noise_scale=noise_scale, simulator="icarus", seed=seed)


def states(simulator, level=0.75, cycles=200):
    path, ones = simulator.run("states", dc_uv=int(round(level * 0.5e6)), cycles=cycles)
    return np.loadtxt(path) / 0.5, ones


# the model against the loop equations

def test_self_test_counts_from_reset_are_80_and_48(tmp_path):
    simulator = icarus(tmp_path)
    assert simulator.run("positive", test=1, cycles=128)[1] == 80
    assert simulator.run("negative", test=-1, cycles=128)[1] == 48


@pytest.mark.parametrize("offset, sign", [(0.04, 1), (-0.04, -1)])
def test_integrator_1_offset_moves_both_self_test_counts_past_the_window(tmp_path, offset, sign):
    # 128 cycles at an extra 40 mV input give 128 * 0.04 / (2 * 0.5) = 5 more ones each way
    simulator = icarus(tmp_path, OFFSET1=offset)
    positive = simulator.run("positive", test=1, cycles=128)[1]
    negative = simulator.run("negative", test=-1, cycles=128)[1]
    assert sign * (positive - 80) >= 4 and sign * (negative - 48) >= 4


def test_dc_states_follow_the_ideal_loop_from_the_first_decision_at_one(tmp_path):
    # x2 is exactly zero after 16 cycles, where rounding may break the tie either way, so the states are
    # compared up to there
    found, _ = states(icarus(tmp_path))
    x1, x2, _ = scaling.run_loop(np.full(200, 0.75), K1, K2, K3, 1.0)
    assert found.shape == (201, 2)
    assert np.allclose(found[:17, 0], x1[:17], atol=1e-9) and np.allclose(found[:17, 1], x2[:17], atol=1e-9)
    assert abs(found[16, 1]) < 1e-9
    assert np.max(np.abs(found[:, 0])) == pytest.approx(0.4642857, abs=1e-6)


def test_tone_decisions_follow_the_ideal_loop(tmp_path):
    simulator = icarus(tmp_path)
    path, _ = simulator.run("tone", level_mb=-500, cycles=4096, warmup=0)
    decisions = "".join(path.read_text().split())
    n = np.arange(4096)
    _, _, v = scaling.run_loop(10 ** (-5 / 20) * np.sin(2 * np.pi * 57 * n / 65536), K1, K2, K3, 1.0)
    assert sum(a != b for a, b in zip(decisions, "".join("1" if d > 0 else "0" for d in v))) <= 2


def test_finite_gain_gives_the_charge_balance_step(tmp_path):
    # first step from reset with v = +1: x1 = CS (u - 1) / (CI (1 + 1/A) + (CP + CS)/A), in units of Vref
    found, _ = states(icarus(tmp_path, GAIN1=10.0, CP1=2e-12), level=0.75, cycles=2)
    total = 14e-12 * 1.1 + 4e-12 / 10
    assert found[1, 0] == pytest.approx(2e-12 * (0.75 - 1) / total, rel=1e-6)
    assert found[1, 0] != pytest.approx(K1 * (0.75 - 1), rel=0.05)


@pytest.mark.parametrize("settle, cp", [(0.5, 0.0), (0.5, 2e-12), (1.38, 2e-12)])
def test_settling_error_loses_the_charge_left_on_the_sampling_capacitor(tmp_path, settle, cp):
    # the output misses SETTLE of the step when phase 2 ends; only CS / (CI + CS + CP) of that is lost,
    # so even a miss beyond the whole step still moves the output the right way
    found, _ = states(icarus(tmp_path, SETTLE1=settle, CP1=cp), level=0.75, cycles=2)
    lost = settle * 2e-12 / (14e-12 + 2e-12 + cp)
    assert found[1, 0] == pytest.approx((1 - lost) * K1 * (0.75 - 1), rel=1e-6)
    assert found[1, 0] != pytest.approx((1 - settle) * K1 * (0.75 - 1), rel=0.01)


def test_outputs_clip_at_their_range(tmp_path):
    found, _ = states(icarus(tmp_path, RANGE1=0.05), level=0.75, cycles=200)
    assert np.max(np.abs(found[:, 0])) == pytest.approx(0.1, rel=1e-9)


def test_comparator_offset_decides_a_tie(tmp_path):
    # 16 cycles after reset at 0.75 FS the ideal loop has x2 exactly zero, so an offset of either sign
    # picks decision 16 while the earlier ones, with x2 at least 3 mV away, stay
    up = states(icarus(tmp_path / "up", OFFSET_COMP=1e-4), cycles=17)[1]
    down = states(icarus(tmp_path / "down", OFFSET_COMP=-1e-4), cycles=17)[1]
    assert up == down + 1


def test_noise_is_seeded(tmp_path):
    first = states(icarus(tmp_path / "a", noise_scale=1.0, seed=5), cycles=50)[0]
    again = states(icarus(tmp_path / "b", noise_scale=1.0, seed=5), cycles=50)[0]
    other = states(icarus(tmp_path / "c", noise_scale=1.0, seed=6), cycles=50)[0]
    assert np.array_equal(first, again)
    assert not np.allclose(first, other, atol=1e-7)


def test_noise_source_draws_have_their_sigma(tmp_path):
    image = tmp_path / "noise.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(CASES / "model_noise_tb.sv"),
                    str(model.SOURCES / "model_noise.sv")], check=True)
    subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, check=True, capture_output=True)
    draws = np.loadtxt(tmp_path / "noise.txt")
    assert draws.size == 20000
    assert np.std(draws) == pytest.approx(2.0, rel=0.03)
    assert abs(np.mean(draws)) < 0.05
    assert abs(np.corrcoef(draws[:-1], draws[1:])[0, 1]) < 0.03


def test_verilator_and_icarus_write_the_same_record(tmp_path):
    runs = []
    for kind in ("icarus", "verilator"):
        simulator = model.Simulator(tmp_path / kind, IDEAL, noise_scale=1.0, simulator=kind)
        runs.append(simulator.run("tone", level_mb=-500, cycles=2048, warmup=0)[0].read_text())
    assert runs[0] == runs[1]


def test_model_that_does_not_compile_fails(tmp_path):
    with pytest.raises(model.ModelError, match="failed to compile"):
        model.Simulator(tmp_path, {"NO_SUCH_PARAMETER": 1.0}, simulator="icarus")


# spectra of the model

def test_lead_holds_the_decisions_before_the_record_and_leaves_the_record_alone(tmp_path):
    simulator = icarus(tmp_path)
    path, _ = simulator.run("tone", level_mb=-500, cycles=256, warmup=512, lead=512)
    record = "".join(path.read_text().split())
    lead = "".join((tmp_path / "lead_tone.txt").read_text().split())
    assert len(lead) == 512 and len(record) == 256
    for copy in (1, 2, 3):
        assert len("".join((tmp_path / f"lead_tone.txt.{copy}").read_text().split())) == 512
    plain, _ = simulator.run("plain", level_mb=-500, cycles=256, warmup=512)
    assert "".join(plain.read_text().split()) == record
    assert not (tmp_path / "lead_plain.txt").exists()
    n = np.arange(-512, 256)
    _, _, v = scaling.run_loop(10 ** (-5 / 20) * np.sin(2 * np.pi * 57 * n / 65536), K1, K2, K3, 1.0)
    assert sum(a != b for a, b in zip(lead + record, "".join("1" if d > 0 else "0" for d in v))) <= 2


def test_lead_longer_than_the_warmup_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.tone_records(icarus(tmp_path), -5.0, lead=model.WARMUP + 64)


def ideal_records(copies=2, level_dbfs=-5.0):
    """Decisions of the ideal loop on the model bench's tone, each copy with its own small dither, split
    into the lead and the record."""
    n = np.arange(-model.WARMUP, spectrum.POINTS)
    tone = 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * spectrum.TONE_BIN * n / spectrum.POINTS)
    records, leads = [], []
    for copy in range(copies):
        dither = 1e-4 * np.random.default_rng(copy).standard_normal(n.size)
        _, _, v = scaling.run_loop(tone + dither, K1, K2, K3, 1.0)
        v = np.where(np.asarray(v) > 0, 1.0, -1.0)
        leads.append(v[:model.WARMUP])
        records.append(v[model.WARMUP:])
    return records, leads


def test_words_of_a_record_keep_its_snr_in_every_band():
    records, leads = ideal_records()
    figures, first = model.word_figures(records, leads)
    for osr in (128, 256, 512):
        assert abs(figures[f"word_loss_osr{osr}_db"]) < 0.1
        assert abs(figures[f"word_rounding_osr{osr}_db"]) < 0.05
    # a second-order loop gains about 15 dB an octave of OSR until its own tones show
    assert figures["snr_bits_osr256_db"] - figures["snr_bits_osr128_db"] > 9
    assert figures["word_snr_loss_db"] == max(figures[f"word_loss_osr{osr}_db"] for osr in (128, 256, 512))
    for mode in decimator.MODES:
        assert np.array_equal(first[mode], model.record_words(records[0], leads[0], mode)[0])


def test_words_of_a_record_are_at_its_level_and_in_step_with_it():
    records, leads = ideal_records(copies=1)
    for mode in decimator.MODES:
        words, sums, matched = model.record_words(records[0], leads[0], mode)
        assert words.size == spectrum.POINTS // (4 * decimator.ratio(mode))
        level = spectrum.analyse(words, points=words.size, band_bins=spectrum.POINTS // (2 * decimator.MODES[mode]))
        assert level.signal_dbfs == pytest.approx(-5.0, abs=0.05)
        # each word is the decisions at its centre, one group delay before it was written, which follow the
        # tone two cycles late through the loop's two integrators; two decisions off would be 0.006 of full scale
        first = leads[0].size // (4 * decimator.ratio(mode)) - 1
        centres = np.array([decimator.word_centre(first + index, mode) for index in range(words.size)])
        inputs = centres - leads[0].size - 2
        tone = 10 ** (-5 / 20) * np.sin(2 * np.pi * spectrum.TONE_BIN * inputs / spectrum.POINTS)
        assert np.max(np.abs(words - tone)) < 1e-3
        assert matched.size == spectrum.POINTS
        assert np.array_equal(matched[:8], np.concatenate([leads[0], records[0]])[centres[0]:centres[0] + 8])


def test_words_of_a_short_lead_fail():
    records, leads = ideal_records(copies=1)
    with pytest.raises(model.ModelError):
        model.record_words(records[0], leads[0][-1024:], 2)
    with pytest.raises(model.ModelError):
        model.record_words(records[0], leads[0][-4000:], 0)


def test_record_of_wrong_length_or_garbled_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0101\n01x1\n")
    with pytest.raises(model.ModelError, match="not 8"):
        model.read_decisions(path, 8)
    path.write_text("0101\n0110\n")
    assert list(model.read_decisions(path, 8)) == [-1, 1, -1, 1, -1, 1, 1, -1]


def test_records_of_a_run_are_found_in_copy_order(tmp_path):
    for name in ("tone.txt", "tone.txt.10", "tone.txt.2", "tone.txt.1"):
        (tmp_path / name).write_text("")
    assert [path.name for path in model.records(tmp_path / "tone.txt")] == ["tone.txt", "tone.txt.1", "tone.txt.2",
                                                                              "tone.txt.10"]


# block bench readings

def test_printed_value_is_read_and_a_missing_one_fails():
    log = "Circuit: x\ngain_db = 8.1993e+01\nclip_v = nan_text\n"
    assert noise.measure_value(log, "gain_db", "ota1_gain") == pytest.approx(81.993)
    with pytest.raises(measure.MeasureError, match="clip_v"):
        noise.measure_value(log, "clip_v", "ota1_gain")
    with pytest.raises(measure.MeasureError, match="offset_v"):
        noise.measure_value(log, "offset_v", "ota1_gain")


def test_capacitor_counts_of_a_flat_integrator():
    counts = model.capacitor_counts((CASES / "model_int1_flat.spice").read_text())
    assert (counts["ci1"], counts["group_a"], counts["group_b"], counts["cs1"]) == (5, 2, 6, 8)
    assert (counts["cx2"], counts["cr2"], counts["ci2"]) == (7, 2, 35)


def test_capacitor_counts_of_the_schematic_are_the_plan():
    plan = loops.capacitors()
    counts = model.capacitor_counts((loops.ROOT / "spice" / "int1.spice").read_text())
    assert (counts["cs1"], counts["ci1"], counts["group_a"]) == (plan["int1"]["cs"], plan["int1"]["ci"], plan["int1"]["group_a"])


def test_group_a_share_counts_the_wiring_to_the_top_plate():
    flat = (CASES / "model_int1_flat.spice").read_text()
    assert model.group_a_share(flat, 250e-15) == pytest.approx(0.25, abs=1e-12)
    # 50 fF from botap and 25 fF from botbn to their top plates: (550 / 2050 + 500 / 2025) / 2
    wired = flat.replace(".ends", "Cw1 botap topp 50f\nCw2 topn botbn 2.5e-14\nCw3 botap vss 80f\n.ends")
    expected = (550 / 2050 + 500 / 2025) / 2
    assert model.group_a_share(wired, 250e-15) == pytest.approx(expected, rel=1e-9)
    swapped = flat.replace(".ends", "Cw1 botan topn 50f\nCw2 topp botbp 2.5e-14\n.ends")
    assert model.group_a_share(swapped, 250e-15) == pytest.approx(expected, rel=1e-9)


def test_group_a_share_without_integrator_1_or_with_a_garbled_value_fails():
    with pytest.raises(loops.NetlistError, match="no .subckt int1"):
        model.group_a_share(".subckt int2 a\n.ends\n", 250e-15)
    garbled = (CASES / "model_int1_flat.spice").read_text().replace(".ends", "Cw1 botap topp lots\n.ends")
    with pytest.raises(loops.NetlistError, match="no capacitance value"):
        model.group_a_share(garbled, 250e-15)


def test_integrator_without_its_n_side_capacitor_fails():
    with pytest.raises(loops.NetlistError, match="n side"):
        model.capacitor_counts((CASES / "model_int1_one_side.spice").read_text())


def ramp_waves(threshold, period=976.5625e-9, step=62.5e-6):
    """Comparator run: preset cycle, a ramp up from -1 mV over 32 cycles and back, ideal decisions."""
    time = np.arange(0, 66 * period, period / 40)
    clock = np.where((time % period) >= period / 2, 1.2, 0.0)
    start, top = period + 20e-9, 33 * period + 20e-9
    diff = np.interp(time, [0, start, top, 65 * period + 20e-9], [-1e-3, -1e-3, 1e-3, -1e-3])
    reset = np.where(time < start, 1.2, 0.0)
    rising = np.nonzero((clock[1:] > 0.6) & (clock[:-1] < 0.6))[0] + 1
    q = np.zeros_like(time)
    for index, edge in enumerate(rising):
        stop = rising[index + 1] if index + 1 < rising.size else time.size
        q[edge:stop] = 1.2 if diff[edge] > threshold or time[edge] < start else 0.0
    return {"time": time, "v(clk)": clock, "v(q)": q, "v(diff)": diff, "v(rst)": reset}


@pytest.mark.parametrize("threshold", [150e-6, -150e-6])
def test_comparator_threshold_of_known_offset(threshold):
    rising, falling = model.comparator_threshold(ramp_waves(threshold))
    assert rising == pytest.approx(threshold, abs=35e-6)
    assert falling == pytest.approx(threshold, abs=35e-6)


def test_comparator_that_never_turns_fails():
    with pytest.raises(measure.MeasureError, match="all ones"):
        model.comparator_threshold(ramp_waves(-2e-3))


def settling_waves(error1, error2, period=976.5625e-9, stretch=1.5e-6):
    """Integrator outputs that settle with a time constant of 40 ns in a stretched phase 2."""
    cycle = period / 2 + stretch
    time = np.arange(0, stretch + 4 * cycle + 30e-9, 0.5e-9)
    since = (time - stretch) % cycle
    clock = np.where((time >= stretch) & (since < period / 2), 1.2, 0.0)
    ph1 = np.where((time >= stretch) & (since > 1e-9) & (since < period / 2 + 1e-9), 1.2, 0.0)
    ph2 = np.where((since > period / 2 + 4e-9) | (time < stretch - 2e-9), 1.2, 0.0)
    ph2[since > cycle - 1e-9] = 0.0
    reset = np.where(time < stretch + period / 2 + cycle + 20e-9, 1.2, 0.0)
    waves = {"time": time, "v(clk)": clock, "v(ph1)": ph1, "v(ph2)": ph2, "v(rst)": reset}
    for stage, error, steps in (("1", error1, (-0.02, 0.12)), ("2", error2, (-0.03, 0.025))):
        x = np.zeros_like(time)
        level = 0.0
        for k, step in zip((2, 3), steps):
            begin = stretch + k * cycle + period / 2 + 4e-9
            tau = (period / 2) / math.log(1 / error)
            after = time >= begin
            x[after] = level + step * (1 - np.exp(-(time[after] - begin) / tau))
            level += step
        waves[f"v(x{stage}p)"] = 0.6 + x / 2
        waves[f"v(x{stage}n)"] = 0.6 - x / 2
    return waves


def test_settling_error_of_a_known_time_constant():
    # the step starts 4 ns after CLK falls, so half a period later e^(-(T/2 - 4 ns)/tau) of it is missing
    first, second = model.settling_errors(settling_waves(1e-3, 1e-2))
    assert first == pytest.approx(1e-3 * math.exp(4e-9 / (976.5625e-9 / 2) * math.log(1e3)), rel=0.1)
    assert second == pytest.approx(1e-2 * math.exp(4e-9 / (976.5625e-9 / 2) * math.log(1e2)), rel=0.1)


def test_settling_run_without_reset_release_fails():
    waves = settling_waves(1e-3, 1e-3)
    waves["v(rst)"] = np.full_like(waves["time"], 1.2)
    with pytest.raises(measure.MeasureError, match="never released"):
        model.settling_errors(waves)


def block_figures(**changes):
    figures = {"unit1_ff": 250.0, "unit2_ff": 50.0, "cs1_units": 8, "ci1_units": 56, "group_a_units": 2,
               "test_share": 0.26, "cx2_units": 7, "cr2_units": 2, "ci2_units": 35, "summing1_pf": 18.3, "summing2_pf": 2.35,
               "a1_db": 80.0, "settle1": 1e-5, "range1_v": 0.69, "ota1_offset_v": 1e-4,
               "a2_db": 60.0, "settle2": 2e-5, "range2_v": 0.66, "ota2_offset_v": -2e-4,
               "comparator_threshold_up_uv": 30.0, "comparator_threshold_down_uv": 10.0,
               "ota1_inband_uvrms": 8.0, "ota1_white_nv": 20.0, "ota1_noise_bandwidth_mhz": 12.0, "temp_c": 70.0}
    figures.update(changes)
    return figures


def test_parameters_from_block_figures():
    values = model.parameters(block_figures(), comparator_vrms=1e-3)
    assert values["CS1"] == pytest.approx(2e-12) and values["CI1"] == pytest.approx(14e-12)
    assert values["CP1"] == pytest.approx(2.3e-12) and values["CP2"] == pytest.approx(0.1e-12)
    assert values["TEST_SHARE"] == 0.26
    assert values["GAIN1"] == pytest.approx(1e4) and values["GAIN2"] == pytest.approx(1e3)
    assert values["OFFSET1"] == pytest.approx(-1e-4) and values["OFFSET2"] == pytest.approx(2e-4)
    assert values["OFFSET_COMP"] == pytest.approx(-20e-6)
    # 8 uV in 4 kHz is 8e-6 / sqrt(4000) V/sqrt(Hz)
    assert values["OTA1_INBAND_DENSITY"] == pytest.approx(8e-6 / math.sqrt(4000))
    assert values["TEMP_C"] == 70.0


def test_summing_node_smaller_than_its_capacitors_fails():
    with pytest.raises(model.ModelError, match="CP1"):
        model.parameters(block_figures(summing1_pf=15.0), comparator_vrms=1e-3)


def test_parameter_figures_name_units():
    figures = model.parameter_figures(model.parameters(block_figures(), comparator_vrms=1e-3))
    assert figures["a1_db"] == pytest.approx(80.0) and figures["cs1_pf"] == pytest.approx(2.0)
    assert figures["range1_vref"] == pytest.approx(1.38) and figures["comparator_offset_uv"] == pytest.approx(-20.0)


def test_parameter_file_lists_every_parameter_and_the_seed():
    text = model.parameter_text({"GAIN1": 1e4, "CS1": 2e-12}, noise_scale=0.0, seed=9)
    assert "`define MODEL_PARAMETERS .GAIN1(10000), .CS1(2e-12), .NOISE(0)" in text
    assert "`define MODEL_SEED 9" in text


# the swing bench's agreement figure

@pytest.mark.parametrize("transistor", [0.5, 0.43])
def test_agreement_compares_the_model_peak_with_the_transistors(tmp_path, monkeypatch, transistor):
    from eucans import swing
    monkeypatch.setattr(model, "block_figures", lambda *args: block_figures())
    monkeypatch.setattr(loops, "capacitors", lambda: {"figures": {"comparator_noise": {"input_vrms": 1e-3}}})
    values = swing.agreement(transistor, None, None, tmp_path, 343.15, simulator="icarus")
    assert values["model_x1_peak_vref"] == pytest.approx(0.4643, abs=0.002)
    assert values["model_error_pct"] == pytest.approx(100 * abs(values["model_x1_peak_vref"] - transistor) / transistor)
    assert values["model_error_pct"] == pytest.approx(7.1 if transistor == 0.5 else 8.0, abs=0.5)


def test_agreement_without_a_transistor_figure_fails(tmp_path):
    from eucans import swing
    with pytest.raises(model.ModelError, match="can't be compared"):
        swing.agreement(0.0, None, None, tmp_path, 343.15, simulator="icarus")


def _swing_main(monkeypatch, tmp_path, run, peaks):
    from eucans import spicerun, swing
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt ota1 a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(spicerun, "signoff_paths", lambda: (tmp_path / "header.spice", netlist, tmp_path))
    monkeypatch.setattr(spicerun, "run", run)
    monkeypatch.setattr(swing, "model_peaks", peaks)
    monkeypatch.setattr(swing, "figures", lambda waves: {"x1_peak_vref": 0.5})
    monkeypatch.setattr(swing.measure, "read_waves", lambda path: {})
    return swing.main([])


def test_swing_bench_compares_the_model_run_beside_the_transistors(tmp_path, monkeypatch, capsys):
    code = _swing_main(monkeypatch, tmp_path, lambda *args, **kwargs: "",
                       lambda *args: {"model_x1_peak_vref": 0.45, "model_x2_peak_vref": 0.2, "model_ones": 175})
    assert code == 0
    assert "model_error_pct = 10" in capsys.readouterr().out


def test_swing_bench_fails_when_either_side_fails(tmp_path, monkeypatch, capsys):
    from eucans import spicerun

    def stopped(*args, **kwargs):
        raise spicerun.SimulationError("ngspice failed")

    def no_model(*args):
        raise model.ModelError("the model bench stopped")

    good = {"model_x1_peak_vref": 0.45, "model_x2_peak_vref": 0.2, "model_ones": 175}
    assert _swing_main(monkeypatch, tmp_path, stopped, lambda *args: good) == 1
    assert "ngspice failed" in capsys.readouterr().err
    assert _swing_main(monkeypatch, tmp_path, lambda *args, **kwargs: "", no_model) == 1
    assert "the model bench stopped" in capsys.readouterr().err
