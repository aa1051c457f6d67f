import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def script():
    spec = importlib.util.spec_from_file_location("tolmir_r3_array", ROOT / "layout" / "tolmir_r3_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_network_known_answer(script):
    # 1 ohm into two 2 ohm edges in parallel, 1 mA drawn at the far end
    network = script.Network()
    network.add("port", "a", 1.0, "met2", 0.5)
    network.add("a", "b", 2.0, "via1", 2)
    network.add("a", "b", 2.0, "via1", 2)
    network.sinks["b"] = 1e-3
    volts, worst = network.solve("port")
    assert volts["b"] == pytest.approx(-2e-3)
    assert worst["met2"] == pytest.approx(2.0)
    assert worst["via1"] == pytest.approx(0.25)


def test_pair_sources_balanced(script, monkeypatch):
    strips = [0.145 + k * script.STRIP_PITCH for k in range(len(script.FINGERS) + 1)]
    step, _ = script.pair_straps(strips, strips[-1] + 3.0)
    assert step == pytest.approx(0.0, abs=1e-15)

    # both A fingers on the left source strip: the track's drop then shows
    monkeypatch.setattr(script, "FINGERS", ["dummy", "x", "x", "ofs", "ofs", "dummy"])
    monkeypatch.setattr(script, "STRIPS", ["LOAD_X", "LOAD_X", "TAIL", "LOAD_X", "TAIL", "LOAD_OFS", "LOAD_OFS"])
    step, _ = script.pair_straps(strips, strips[-1] + 3.0)
    assert step > 0
