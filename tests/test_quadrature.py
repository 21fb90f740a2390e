# Quadrature ring and clk_rx decks
import re

from benches import ring, spice

ROOT = spice.ROOT


def subckt_ports(text, name):
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    assert found, f"no subckt {name}"
    return found.group(1).split()


def test_clk_rx_drives_both_pairs():
    print("clk_rx: I on injip and injin, Q on injqp and injqn")
    ports = subckt_ports((ROOT / "circuits" / "clk_rx.sp").read_text(), "clk_rx")
    assert ports == ["inp", "inn", "injip", "injin", "injqp", "injqn", "vdd", "vss"]


def test_ring_stages_carry_the_same_injection_devices():
    print("ilro: I into stage 0, Q into stage 2, stages 1 and 3 held off with the same devices")
    text = (ROOT / "circuits" / "ilro.sp").read_text()
    assert subckt_ports(text, "ilro")[:5] == ["injip", "injin", "injqp", "injqn", "ien"]
    stages = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x") and line.endswith(" ilro_stage")}
    assert sorted(stages) == ["xs0", "xs1", "xs2", "xs3"]
    assert stages["xs0"][9:13] == ["sa", "sb", "igp", "ign"]
    assert stages["xs2"][9:13] == ["sc", "sd", "igp", "ign"]
    for held in ("xs1", "xs3"):
        assert stages[held][9:16] == ["vdd", "vss", "vdd", "vss", "vdd", "vss", f"cm{held[-1]}"]


def test_quadrature_bench_loads_the_ring_as_the_ring_bench_does():
    print("ring_quad deck: one ring of 25 pins, 15 other shaper inputs on each spine wire, clk_buf tap loads")
    deck = (ROOT / "benches" / "ring_quad.sp").read_text()
    index, fields = ring.ilro_instance(deck)
    assert fields[1:5] == ["injip", "injin", "injqp", "injqn"]
    lines = deck.splitlines()
    for wire in ("injip", "injin", "injqp", "injqn"):
        others = [line for line in lines if line.startswith(f"xo{wire}")]
        assert len(others) == 2 and all("m=15" in line for line in others)
    assert sum(line.endswith("clk_buf_tap") for line in lines) == ring.TAPS
    ring_taps = [line for line in ring.DECK.read_text().splitlines() if line.startswith(("xg", "xpn", "xpp"))]
    assert all(line in lines for line in ring_taps)


def test_quadrature_error_deck_runs_both_pad_lengths():
    print("clk_rx_iq deck: a 0 mm and a 20 mm clock path, each through 50 ohm, with four loaded wires")
    lines = (ROOT / "benches" / "clk_rx_iq.sp").read_text().splitlines()
    assert sum(line.endswith(" clk_rx") for line in lines) == 2
    assert any(line.endswith("channel_clock") for line in lines)
    assert sum(line.startswith("rt") and line.endswith(" 50") for line in lines) == 4
    for name in ("0mm_rise", "0mm_fall", "20mm_rise", "20mm_fall"):
        assert any(f'echo "iq_error_{name}_deg' in line for line in lines)
