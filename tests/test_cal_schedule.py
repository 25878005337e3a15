"""Cal bench schedule tests."""

import math
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import cal  # noqa: E402

CORNERS = {"tt": 1.8, "ss_cold": 1.7, "ff_hot": 1.9}
CELL_VOLTS = 1e-4


def searching(conversions):
    return [n for n, conversion in enumerate(conversions) if conversion["search"]]


def run_script(conversions, searches, transition):
    """Execute the control script's let, if, alter and echo lines against an ideal comparator.

    transition(n, alters) gives the transition in volts for conversion n, where alters holds
    the sources' values in force during it. Returns the echoed lines.
    """
    stops = cal.stop_times(conversions)
    script = cal.control_script(conversions, searches, stops, CELL_VOLTS, 1.8, "v(x)", [])
    names = {"floor": math.floor}
    state = {}
    inputs = {}
    echoed = []
    stop = 0
    skipping = []
    for line in script.splitlines()[1:-1]:
        line = line.strip()
        word = line.split()[0]
        if word == "if":
            skipping.append(not eval(expression(line[3:]), names) if not any(skipping) else True)
            continue
        if word == "else":
            skipping[-1] = not skipping[-1] if not any(skipping[:-1]) else True
            continue
        if word == "end":
            skipping.pop()
            continue
        if any(skipping):
            continue
        if word in ("tran", "resume"):
            # record the input and alters in force as the run enters conversion stop - 1
            stop += 1
            inputs[stop - 1] = (names.get("plus", 0.0) - names.get("minus", 0.0), dict(state))
        elif word == "let" and line.startswith("let code ="):
            # answer with the code of the conversion two stops back
            conversion = stop - 3
            if conversion >= 0:
                level, alters = inputs[conversion + 1]
                names["code"] = 512 if level > transition(conversion, alters) else 511
        elif word == "let":
            target, value = line[4:].split("=", 1)
            names[target.strip()] = eval(expression(value), names)
        elif word == "alter":
            source, value = re.match(r"alter (\w+) dc = (\S+)", line).groups()
            state[source] = names[value[2:]] if value.startswith("$&") else float(value)
        elif word == "echo":
            echoed.append(re.sub(r"\$&(\w+)", lambda match: str(names[match.group(1)]), line[5:].strip('"')))
    return echoed


def expression(text):
    return re.sub(r"\bgt\b", ">", re.sub(r"\blt\b", "<", re.sub(r"\bge\b", ">=", text)))


@pytest.mark.parametrize("corner", CORNERS)
def test_conversion_count(corner):
    conversions, searches = cal.schedule(CORNERS[corner])
    print(f"{corner}: {len(conversions)} conversions, {len(searches)} searches")
    assert len(conversions) == (47 if corner == "tt" else 40)


@pytest.mark.parametrize("corner", CORNERS)
def test_no_idle_between_probes(corner):
    conversions, _ = cal.schedule(CORNERS[corner])
    assert conversions[0]["search"] and conversions[-1]["search"]
    # every conversion that serves no search runs alters
    for n, conversion in enumerate(conversions):
        if not conversion["search"]:
            assert conversion["actions"], f"conversion {n} idles"


@pytest.mark.parametrize("corner", CORNERS)
def test_alters_in_free_conversions(corner):
    conversions, _ = cal.schedule(CORNERS[corner])
    for n, conversion in enumerate(conversions):
        if conversion["actions"]:
            print(f"{corner}: conversion {n} runs {conversion['actions']}")
            assert not conversion["search"] and conversions[n + 1]["search"]
            assert conversions[n - 1]["search"], "two changes run back to back"


@pytest.mark.parametrize("corner", CORNERS)
def test_ranges(corner):
    _, searches = cal.schedule(CORNERS[corner])
    for search in searches.values():
        # keep the final cell off the end cells; a shifted range counts from either edge of the nominal cell
        if search.shifted:
            reach = min(-search.first - 1, search.last - 2)
        else:
            reach = min(-search.first, search.last) - 1
        print(f"{corner}: {search.name} spans {search.first} to {search.last} cells, "
              f"figures to {reach / cal.CELLS_PER_LSB} LSB")
        assert reach >= (2 if not search.shifted else 1) * cal.CELLS_PER_LSB


def test_shifted_searches_start_after_the_nominal_result():
    conversions, _ = cal.schedule(1.8)
    last_nominal = max(n for n in searching(conversions) if conversions[n]["search"] == "nominal")
    first_shifted = min(n for n in searching(conversions) if conversions[n]["search"] != "nominal")
    assert first_shifted >= last_nominal + 2


@pytest.mark.parametrize("corner", CORNERS)
def test_searches_find_every_transition(corner):
    conversions, searches = cal.schedule(CORNERS[corner])
    supply = CORNERS[corner]
    cases = 0
    for nominal in range(-16, 16):
        for shift in range(-8, 9):
            def transition(n, state):
                level = state.get("vavdd", supply)
                if state.get("vripple"):
                    return (nominal + shift * (n % 5 - 2) / 2 + 0.5) * CELL_VOLTS
                return (nominal + shift * ((level > supply) - (level < supply)) + 0.5) * CELL_VOLTS
            echoed = run_script(conversions, searches, transition)
            found = {line.split()[1]: tuple(round(float(x)) for x in line.split()[2:]) for line in echoed
                     if line.startswith("search ")}
            cal.check_searches(found)
            assert found["nominal"][:2] == (nominal, nominal + 1)
            for name, (low, _, _, _) in found.items():
                n = [n for n in searching(conversions) if conversions[n]["search"] == name][-1]
                alters = {"vripple": name.startswith("ripple"), "vavdd": {"low": 1.7, "high": 1.9}.get(name, supply)}
                assert low == math.floor(transition(n, alters) / CELL_VOLTS + 1e-9), name
            cases += 1
    print(f"{corner}: {cases} cases resolved")


def test_end_of_range_fails():
    with pytest.raises(cal.wholechip.BenchError, match="end of its range"):
        cal.check_searches({"low": (-20, -19, -20, 1)})
    with pytest.raises(cal.wholechip.BenchError, match="one cell"):
        cal.check_searches({"low": (-3, -1, -20, 1)})
