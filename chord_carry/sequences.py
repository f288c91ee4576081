"""Input sequences for the transition benches."""

PERIOD = 2e-9
LEAD = 1e-9


class SequenceError(Exception):
    pass


def vector(number, width):
    """Bits of a number, first input most significant."""
    return tuple((number >> (width - 1 - position)) & 1 for position in range(width))


def circuit(successors, start=0):
    """Eulerian circuit by Hierholzer's method, taking each vertex's edges in the order given."""
    remaining = {vertex: list(reversed(following)) for vertex, following in successors.items()}
    stack = [start]
    found = []
    while stack:
        vertex = stack[-1]
        if remaining[vertex]:
            stack.append(remaining[vertex].pop())
        else:
            found.append(stack.pop())
    found.reverse()

    edges = sum(len(following) for following in successors.values())
    if len(found) != edges + 1:
        raise SequenceError(f"the walk took {len(found) - 1} of {edges} edges")
    return found


def transitions(inputs):
    """Every ordered pair of distinct input vectors once, as consecutive vectors from all zeros."""
    if isinstance(inputs, bool) or inputs not in (2, 3):
        raise SequenceError(f"transitions are made for 2 or 3 inputs, not {inputs!r}")
    count = 1 << inputs
    successors = {state: [other for other in range(count) if other != state]
                  for state in range(count)}
    return [vector(state, inputs) for state in circuit(successors)]


def cube_walk(inputs):
    """Every input toggled once from every state, each edge of the cube in both directions."""
    if isinstance(inputs, bool) or not isinstance(inputs, int) or inputs < 1:
        raise SequenceError(f"a cube walk needs a positive number of inputs, not {inputs!r}")
    successors = {state: [state ^ (1 << (inputs - 1 - position)) for position in range(inputs)]
                  for state in range(1 << inputs)}
    return [vector(state, inputs) for state in circuit(successors)]


def starts(vectors, period=PERIOD, lead=LEAD):
    """Start of each vector. The first holds through the lead-in and every other for one period."""
    if period <= 0 or lead <= 0:
        raise SequenceError("the period and the lead-in must be positive")
    return [0.0] + [round(lead + index * period, 15) for index in range(len(vectors) - 1)]


def length(vectors, period=PERIOD, lead=LEAD):
    """Time at which the last vector's period ends."""
    return round(lead + (len(vectors) - 1) * period, 15)
