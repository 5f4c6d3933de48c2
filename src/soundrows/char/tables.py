"""Tables, capacitances and leakage from the figures of the runs"""

from dataclasses import dataclass, field

from soundrows.char import CharError
from soundrows.char.plan import state_label, unloaded_key

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


def supply_energy(figures, vdd):
    """What the supply gave over one transient, less the starting state's leakage over the run"""
    supplied = -vdd * figures["charge"]
    leakage = -vdd * figures["i0"] * figures["stop"]
    return supplied - leakage


def edge_figures(figures, vdd, load, output_rising, key=""):
    """Delay, transition and internal energy of one transient, in seconds and joules

    The internal energy is the supply's energy less, on a rising output, the load's C V^2.
    """
    if figures["transition"] <= 0:
        raise CharError(f"{key}: output transition of {figures['transition']:g} s")
    internal = supply_energy(figures, vdd) - (load * vdd * vdd if output_rising else 0.0)
    edge = "rise" if output_rising else "fall"
    return {
        f"cell_{edge}": figures["delay"],
        f"{edge}_transition": figures["transition"],
        f"{edge}_power": internal,
    }


def shared_energy(energy, unloaded, outputs):
    """One output's share of the internal energy of an edge that switches OUTPUTS outputs

    ENERGY is the edge's energy with the load on this output alone and UNLOADED its energy
    with every output unloaded. The shares of all the outputs add up to UNLOADED at zero load.
    """
    return energy - unloaded + unloaded / outputs


def point_figures(results, group, state, points, vdd, loads, outputs=1):
    """{(i, j): {table: value}} of one side state of a group

    OUTPUTS is the number of outputs that the group's edges switch in STATE. Above one, each
    energy is this output's share, which needs the edge's transients with every output unloaded.
    At one, the energy is left exactly as measured.
    """
    table = {}
    for i, j in points:
        values = {}
        for edge in ("r", "f"):
            key = f"{group.name}:{state_label(state)}:{i}:{j}:{edge}"
            if key not in results:
                raise CharError(f"{group.name}: no result for {key}")
            rising_input = edge == "r"
            rising = rising_input == (group.sense == "positive_unate")
            figures = edge_figures(results[key], vdd, loads[j], rising, key)
            if outputs > 1:
                power = "rise_power" if rising else "fall_power"
                unloaded = unloaded_key(group.input, state, i, rising_input)
                if unloaded not in results:
                    raise CharError(f"{group.name}: no result for {unloaded}")
                figures[power] = shared_energy(figures[power], supply_energy(results[unloaded], vdd), outputs)
            values.update(figures)
        table[(i, j)] = values
    return table


def slowest_states(screen):
    """States that are slowest in any timing table at any screened point

    SCREEN maps each side state, in a fixed order, to {point: {table: value}}.
    On equal values the earlier state is taken.
    """
    states = list(screen)
    if not states:
        raise CharError("no side state to choose from")
    points = list(screen[states[0]])
    chosen = []
    for point in points:
        for table in TIMING:
            state, _ = largest({state: screen[state][point][table] for state in states})
            if state not in chosen:
                chosen.append(state)
    return [state for state in states if state in chosen]


def pointwise_largest(sweeps, tables):
    """{table: {point: value}}, each entry the largest over the swept states"""
    if not sweeps:
        raise CharError("no swept side state")
    states = list(sweeps)
    merged = {}
    for table in tables:
        merged[table] = {}
        for point in sweeps[states[0]]:
            merged[table][point] = max(sweeps[state][point][table] for state in states)
    return merged


def largest(values):
    """(state, value) with the largest value; on equal values the earlier state"""
    best = None
    for state, value in values.items():
        if best is None or value > best[1]:
            best = (state, value)
    if best is None:
        raise CharError("no value to choose from")
    return best


def pin_capacitance(results, pin, states, vdd):
    """Largest rise and fall capacitance of PIN over its side states, as charge over swing"""
    rise = {}
    fall = {}
    for state in states:
        label = state_label(state)
        charge_rise = -results[f"cap:{pin}:{label}:r"]["charge"]
        charge_fall = results[f"cap:{pin}:{label}:f"]["charge"]
        for charge, into in ((charge_rise, rise), (charge_fall, fall)):
            if charge <= 0:
                raise CharError(f"{pin} in state {label}: the input drew no charge ({charge:g} C)")
            into[state] = charge / vdd
    return largest(rise)[1], largest(fall)[1]


@dataclass
class GroupTables:
    group: object
    states: list
    timing: dict
    power: dict


@dataclass
class CellTables:
    cell: object
    corner: object
    leakage: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
