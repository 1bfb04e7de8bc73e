import pytest

from eucans import fingers

FINGER = "X{n} {d} g {s} vss sg13_lv_nmos ad={ad} pd=2.6u as={as_} ps=2.6u w=1u l=0.3u pre_layout=0"


def finger(n, d, s, ad="0.3p", as_="0.3p"):
    return FINGER.format(n=n, d=d, s=s, ad=ad, as_=as_)


def test_alternating_fingers_join_into_one_device():
    lines = [".subckt cell a b g vss", finger(1, "a", "b"), finger(2, "b", "a", ad="0.2p"), finger(3, "a", "b"),
             "C5 a vss 1.5f", ".ends"]
    joined, before, after = fingers.join(lines)
    assert (before, after) == (3, 1)
    words = joined[1].split()
    assert words[:6] == ["X1", "a", "g", "b", "vss", "sg13_lv_nmos"]
    values = dict(word.split("=") for word in words[6:])
    assert fingers.number(values["w"]) == pytest.approx(3e-6)
    assert values["ng"] == "3"
    assert fingers.number(values["ad"]) == pytest.approx(0.8e-12)
    assert fingers.number(values["as"]) == pytest.approx(0.9e-12)
    assert values["pre_layout"] == "0"
    assert joined[2] == "C5 a vss 1.5f" and joined[-1] == ".ends"


def test_devices_on_other_nets_or_sizes_stay_apart():
    other_gate = finger(2, "a", "b").replace(" g ", " h ")
    other_length = finger(3, "a", "b").replace("l=0.3u", "l=0.5u")
    other_drain = finger(4, "a", "c")
    joined, before, after = fingers.join([finger(1, "a", "b"), other_gate, other_length, other_drain])
    assert (before, after) == (4, 4)


def test_garbled_parameter_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.join([finger(1, "a", "b").replace("w=1u", "w=")])
    with pytest.raises(fingers.NetlistError):
        fingers.join([finger(1, "a", "b").replace("w=1u", "w=wide")])


def test_missing_area_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.join([finger(1, "a", "b").replace("ad=0.3p ", "")])


def test_missing_file_fails(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert fingers.main([str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1
