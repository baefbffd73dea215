"""The front-end bench's measurements, run by ngspice on slicer inputs with a known eye."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import frontend_deck  # noqa: E402
from lane import I_HIGH, I_LOW, I_MEAN, T_START, UI, prbs7  # noqa: E402

AMPLITUDE = 0.15
EDGE = 40e-12
DELAY = 130e-12
LOW_DELAY = UI / 2


def known_eye(jitter=20e-12, weak=None, latency=1, flat=False, scale="light", low_delay=LOW_DELAY, light=True):
    """vsp as a PWL of the bench's bits: +-AMPLITUDE times `scale`, rising crossings `jitter` late and falling
    ones early, the whole pattern late by `latency` UI plus DELAY. weak maps a bit index to its own level. With
    calon = 1 the signal is gone, as the S2D's cal must make it. At the low light the pattern is later by a further
    `low_delay`, so only a bench that finds that run's own crossing phase samples it at its centre. Without
    `light` the circuit has no light parameter and ignores it."""
    bits = prbs7(frontend_deck.BITS)
    weak = weak or {}
    level = [0.0] + [weak.get(k, AMPLITUDE if bit else -AMPLITUDE) for k, bit in enumerate(bits)]
    points = [(0.0, 0.0)]
    for k in range(len(bits)):
        before, after = level[k], level[k + 1]
        if flat or before == after:
            continue
        shift = 0.0 if k == 0 else (jitter if after > before else -jitter)
        centre = T_START + (k + latency) * UI + DELAY + shift
        points += [(centre - EDGE / 2, before), (centre + EDGE / 2, after)]
    later = f"+{low_delay:.6e}*(1-light)/{1 - frontend_deck.LOW_LIGHT:g}" if light else ""
    scale = scale if light else "1"
    pwl = " ".join(f"{{{time:.6e}{later}}} {{{value:.6f}*{scale}*(1-calon)}}" for time, value in points[1:])
    return f""".param tck=0.2n calon=0{" light=1" if light else ""}
Vsp vsp 0 PWL(0 0 {pwl}) AC 1
Vsn vsn 0 0
Rsp vsp 0 1k
"""


def run(body, tmp_path, edit=lambda text: text):
    deck = tmp_path / "frontend.sp"
    deck.write_text(edit(frontend_deck.deck(body)))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return done.returncode, figures


def test_committed_deck_is_current():
    assert (ROOT / "benches/frontend.sp").read_text() == frontend_deck.deck()


@pytest.mark.ngspice
def test_known_eye(tmp_path):
    code, figures = run(known_eye(), tmp_path)
    assert code == 0
    assert figures["eye_width_ui"] == pytest.approx(1 - 2 * 20e-12 / UI, abs=0.004)
    assert figures["eye_open_mv"] == pytest.approx(2e3 * AMPLITUDE, abs=1)
    assert figures["latency_ui"] == 1
    assert figures["zt_ohm"] == pytest.approx(1.0, rel=1e-3)
    assert figures["cal_swing_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["bits"] == frontend_deck.BITS - frontend_deck.FIRST
    assert figures["eye_width_15_ui"] == pytest.approx(1 - 2 * 20e-12 / UI, abs=0.004)
    assert figures["eye_open_15_mv"] == pytest.approx(2e3 * AMPLITUDE * frontend_deck.LOW_LIGHT, abs=1)
    assert figures["sample_swing_15_mv"] == pytest.approx(2e3 * AMPLITUDE * frontend_deck.LOW_LIGHT, abs=1)
    assert figures["sample_swing_mv"] == pytest.approx(2e3 * AMPLITUDE, abs=1)


# bits 13 and 41 are ones, 10 and 38 zeros
@pytest.mark.ngspice
@pytest.mark.parametrize("weak, opening", [
    ({13: 0.10, 38: -0.12}, 0.22),
    ({10: -0.12, 41: 0.10}, 0.22),
    ({13: 0.12, 38: -0.10}, 0.22),
    ({13: 0.13, 41: 0.09}, 0.24),
    ({10: -0.09, 38: -0.13}, 0.24),
])
def test_worst_one_and_worst_zero_in_either_order(tmp_path, weak, opening):
    bits = prbs7(frontend_deck.BITS)
    assert all((value > 0) == bool(bits[index]) for index, value in weak.items())
    code, figures = run(known_eye(weak=weak), tmp_path)
    assert code == 0
    assert figures["eye_open_mv"] == pytest.approx(1e3 * opening, abs=1)


@pytest.mark.ngspice
def test_wider_jitter_narrows_the_eye(tmp_path):
    code, figures = run(known_eye(jitter=50e-12), tmp_path)
    assert code == 0
    assert figures["eye_width_ui"] == pytest.approx(1 - 2 * 50e-12 / UI, abs=0.004)
    assert figures["eye_width_15_ui"] == pytest.approx(1 - 2 * 50e-12 / UI, abs=0.004)


@pytest.mark.ngspice
def test_no_signal_fails(tmp_path):
    code, figures = run(known_eye(flat=True), tmp_path)
    assert code != 0
    assert "eye_width_ui" not in figures


@pytest.mark.ngspice
def test_missing_slicer_input_fails(tmp_path):
    code, figures = run(known_eye().replace("Vsn vsn 0 0\n", ""), tmp_path)
    assert code != 0
    assert "eye_width_ui" not in figures


# The low light's own eye: a weak one and a weak zero set its opening, every sample its swing.
@pytest.mark.ngspice
def test_low_light_opening_and_swing(tmp_path):
    weak = {13: 0.10, 38: -0.12, 41: 0.16}
    code, figures = run(known_eye(weak=weak, low_delay=0.3 * UI), tmp_path)
    assert code == 0
    assert figures["eye_open_mv"] == pytest.approx(220, abs=1)
    assert figures["sample_swing_mv"] == pytest.approx(1e3 * (0.16 + AMPLITUDE), abs=1)
    assert figures["eye_open_15_mv"] == pytest.approx(220 * frontend_deck.LOW_LIGHT, abs=1)
    assert figures["sample_swing_15_mv"] == pytest.approx(1e3 * (0.16 + AMPLITUDE) * frontend_deck.LOW_LIGHT, abs=1)


@pytest.mark.ngspice
def test_no_signal_at_low_light_fails(tmp_path):
    code, figures = run(known_eye(scale="light*floor(light)"), tmp_path)
    assert code != 0
    assert "eye_open_mv" in figures
    assert "eye_open_15_mv" not in figures
    assert "sample_swing_15_mv" not in figures


@pytest.mark.ngspice
def test_circuit_without_light_fails(tmp_path):
    code, figures = run(known_eye(light=False), tmp_path)
    assert code != 0
    assert "eye_open_15_mv" not in figures


@pytest.mark.ngspice
def test_light_not_switched_fails(tmp_path):
    code, figures = run(known_eye(), tmp_path, lambda text: text.replace("alterparam light =", "alterparam lamp ="))
    assert code != 0
    assert "eye_open_mv" in figures
    assert "eye_open_15_mv" not in figures
    assert "sample_swing_15_mv" not in figures


def test_photocurrent_follows_light():
    circuit = frontend_deck.circuit(prbs7(frontend_deck.BITS))
    mean = re.search(r"^Iph_mean 0 iph DC \{([-+.\d]+)u\*light\} AC 1$", circuit, re.M)
    assert mean and float(mean.group(1)) == pytest.approx(I_MEAN * 1e6, abs=1e-4)
    pwl = circuit[circuit.index("Iph_pwl"):]
    pwl = pwl[:pwl.index("Xpd")]
    values = re.findall(r"\{([-+.\d]+)u\*light\}", pwl)
    times = re.findall(r"([.\d]+)n ", pwl)
    assert len(values) == len(times) > 2 * frontend_deck.FIRST
    levels = sorted({float(value) for value in values})
    assert levels == pytest.approx([(I_LOW - I_MEAN) * 1e6, 0.0, (I_HIGH - I_MEAN) * 1e6], abs=1e-4)

