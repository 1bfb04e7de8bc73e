import json
import math
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from eucans import scaling
from eucans.scaling import Capacitors, Design

CAPACITORS_JSON = Path(__file__).resolve().parents[1] / "spice" / "capacitors.json"

# first guess of the loop: k1 = 1/7, k2 = 7/18, k3 = 2 k1 k2 = 1/9
K1, K2, K3 = 1 / 7, 7 / 18, 1 / 9


def band_integral(power_of_cos, osr=scaling.OSR):
    """(1/pi) times the integral over 0..pi/osr of |1 - 1/z|^2 (order 1) or |1 - 1/z|^4 (order 2)."""
    edge = math.pi / osr
    if power_of_cos == 1:
        return (2 * edge - 2 * math.sin(edge)) / math.pi
    return (6 * edge - 8 * math.sin(edge) + math.sin(2 * edge)) / math.pi


def test_unit_cells_follow_cmim_density():
    for unit, target in ((scaling.UNIT1, 250.0), (scaling.UNIT2, 50.0)):
        expected = 1.5 * unit.side_um**2 + 0.04 * 4 * unit.side_um
        assert unit.capacitance_ff == pytest.approx(expected, abs=1e-3)
        assert abs(unit.capacitance_ff - target) < 0.3
        assert round(unit.side_um / 0.005) * 0.005 == pytest.approx(unit.side_um, abs=1e-9)


def test_swing_from_reset_by_hand():
    # In units of x1/k1 and x2/(k1 k2) the loop is y1 += 0.75 - v, y2 += y1 - 2 v.
    # From v[0] = +1: y1 = -0.25, 1.5, 3.25 ... and y2 = -2, -0.25, 3.25, 4.5, 5.5, 6.25, 6.75, 7 ...
    # then it repeats with y1 never above 3.25 and y2 never above 7.
    x1, x2, v = scaling.run_loop(np.full(200, 0.75), K1, K2, K3, 1)
    assert np.allclose(x1[1:4] / K1, [-0.25, 1.5, 3.25], atol=1e-12)
    assert np.allclose(x2[1:9] / (K1 * K2), [-2, -0.25, 3.25, 4.5, 5.5, 6.25, 6.75, 7.0], atol=1e-12)
    assert list(v[:4]) == [1, -1, -1, 1]
    assert np.max(np.abs(x1)) == pytest.approx(3.25 / 7, abs=1e-12)
    assert np.max(np.abs(x2)) == pytest.approx(7 / 18, abs=1e-12)

    # From v[0] = -1: y1 = 1.75, 1.5, 1.25, 1, 0.75, 2.5 ... peaks of 2.5 and 3
    x1, x2, v = scaling.run_loop(np.full(200, 0.75), K1, K2, K3, -1)
    assert np.allclose(x1[1:7] / K1, [1.75, 1.5, 1.25, 1.0, 0.75, 2.5], atol=1e-12)
    assert np.max(np.abs(x1)) == pytest.approx(2.5 / 7, abs=1e-12)
    assert np.max(np.abs(x2)) == pytest.approx(3 / 18, abs=1e-12)


def test_first_decisions_give_different_swings():
    up = scaling.peak_swing(K1, K2, K3, spread=0.0, first_decisions=(1,))
    down = scaling.peak_swing(K1, K2, K3, spread=0.0, first_decisions=(-1,))
    assert up[0] > down[0] + 0.1 and up[1] > down[1] + 0.2

    # worst over both, in either order
    for order in ((1, -1), (-1, 1)):
        both = scaling.peak_swing(K1, K2, K3, spread=0.0, first_decisions=order)
        assert both == pytest.approx((max(up[0], down[0]), max(up[1], down[1])), abs=1e-15)


def test_residues_and_offsets_raise_the_worst_case():
    plain = scaling.peak_swing(K1, K2, K3, spread=0.0)
    spread = scaling.peak_swing(K1, K2, K3)
    assert spread[0] >= plain[0] and spread[1] > plain[1]


def test_loop_rejects_bad_first_decision():
    with pytest.raises(scaling.ScalingError, match="first decision"):
        scaling.run_loop(np.full(10, 0.75), K1, K2, K3, 0)
    with pytest.raises(scaling.ScalingError, match="input sample"):
        scaling.run_loop([], K1, K2, K3, 1)


def test_band_integrals_of_first_and_second_difference():
    assert scaling.band_fraction(lambda w: 1 - w) == pytest.approx(band_integral(1), rel=1e-8)
    assert scaling.band_fraction(lambda w: (1 - w) ** 2) == pytest.approx(band_integral(2), rel=1e-8)
    assert scaling.band_fraction(lambda w: w * w) == pytest.approx(1 / scaling.OSR, rel=1e-10)


def test_kt_noise_of_each_capacitor_in_closed_form():
    caps = Design(8, 56, 7, 2, 18).capacitors()
    kt = 4 * 1.380649e-23 * 343.15 / 0.5**2
    noise = scaling.kt_noise(caps)

    # integrator 1 reaches the output through a delay, integrator 2 through 1 - 1/z
    assert noise["cs1"] == pytest.approx(kt / caps.cs1 / scaling.OSR, rel=1e-8)
    assert noise["cx2"] == pytest.approx(kt / caps.cx2 / caps.k1**2 * band_integral(1), rel=1e-6)
    assert noise["cr2"] == pytest.approx(kt / caps.cr2 * 4 * band_integral(1), rel=1e-6)

    # 2 pF at 70 C gives 8.6 uV in band
    assert 0.5 * math.sqrt(noise["cs1"]) == pytest.approx(8.6e-6, abs=0.05e-6)


def test_ideal_loop_sqnr():
    ideal = scaling.ideal_loop()
    assert ideal.snr_db == pytest.approx(86.0, abs=1.0)
    assert 9e-6 < ideal.noise_vrms < 12e-6


def test_noise_sum_agrees_with_a_noisy_run():
    # Small capacitors let kT/C dominate, so a factor of 2 in its power would show
    caps = Capacitors.from_coefficients(K1, K2, 0.7e-12, 0.5e-12)
    predicted = scaling.evaluate(caps).snr_db
    assert predicted < 78
    assert scaling.simulated_snr(caps) == pytest.approx(predicted, abs=0.75)


def test_comparator_noise_in_loop_units():
    # 1 mV is 0.002 Vref, and x2 = k1 k2 y2 in the coefficient-free loop
    assert scaling.comparator_spread(1e-3, 1 / 7, 7 / 80) == pytest.approx(0.16, rel=1e-12)
    assert scaling.comparator_spread(1e-3, K1, K2) == pytest.approx(0.036, rel=1e-12)


def test_zero_comparator_noise_gives_the_quiet_figure():
    caps = Design(8, 56, 7, 2, 80).capacitors()
    figures = scaling.evaluate(caps, comparator_vrms=0.0)
    noise = scaling.ideal_loop().noise_power + sum(scaling.kt_noise(caps).values())
    assert figures.snr_db == 10 * math.log10(scaling.signal_power() / noise)
    assert round(figures.snr_db, 4) == 83.2737
    assert figures.comparator_uvrms == 0.0 and figures.comparator_cost_db == 0.0
    assert scaling.loop_noise_estimate(0.0) == scaling.ideal_loop().noise_power


def test_comparator_noise_cost_at_small_k2():
    # At k2 = 7/80, 3 mV costs about 5.3 dB of SQNR, 1.5 mV about 2.7 dB and 6 mV about 11 dB
    quantisation = scaling.ideal_loop().noise_power
    cost = 10 * math.log10(scaling.loop_noise(scaling.comparator_spread(3e-3, 1 / 7, 7 / 80))[0] / quantisation)
    assert 4.5 < cost < 6.5

    # the averaged figure is checked against one run of the loop with its own coefficients
    caps = Design(8, 56, 7, 2, 80).capacitors()
    quiet = scaling.evaluate(caps, comparator_vrms=0.0).snr_db
    noisy = scaling.evaluate(caps, comparator_vrms=3e-3)
    assert noisy.comparator_cost_db == pytest.approx(quiet - noisy.snr_db, abs=1e-9)
    assert 3.0 < noisy.comparator_cost_db < 4.5
    assert scaling.simulated_snr(caps, comparator_vrms=3e-3) == pytest.approx(noisy.snr_db, abs=0.75)


def test_smooth_loop_noise_follows_the_simulation():
    for spread in (0.05, 0.16, 0.5):
        exact = scaling.loop_noise(spread)[0]
        assert scaling.loop_noise_estimate(spread) == pytest.approx(exact, rel=0.25)


def test_unit_rules():
    assert Design(8, 56, 7, 2, 18).rules_broken() == []
    assert "multiple of 4" in Design(10, 56, 7, 2, 18).rules_broken()[0]
    assert "not 2 k1 k2" in Design(8, 56, 7, 3, 18).rules_broken()[0]


def test_written_file_keeps_the_unit_rules():
    document = json.loads(CAPACITORS_JSON.read_text())
    assert document["generated_by"] == "python3 -m eucans.scaling --write spice/capacitors.json"
    int1, int2 = document["int1"], document["int2"]
    assert int1["cs"] % 4 == 0 and int1["group_a"] * 4 == int1["cs"]

    k1 = Fraction(int1["cs"], int1["ci"])
    k2 = Fraction(int2["cx"], int2["ci"])
    k3 = Fraction(int2["cr"], int2["ci"])
    assert k3 == 2 * k1 * k2
    assert (document["k1"], document["k2"], document["k3"]) == (float(k1), float(k2), float(k3))

    figures = document["figures"]
    assert figures["x1_peak_vref"] <= 0.5 and figures["x2_peak_vref"] <= 0.5
    assert figures["snr_m5_db"] >= 83.0
    assert figures["comparator_noise"]["input_vrms"] == 1e-3
    assert "estimate" in figures["comparator_noise"]["basis"]


def test_written_file_matches_a_fresh_run(capsys):
    assert scaling.main(["--check", str(CAPACITORS_JSON)]) == 0
    out = capsys.readouterr().out
    assert "matches a fresh run" in out
    assert "chosen against conventional:" in out and "chosen against noise-sized:" in out


# noise-sized single-factor reference

@pytest.fixture(scope="module")
def references():
    reference = scaling.conventional()
    return reference, scaling.noise_sized(reference)


def test_noise_sized_reference_in_closed_form(references):
    # With k3 = 2 k1 k2 the NTF denominator is 1, so Cs1 reaches the band as 1/OSR, Cx2 as
    # b/k1^2 and Cr2 as 4 b, with b the band integral of |1 - 1/z|^2
    reference, sized = references
    k1, k2, k3 = reference.k1, reference.k2, reference.k3
    kt = 4 * 1.380649e-23 * 343.15 / 0.5**2
    first = kt / (k1 * scaling.OSR)
    second = kt * band_integral(1) * (1 / (k1**2 * k2) + 4 / k3)
    loop = scaling.loop_noise(scaling.comparator_spread(1e-3, k1, k2))[0]
    budget = 10 ** (-5 / 10) / 2 / 10 ** 8.3 - loop
    scale = (math.sqrt(first * (1 + k1)) + math.sqrt(second * (1 + k2 + k3))) / budget
    assert sized.ci1 == pytest.approx(math.sqrt(first / (1 + k1)) * scale, rel=1e-6)
    assert sized.ci2 == pytest.approx(math.sqrt(second / (1 + k2 + k3)) * scale, rel=1e-6)

    # figures of this tool's own floor and loop
    assert (sized.k1, sized.k2, sized.k3) == pytest.approx((k1, k2, k3), rel=1e-12)
    assert sized.ci1 == pytest.approx(13.28e-12, rel=0.005)
    assert sized.ci2 == pytest.approx(0.775e-12, rel=0.005)
    assert sized.total_pf == pytest.approx(32.75, rel=0.005)
    assert reference.total_pf == pytest.approx(65.53, rel=0.005)


def test_noise_sized_reference_sits_on_the_floor(references):
    reference, sized = references
    figures = scaling.evaluate(sized)
    assert figures.snr_db == pytest.approx(scaling.SNR_FLOOR_DB, abs=0.005)
    assert scaling.simulated_snr(sized) == pytest.approx(scaling.SNR_FLOOR_DB, abs=0.75)
    assert figures.mean_swing == pytest.approx(scaling.evaluate(reference).mean_swing, abs=1e-12)


def test_noise_sized_reference_has_the_least_capacitance(references):
    # moving noise from one integrator to the other at the same floor costs capacitance either way
    _, sized = references
    noise = scaling.kt_noise(sized)
    first, second = noise["cs1"], noise["cx2"] + noise["cr2"]
    for factor in (0.99, 1.05):
        ci1 = sized.ci1 * factor
        ci2 = sized.ci2 * second / (first + second - first / factor)
        assert ci2 > 0
        moved = Capacitors.from_coefficients(sized.k1, sized.k2, ci1, ci2)
        assert sum(scaling.kt_noise(moved).values()) == pytest.approx(first + second, rel=1e-9)
        assert moved.total_pf > sized.total_pf + 0.01


def test_noise_sized_reference_fails_without_budget(references):
    reference, _ = references
    with pytest.raises(scaling.ScalingError, match="break the SNR floor"):
        scaling.noise_sized(reference, comparator_vrms=0.02)


def test_table_shows_both_references():
    document = json.loads(CAPACITORS_JSON.read_text())
    sized = json.loads(json.dumps(document["conventional"]))
    sized["figures"]["total_capacitance_pf"] = 30.0
    sized["figures"]["mean_swing_vref"] = 0.25
    table = scaling.describe(document, sized)
    header = next(line for line in table.splitlines() if "chosen" in line and "noise-sized" in line)
    assert header.index("conventional") < header.index("noise-sized")
    assert "chosen against conventional: 44% less capacitance, 26% less mean swing" in table
    assert "chosen against noise-sized: 21% more capacitance, 48% more mean swing" in table
    assert "noise-sized" not in scaling.describe(document)


def test_changed_file_is_caught():
    document = json.loads(CAPACITORS_JSON.read_text())
    changed = json.loads(CAPACITORS_JSON.read_text())
    changed["int1"]["cs"] += 4
    changed["figures"]["snr_m5_db"] += 0.01
    del changed["int2"]["cr"]
    problems = scaling.differences(document, changed)
    assert len(problems) == 3
    assert any("int2.cr is missing" in p for p in problems)


def test_garbled_inputs_fail(tmp_path, capsys):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"int1": {"cs": 8,')
    assert scaling.main(["--check", str(garbled)]) == 2
    assert "not valid JSON" in capsys.readouterr().err

    assert scaling.main(["--check", str(tmp_path / "missing.json")]) == 2
    assert "can't read" in capsys.readouterr().err

    for value in ("abc", "-1", "nan"):
        with pytest.raises(SystemExit) as stop:
            scaling.main(["--beta", value])
        assert stop.value.code == 2

    for value in ("1mV", "-0.001", "inf", ""):
        with pytest.raises(SystemExit) as stop:
            scaling.main(["--comparator-noise", value])
        assert stop.value.code == 2
        assert "comparator noise must be" in capsys.readouterr().err
