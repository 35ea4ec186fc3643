# ------------------------------------------------------------------------------
# test_energy_split.py : rx_lane with a supply feed for every instance
# ------------------------------------------------------------------------------

import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

SCRIPT = """
source [file join {root} benches energy.tcl]
set in [open [lindex $argv 0]]
set text [read $in]
close $in
lassign [energy::split_lane $text] netlist feeds
puts $netlist
puts "*FEEDS"
foreach feed $feeds {{ puts [join $feed] }}
"""


def split(netlist_text, tmp_path):
    source = tmp_path / "rx_lane.spice"
    source.write_text(netlist_text)
    script = tmp_path / "split.tcl"
    script.write_text(SCRIPT.format(root=ROOT))
    result = subprocess.run(["tclsh", str(script), str(source)], capture_output=True,
                            text=True, timeout=60)
    if result.returncode:
        raise RuntimeError(result.stderr)
    netlist, feeds = result.stdout.split("*FEEDS\n")
    return netlist, [line.split() for line in feeds.splitlines() if line]


def cards(text):
    """Non-comment cards with continuation lines joined, as word lists."""
    out = []
    for line in text.splitlines():
        if line.startswith("+"):
            out[-1].extend(line[1:].split())
        elif line.strip() and not line.lstrip().startswith("*"):
            out.append(line.split())
    return out


def test_only_supply_nets_change_on_the_lane(tmp_path):
    original = (ROOT / "circuits" / "rx_lane.spice").read_text()
    netlist, feeds = split(original, tmp_path)
    before, after = cards(original), cards(netlist)
    assert len(before) == len(after)
    nets = {net for _, _, net, _ in feeds}
    for old, new in zip(before, after):
        if old[0].lower() == ".subckt":
            continue
        if len(old) == len(new):
            for word, renamed in zip(old, new):
                if word in ("vdd", "vddq"):
                    assert renamed == f"{word}_{old[0]}"
                else:
                    assert renamed == word
            continue

        # rx_backend's supply becomes the feeds of its instances
        position = 0
        for word in old:
            if word in ("vdd", "vddq"):
                start = position
                while position < len(new) and new[position] in nets \
                        and new[position].startswith(word + "_"):
                    position += 1
                assert position > start, f"{old[0]}: {word} has no feed"
            else:
                assert new[position] == word
                position += 1
        assert position == len(new)


def test_every_instance_has_its_own_feed(tmp_path):
    netlist, feeds = split((ROOT / "circuits" / "rx_lane.spice").read_text(), tmp_path)
    by_path = {}
    for path, supply, net, cell in feeds:
        by_path.setdefault(path, {})[supply] = cell
    assert by_path["xeven"] == {"vdd": "slicer_pair", "vddq": "slicer_pair"}
    assert by_path["xbias"] == {"vddq": "bias_gen"}
    assert by_path["xback.xclkdiv"] == {"vdd": "clk_div"}
    assert "xterm_dq" not in by_path
    assert len({net for _, _, net, _ in feeds}) == len(feeds)

    ports = next(card for card in cards(netlist) if card[:2] == [".subckt", "rx_lane"])
    assert ports[-len(feeds):] == [net for _, _, net, _ in feeds]
    backend = next(card for card in cards(netlist) if card[:2] == [".subckt", "rx_backend"])
    assert "vdd" not in backend and "vdd_xclkdiv" in backend


def test_a_child_instance_on_another_net_fails(tmp_path):
    text = """.subckt rx_lane a vdd vss
xchild a vss vss child
.ends rx_lane
.subckt child a vdd vss
x1 a vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends child
"""
    with pytest.raises(RuntimeError, match="joins vss to the vdd port"):
        split(text, tmp_path)


def test_a_supply_left_on_another_card_fails(tmp_path):
    text = """.subckt rx_lane a vdd vss
x1 a vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
r1 a vdd 1k
.ends rx_lane
"""
    with pytest.raises(RuntimeError, match="keeps vdd"):
        split(text, tmp_path)
