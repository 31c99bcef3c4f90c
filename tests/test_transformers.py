# ----------------------------------------------------------------------------
# test_transformers.py: couplings, definiteness and Q of every transformer
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 24e9
Q_TARGET = 12.0

# Whole-winding couplings by winding pair, as the instance gives them.
BALUN_COUPLINGS = {("Lp", "Lg"): 0.7, ("Lp", "Ls"): 0.7, ("Lg", "Ls"): 0.4}
COUPLING_MAX = 0.8


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def assignments(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


def value(text, scope):
    """Evaluate a SPICE number or {expression} with the names in scope."""
    text = text.strip("{}")
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if match:
        return float(match[1]) * units.get(match[2] or "", 1.0)
    names = {name: scope[name] for name in re.findall(r"[A-Za-z_]\w*", text) if name in scope}
    return float(eval(text, {"__builtins__": {}, "sqrt": math.sqrt}, names))


def subcircuits(path):
    """Each subcircuit's default parameters and element lines."""
    found = {}
    current = None
    for line in logical_lines(path):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = tokens[1]
            found[current] = {"defaults": assignments(tokens[2:]), "params": [], "elements": []}
        elif keyword == ".ends":
            current = None
        elif current and keyword == ".param":
            found[current]["params"].append(line.split(None, 1)[1])
        elif current:
            found[current]["elements"].append(tokens)
    return found


def instances(path, names):
    """Transformer instances of the top level with their parameters."""
    found = []
    for line in logical_lines(path):
        tokens = line.split()
        if tokens[0].lower().startswith("x"):
            cell = next((token for token in tokens if token in names), None)
            if cell:
                found.append((tokens[0], cell, assignments(tokens[1:])))
    return found


# ----------------------------------------------------------------------------
# Inductance matrices
# ----------------------------------------------------------------------------

def evaluate(cell, overrides):
    scope = {}
    for name, text in {**cell["defaults"], **overrides}.items():
        scope[name] = value(text, scope)
    for text in cell["params"]:
        name, expression = (part.strip() for part in text.split("=", 1))
        scope[name] = value(expression, scope)

    inductors, couplings, resistors = {}, [], {}
    for tokens in cell["elements"]:
        kind = tokens[0][0].upper()
        if kind == "L":
            inductors[tokens[0]] = (tokens[1], tokens[2], value(tokens[3], scope))
        elif kind == "K":
            couplings.append((tokens[1], tokens[2], value(tokens[3], scope)))
        elif kind == "R":
            resistors[tokens[0]] = (tokens[1], tokens[2], value(tokens[3], scope))
    return scope, inductors, couplings, resistors


def winding_of(name, inductors):
    """Two halves L<w>1 and L<w>2 form winding L<w>; a lone inductor is its own."""
    stem = name[:-1]
    if name[-1] in "12" and f"{stem}1" in inductors and f"{stem}2" in inductors:
        return stem
    return name


def matrices(inductors, couplings):
    names = list(inductors)
    size = len(names)
    inductance = np.diag([inductors[name][2] for name in names])
    for first, second, k in couplings:
        i, j = names.index(first), names.index(second)
        assert i != j, f"{first} is coupled to itself"
        mutual = k * math.sqrt(inductance[i, i] * inductance[j, j])
        inductance[i, j] = inductance[j, i] = mutual

    windings = sorted({winding_of(name, inductors) for name in names})
    series = np.zeros((size, len(windings)))
    for row, name in enumerate(names):
        series[row, windings.index(winding_of(name, inductors))] = 1.0
    return names, inductance, windings, series.T @ inductance @ series


def whole_coupling(whole, windings, first, second):
    i, j = windings.index(first), windings.index(second)
    return whole[i, j] / math.sqrt(whole[i, i] * whole[j, j])


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

CELLS = subcircuits(ROOT / "circuit" / "transformers.sp")
TOP = instances(ROOT / "circuit" / "rodex.sp", set(CELLS))


def test_four_transformers_placed():
    assert sorted(cell for _, cell, _ in TOP) == [
        "rodex_balun_in", "rodex_xfmr", "rodex_xfmr", "rodex_xfmr"]


@pytest.mark.parametrize("instance, cell, overrides", TOP, ids=[name for name, _, _ in TOP])
def test_couplings_and_definiteness(instance, cell, overrides):
    scope, inductors, couplings, _ = evaluate(CELLS[cell], overrides)
    names, halves, windings, whole = matrices(inductors, couplings)

    assert all(k > 0 for _, _, k in couplings), "every coupling is positive"
    assert np.linalg.eigvalsh(halves).min() > 0, f"{instance}: half windings not positive definite"
    assert np.linalg.eigvalsh(whole).min() > 0, f"{instance}: windings not positive definite"

    if cell == "rodex_balun_in":
        for (first, second), expected in BALUN_COUPLINGS.items():
            assert whole_coupling(whole, windings, first, second) == pytest.approx(expected, abs=1e-9)
        assert np.linalg.det(whole / np.sqrt(np.outer(np.diag(whole), np.diag(whole)))) \
            == pytest.approx(0.252, abs=1e-9)
    else:
        coupling = whole_coupling(whole, windings, "L1", "L2")
        assert coupling == pytest.approx(scope["k"], abs=1e-9)
        assert 0 < coupling <= COUPLING_MAX + 1e-12

    # whole-winding inductances are the instance's own values
    stated = {"Lp": "lp", "Lg": "lg", "Ls": "ls", "L1": "l1", "L2": "l2"}
    for index, winding in enumerate(windings):
        assert whole[index, index] == pytest.approx(scope[stated[winding]], rel=1e-9)


@pytest.mark.parametrize("instance, cell, overrides", TOP, ids=[name for name, _, _ in TOP])
def test_winding_quality(instance, cell, overrides):
    _, inductors, couplings, resistors = evaluate(CELLS[cell], overrides)
    names, _, windings, whole = matrices(inductors, couplings)

    # every half winding has its series resistor on its inner node
    loss = {winding: 0.0 for winding in windings}
    for name, (first, second, _) in inductors.items():
        inner = second if second.startswith("n") else first
        found = [r for r in resistors.values() if inner in (r[0], r[1])]
        assert len(found) == 1, f"{instance}.{name}: one series resistor expected"
        loss[winding_of(name, inductors)] += found[0][2]

    for index, winding in enumerate(windings):
        quality = 2 * math.pi * FREQUENCY * whole[index, index] / loss[winding]
        assert quality == pytest.approx(Q_TARGET, rel=1e-3), f"{instance}.{winding}"


def test_wrong_coupling_caught():
    cell = CELLS["rodex_balun_in"]
    _, inductors, couplings, _ = evaluate(cell, {"kgs": "0.2"})
    _, _, windings, whole = matrices(inductors, couplings)
    assert whole_coupling(whole, windings, "Lg", "Ls") != pytest.approx(0.4, abs=1e-3)


def test_indefinite_matrix_caught():
    cell = CELLS["rodex_balun_in"]
    _, inductors, couplings, _ = evaluate(cell, {"kpg": "0.95", "kps": "0.95", "kgs": "0.1"})
    _, halves, _, _ = matrices(inductors, couplings)
    assert np.linalg.eigvalsh(halves).min() < 0
