import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("tolmir_m4_layout", ROOT / "layout/tolmir_m4.py")
m4 = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(m4)


# strap network

def line(segments, ohms, amps):
    """A strip of equal segments drawing amps in total, evenly, with the port beyond the last node."""
    network = m4.Network()
    for k in range(segments):
        network.add(("node", k), ("node", k + 1) if k + 1 < segments else "port", ohms, "met1", 1.0)
    for k in range(segments):
        network.draw(("node", k), amps / segments)
    return network


def test_line_drop_has_the_known_answer():
    # four nodes drawing 0.25 A each: the steps toward the port carry 0.25, 0.5, 0.75 and 1 A
    volts, worst = line(4, 1.0, 1.0).solve("port")
    assert [volts[("node", k)] for k in range(4)] == pytest.approx([-2.5, -2.25, -1.75, -1.0])
    assert worst["met1"] == pytest.approx(1000.0)


def test_injected_current_raises_the_strip():
    volts, _ = line(3, 2.0, -0.003).solve("port")
    assert volts[("node", 0)] > volts[("node", 1)] > volts[("node", 2)] > 0


def test_worst_density_in_both_orders():
    for widths in ((0.5, 2.0), (2.0, 0.5)):
        network = m4.Network()
        network.add("a", "port", 1.0, "met3", widths[0])
        network.add("b", "port", 1.0, "met3", widths[1])
        network.draw("a", 1e-3)
        network.draw("b", 1e-3)
        assert network.solve("port")[1]["met3"] == pytest.approx(2.0)


def test_floating_node_fails():
    network = line(2, 1.0, 1e-3)
    network.add("island", "other", 1.0, "met1", 1.0)
    with pytest.raises(np.linalg.LinAlgError):
        network.solve("port")


# row

def test_sense_at_the_centre_inside_dummies():
    sense = m4.ROLES.index("sense")
    assert m4.ROLES.count("sense") == 1 and m4.ROLES.count("array") == 100
    assert sense == (len(m4.ROLES) - 1) / 2
    assert m4.ROLES[sense - 1] == m4.ROLES[sense + 1] == m4.ROLES[0] == m4.ROLES[-1] == "dummy"


def test_dummies_touch_only_pgnd_but_the_one_on_the_sense_drain():
    nets = m4.strip_nets()
    sides = [(nets[g], nets[g + 1]) for g, role in enumerate(m4.ROLES) if role == "dummy"]
    assert sides.count(("PGND", "PGND")) == len(sides) - 1
    assert ("MSNS", "PGND") in sides
    assert nets.count("MSNS") == 1
    for gate, role in enumerate(m4.ROLES):
        if role == "array":
            assert sorted((nets[gate], nets[gate + 1])) == ["PGND", "VOUT"]


def test_every_live_finger_reaches_one_column_on_each_side():
    live = [gate for gate in range(len(m4.ROLES)) if m4.live(gate)]
    for gate in live:
        assert -m4.COLUMN in m4.strip_columns(gate + 1)
        assert m4.COLUMN in m4.strip_columns(gate)
    live_columns = sum(len(m4.strip_columns(k)) for k in range(len(m4.ROLES) + 1)
                       if m4.live(k - 1) or m4.live(k))
    assert live_columns == 2 * len(live)


def test_ratio_error_grows_with_the_steps_and_their_sign_does_not_hide_them():
    low = m4.ratio_error(1e-4, 0.0, m4.CURRENT)
    assert m4.ratio_error(2e-4, 0.0, m4.CURRENT) == pytest.approx(2 * low)
    assert m4.ratio_error(-1e-4, 0.0, m4.CURRENT) == pytest.approx(low)
    assert m4.ratio_error(0.0, 1e-3, m4.CURRENT) > 0
