# ----------------------------------------------------------------------------
# test_fingers.py  merging of parallel fingers in an extracted core
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from slatone.fingers import NetlistError, main, number, rewrite

CASE = Path(__file__).parent / "cases" / "fingers" / "core.spice"


def instances(text):
    found = []
    for line in text.splitlines():
        if line.startswith("XF"):
            fields = line.split()
            params = dict(field.split("=", 1) for field in fields[6:])
            found.append((tuple(fields[1:5]), fields[5], params))
    return found


def pick(text, nodes, model, width):
    matches = [params for found_nodes, found_model, params in instances(text)
               if found_nodes == nodes and found_model == model and params["w"] == width]
    assert len(matches) == 1
    return matches[0]


PAIR = (("d_p", "g_p", "tail", "vss"), "sg13_lv_nmos", "4u")


@pytest.fixture
def merged():
    text, count = rewrite(CASE.read_text())
    return text, count


def test_fingers_of_one_device_become_one_instance(merged):
    text, count = merged
    assert count == 8
    assert pick(text, *PAIR)["m"] == "4"


def test_diffusion_totals_follow_each_net(merged):
    # d_p sides 0.76p each; tail sides 1.36, 0.76, 0.76 and 1.36p
    pair = pick(merged[0], *PAIR)
    assert 4 * number(pair["ad"]) == pytest.approx(3.04e-12)
    assert 4 * number(pair["as"]) == pytest.approx(4.24e-12)
    assert 4 * number(pair["pd"]) == pytest.approx(4 * 4.38e-6)
    assert 4 * number(pair["ps"]) == pytest.approx(2 * 4.38e-6 + 2 * 8.68e-6)


def test_swapped_fingers_keep_their_areas_on_their_nets():
    text = CASE.read_text().replace(
        "X3 tail g_p d_p vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u",
        "X3 tail g_p d_p vss sg13_lv_nmos ad=5.0p pd=8.68u as=0.76p ps=4.38u")
    pair = pick(rewrite(text)[0], *PAIR)
    # X3's drain is tail, so its 5.0p lands on the tail side, never on d_p
    assert 4 * number(pair["as"]) == pytest.approx((1.36 + 0.76 + 0.76 + 5.0) * 1e-12)
    assert 4 * number(pair["ad"]) == pytest.approx(3.04e-12)


def test_other_nets_width_or_kit_areas_stay_apart(merged):
    text = merged[0]
    assert pick(text, ("d_n", "g_p", "tail", "vss"), "sg13_lv_nmos", "4u")["m"] == "1"
    assert pick(text, ("d_p", "g_p", "tail", "vss"), "sg13_lv_nmos", "2u")["m"] == "1"
    varactors = [params for _, model, params in instances(text) if model == "sg13_lv_pmos"]
    assert sorted(params["as"] for params in varactors) == ["0", "1.7e-12"]
    assert len(instances(text)) == 5


def test_other_lines_are_kept(merged):
    text = merged[0]
    for line in ("X8 d_p d_n cap_cmim l=20u w=20u", "C0 d_p vss 2.4e-14",
                 "Rfloat0 net_1 0 1e15", ".subckt core d_p d_n g_p tail vss", ".ends core"):
        assert line in text.splitlines()


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("* no cell\nX0 a b c d sg13_lv_nmos w=1u l=1u as=0 ad=0 ps=0 pd=0\n", "subckt"),
    (".subckt c a b\nX0 a b a b sg13_lv_nmos w=1u l=1u as=0 ad=0 ps=0\n.ends c\n", "no pd"),
    (".subckt c a b\nX0 a b a b sg13_lv_nmos w=1u l=1u as=0 ad=0 ps=0 pd=0 m=2\n.ends c\n", "multiplied"),
    (".subckt c a b\nX0 a b a b sg13_lv_nmos w=1u l=x as=0 ad=0 ps=0 pd=0\n.ends c\n", "not a number"),
    (".subckt c a b\nX8 a b cap_cmim l=20u w=20u\n.ends c\n", "no MOS"),
])
def test_bad_netlists_fail(tmp_path, capsys, text, message):
    source = tmp_path / "bad.spice"
    source.write_text(text)
    assert main([str(source), str(tmp_path / "out.spice")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_missing_netlist_fails(tmp_path):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1


def test_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "merged" / "core.spice"
    assert main([str(CASE), str(target)]) == 0
    assert target.read_text() == rewrite(CASE.read_text())[0]


def test_rewrite_rejects_continuation_lines():
    with pytest.raises(NetlistError):
        rewrite(".subckt c a b\nX0 a b a b sg13_lv_nmos w=1u l=1u\n+ as=0 ad=0 ps=0 pd=0\n.ends c\n")
