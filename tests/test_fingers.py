# Finger merge tests

import pytest

from gazdel import fingers

NETLIST = """* cell
.subckt cell a b c vdd vss
X1 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1u l=0.5u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=2u l=0.5u ng=2 pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u pre_layout=0
X4 a h b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.5u pre_layout=0
X5 c c vdd vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=3u l=1u pre_layout=0
C1 a vss 1f
X6 vdd c c vdd sg13_lv_pmos ad=2p pd=2u as=4p ps=4u w=3u l=1u pre_layout=0
.ends cell
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameters(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_parallel_fingers_sum_and_turn():
    print("merging a netlist with turned and unequal fingers")
    text, before, after = fingers.merge_parallel(NETLIST)
    merged = devices(text)
    assert (before, after) == (6, 4)
    assert set(merged) == {"X1", "X3", "X4", "X5"}
    one = parameters(merged["X1"])
    assert fingers.number(one["w"]) == pytest.approx(3e-6)
    assert one["ng"] == "3"
    # X2 runs from b to a, so its source area joins X1's drain
    assert fingers.number(one["ad"]) == pytest.approx(1e-12 + 7e-12)
    assert fingers.number(one["as"]) == pytest.approx(3e-12 + 5e-12)
    assert fingers.number(one["pd"]) == pytest.approx(2e-6 + 8e-6)
    assert fingers.number(one["ps"]) == pytest.approx(4e-6 + 6e-6)
    assert "m" not in one


def test_other_lengths_and_gates_stay_apart():
    print("keeping devices of another length or gate")
    text, _, _ = fingers.merge_parallel(NETLIST)
    merged = devices(text)
    assert fingers.number(parameters(merged["X3"])["w"]) == pytest.approx(1e-6)
    assert fingers.number(parameters(merged["X4"])["w"]) == pytest.approx(1e-6)
    assert "C1 a vss 1f" in text
    pmos = parameters(merged["X5"])
    assert fingers.number(pmos["w"]) == pytest.approx(6e-6)
    assert fingers.number(pmos["ad"]) == pytest.approx(1e-12 + 4e-12)


def test_order_of_lines_kept():
    print("keeping the subcircuit frame in order")
    text, _, _ = fingers.merge_parallel(NETLIST)
    lines = text.splitlines()
    assert lines[1].startswith(".subckt") and lines[-1].startswith(".ends")


@pytest.mark.parametrize("line", [
    "X9 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u m=2",
    "X9 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1x l=1u",
    "X9 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u l=1u",
    "X9 a g b vss sg13_lv_nmos ad=1p pd=1u w=1u l=1u",
    "X9 a g b vss sg13_lv_nmos junk w=1u l=1u",
])
def test_garbled_devices_fail(line):
    print(f"refusing: {line}")
    with pytest.raises(ValueError):
        fingers.merge_parallel(NETLIST + line + "\n" + line.replace("X9", "X10") + "\n")


def test_missing_file_fails(tmp_path, capsys):
    print("refusing a missing netlist")
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "no extracted netlist" in capsys.readouterr().out
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert fingers.main([str(empty), str(tmp_path / "out.spice")]) == 1
