import itertools

from zocal.characterise.config import ConfigError, sequence
from zocal.characterise.deck import Stimulus, deck
from zocal.characterise.waves import WaveError, transition


class MeasureError(RuntimeError):
    pass


def _timed(steps, settle_ps):
    return [(index * settle_ps, step) for index, step in enumerate(steps)]


def _power(cell, corner, waves):
    """Power that VCC and the bias sources deliver, in W, at each time point."""
    total = -corner.vdd * waves["i(vvcc)"]
    for port in cell.bias:
        total = total - waves[f"v({port})"] * waves[f"i(v{port})"]
    return total


def _with_power(cell, corner, waves):
    waves.columns["power"] = _power(cell, corner, waves)
    return waves


def delay_tables(cell, corner, setup, runner, netlist):
    """Delay, slew and energy of every arc at every grid point, for every output that moves."""
    jobs = []
    for arc in cell.liberty.get("arc", []):
        # each direction starts from the operating point of its own first state, because the HBTs'
        # self-heating takes nanoseconds to settle and a run that goes on from the other edge is not there yet
        rise = sequence(arc["rise"])
        fall = sequence(arc["fall"])
        runs = [(rise, [len(rise) - 1]), (fall, [len(fall) - 1])]
        for slew, load in itertools.product(setup.slews_ps, setup.loads_ff):
            for steps, events_at in runs:
                jobs.append((arc, steps, events_at, slew, load))

    def one(job):
        arc, steps, events_at, slew, load = job
        timed = _timed(steps, setup.settle_ps)
        stop = timed[-1][0] + setup.settle_ps
        stimulus = Stimulus(timed, stop, slew_ps={arc["related"]: slew}, load_ff={pin: load for pin in cell.outputs},
                            default_slew_ps=setup.slews_ps[len(setup.slews_ps) // 2])
        waves = _with_power(cell, corner, runner.run(deck(cell, corner, setup, stimulus, netlist,
                                                          f"{cell.name} {arc['related']} arc at {corner.name}")))
        found = []
        for index in events_at:
            event = timed[index][0]
            end = event + setup.settle_ps if index + 1 >= len(timed) else timed[index + 1][0]
            window = _window(setup, slew)
            moves = {pin: transition(waves, f"v({pin})", event, end - window, setup.thresholds, event - window)
                     for pin in cell.outputs}
            moves = {pin: move for pin, move in moves.items() if move is not None}
            # internal energy as Liberty counts it: supply energy beyond each side's static power, less
            # half of C times vdd squared for every output that switches, which the tools add back
            supplied = (waves.integral("power", event - window, event, waves.at("power", event - window))
                        + waves.integral("power", event, end - window, waves.at("power", end - window)))
            switching = sum(0.5 * load * 1e-15 * corner.vdd ** 2 for _ in moves)
            for pin, moved in moves.items():
                found.append({"related": arc["related"], "output": pin, "rising": moved["rising"], "slew_in": slew,
                              "load": load, "delay_ps": moved["cross_ps"] - event, "slew_ps": moved["slew_ps"],
                              "energy_fj": (supplied - switching) * 1e15})
        return found

    return [item for group in runner.map(one, jobs) for item in group]


def _window(setup, slew):
    """Time before an edge's threshold at which its input still rests."""
    return slew / (setup.thresholds["slew_upper_pct"] - setup.thresholds["slew_lower_pct"]) * 100 + 20


def capacitances(cell, corner, setup, runner, netlist):
    """Charge over swing of every input pin, both directions, in every state of the other inputs."""
    bases = [pin for pin in cell.inputs if pin not in cell.pairs.values()]
    jobs = []
    for pin in bases:
        others = [other for other in bases if other != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, values))
            jobs.append((pin, state))

    def one(job):
        pin, state = job
        slew = setup.capacitance_slew_ps
        steps = [(0.0, {**state, pin: 0}), (setup.settle_ps, {pin: 1}), (2 * setup.settle_ps, {pin: 0})]
        stimulus = Stimulus(steps, 3 * setup.settle_ps, slew_ps={pin: slew}, default_slew_ps=slew)
        waves = runner.run(deck(cell, corner, setup, stimulus, netlist, f"{cell.name} {pin} capacitance"))
        window = _window(setup, slew)
        found = []
        for source in [pin] + ([cell.pairs[pin]] if pin in cell.pairs else []):
            swing = abs(cell.level(source, 1, corner) - cell.level(source, 0, corner))
            for event in (setup.settle_ps, 2 * setup.settle_ps):
                before = waves.at(f"i(v{source})", event - window)
                after = waves.at(f"i(v{source})", event + window)
                charge = waves.integral(f"i(v{source})", event - window, event + window, (before + after) / 2)
                found.append((source, abs(charge) / swing * 1e15))
        return found

    result = {}
    for group in runner.map(one, jobs):
        for pin, value in group:
            result.setdefault(pin, []).append(value)
    return result


def leakage(cell, corner, setup, runner, netlist):
    """Static power in each state of the case table's leakage list, in uW."""
    states = cell.liberty.get("leakage")
    if not states:
        raise ConfigError(f"{cell.name}: the [liberty] table lists no leakage states")

    def one(text):
        steps = _timed(sequence(text), setup.settle_ps)
        stop = steps[-1][0] + setup.settle_ps
        waves = _with_power(cell, corner, runner.run(deck(cell, corner, setup, Stimulus(steps, stop), netlist,
                                                          f"{cell.name} static power")))
        final = {}
        for _, step in steps:
            final.update(step)
        outputs = {pin: int(waves.at(f"v({pin})", stop) > _middle(cell, pin, corner)) for pin in cell.outputs}
        return {"state": text, "inputs": final, "outputs": outputs, "power_uw": waves.at("power", stop) * 1e6}

    return runner.map(one, states)


def _middle(cell, pin, corner):
    return (cell.level(pin, 0, corner) + cell.level(pin, 1, corner)) / 2


def constraints(cell, corner, setup, runner, netlist):
    """Setup and hold of every constrained pin, by bisection on whether the stored value is right."""
    jobs = []
    for constraint in cell.liberty.get("constraint", []):
        for kind in ("setup", "hold"):
            for data in (1, 0):
                for related_slew, data_slew in itertools.product(setup.constraint_slews_ps, repeat=2):
                    jobs.append((constraint, kind, data, related_slew, data_slew))

    def captured(constraint, kind, data, related_slew, data_slew, offset):
        pin, related = constraint["pin"], constraint["related"]
        closed = 0 if constraint["edge"] == "fall" else 1
        opened = sequence(constraint["open"])[0]
        settle = setup.settle_ps
        clock_at = 2 * settle
        if kind == "setup":
            steps = [(0.0, {**opened, pin: 1 - data}), (clock_at - offset, {pin: data}), (clock_at, {related: closed})]
            wanted = data
        else:
            steps = [(0.0, {**opened, pin: 1 - data}), (clock_at, {related: closed}), (clock_at + offset, {pin: data})]
            wanted = 1 - data
        steps.sort(key=lambda item: item[0])
        stop = clock_at + settle
        stimulus = Stimulus(steps, stop, slew_ps={related: related_slew, pin: data_slew})
        waves = runner.run(deck(cell, corner, setup, stimulus, netlist, f"{cell.name} {kind} of {pin}"))
        output = constraint["output"]
        return int(waves.at(f"v({output})", stop) > _middle(cell, output, corner)) == wanted

    def one(job):
        constraint, kind, data, related_slew, data_slew = job
        high = boundary(lambda offset: captured(constraint, kind, data, related_slew, data_slew, offset),
                        setup.search_ps, setup.resolution_ps, f"{cell.name} {kind} of {constraint['pin']}")
        return {"pin": constraint["pin"], "related": constraint["related"], "edge": constraint["edge"], "kind": kind,
                "rising": bool(data) if kind == "setup" else bool(data), "related_slew": related_slew,
                "data_slew": data_slew, "boundary_ps": high, "value_ps": high + setup.margin_ps}

    return runner.map(one, jobs)


def boundary(test, window, resolution, what):
    """Smallest offset in the window at which test passes, to the resolution; the window's bottom
    must fail and its top must pass."""
    low, high = window
    if test(low):
        raise MeasureError(f"{what} passes at {low} ps, the bottom of the search")
    if not test(high):
        raise MeasureError(f"{what} fails at {high} ps, the top of the search")
    while high - low > resolution:
        middle = (low + high) / 2
        if test(middle):
            high = middle
        else:
            low = middle
    return high


def characterise(cell, corner, setup, runner, netlist):
    try:
        return {"cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
                "arcs": delay_tables(cell, corner, setup, runner, netlist),
                "capacitance_ff": capacitances(cell, corner, setup, runner, netlist),
                "leakage": leakage(cell, corner, setup, runner, netlist),
                "constraints": constraints(cell, corner, setup, runner, netlist)}
    except WaveError as error:
        raise MeasureError(str(error)) from None
