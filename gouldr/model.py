# ----------------------------------------------------------------------------
# model.py : numpy model of the segmented network
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

# ============================================================================
# Topology
# ============================================================================
# Ladder nodes 0..Nb-1 carry one binary 2R path each and are joined by R.
# The termination node hangs off ladder node 0 through R and has one 2R path
# to vref and one to vss. The last ladder node joins out through R, and out
# carries 2^Nu - 1 unary 2R paths.


@dataclass(frozen=True)
class Network:
    nb: int
    nu: int

    @property
    def bits(self):
        return self.nb + self.nu

    @property
    def unary(self):
        return 2 ** self.nu - 1

    @property
    def paths(self):
        # binary, unary, termination up, termination down
        return self.nb + self.unary + 2

    @property
    def links(self):
        # termination to node 0, node k to k+1, last node to out
        return self.nb + 1


def path_drive(network, code):
    """1 where a 2R path is switched to vref, for each path in model order."""
    binary = [(code >> bit) & 1 for bit in range(network.nb)]
    level = code >> network.nb
    unary = [1 if index < level else 0 for index in range(network.unary)]
    return np.array(binary + unary + [1, 0], dtype=float)


def solve(network, two_r, r, vref=1.0, codes=None):
    """Output voltage at each code for path resistances two_r and link resistances r.

    two_r has shape (..., paths) and r shape (..., links), so a batch of
    samples solves at once.
    """
    two_r = np.asarray(two_r, dtype=float)
    r = np.asarray(r, dtype=float)
    batch = np.broadcast_shapes(two_r.shape[:-1], r.shape[:-1])
    out = network.nb + 1

    # The matrix is shared by every code and symmetric, so one solve gives
    # the row of its inverse at out, and each code weighs the paths it drives.
    matrix = _matrices(network, two_r, r)
    unit = np.zeros(batch + (network.nb + 2, 1))
    unit[..., out, 0] = 1.0
    row = np.linalg.solve(matrix, unit)[..., 0]
    weights = row[..., _path_nodes(network)] * np.broadcast_to(1.0 / two_r, batch + two_r.shape[-1:])
    return vref * weights @ _drives(network, codes).T


def nominal(network, r_ohm):
    return np.full(network.paths, 2 * r_ohm), np.full(network.links, r_ohm)


# ============================================================================
# Figures
# ============================================================================

def linearity(vout):
    """Endpoint INL and DNL in LSB, worst over codes, for each sample."""
    vout = np.asarray(vout, dtype=float)
    if vout.shape[-1] < 2 or not np.all(np.isfinite(vout)):
        raise ValueError("linearity needs two or more finite output voltages")
    lsb = (vout[..., -1] - vout[..., 0]) / (vout.shape[-1] - 1)
    codes = np.arange(vout.shape[-1])
    if np.any(lsb <= 0):
        raise ValueError("full scale is not above zero scale")
    line = vout[..., :1] + codes * lsb[..., None]
    inl = np.max(np.abs(vout - line), axis=-1) / lsb
    dnl = np.max(np.abs(np.diff(vout, axis=-1) - lsb[..., None]), axis=-1) / lsb
    return inl, dnl


def mismatch_samples(network, r_ohm, sigma_stripe, samples, seed):
    """Path and link resistances with each stripe drawn independently.

    A 2R path is two stripes in series and each R one stripe, as drawn.
    """
    generator = np.random.default_rng(seed)
    two_r, r = nominal(network, r_ohm)
    stripes = 1 + sigma_stripe * generator.standard_normal((samples, network.paths, 2))
    two_r = two_r * stripes.mean(axis=-1)
    r = r * (1 + sigma_stripe * generator.standard_normal((samples, network.links)))
    return two_r, r


def yields(network, r_ohm, sigma_stripe, samples, seed, inl_allowance=0.5, dnl_limit=0.5):
    """Share of samples meeting DNL and INL, where INL may use inl_allowance LSB."""
    two_r, r = mismatch_samples(network, r_ohm, sigma_stripe, samples, seed)
    inl, dnl = linearity(solve(network, two_r, r))
    return {
        "dnl_yield": float(np.mean(dnl <= dnl_limit)),
        "inl_yield": float(np.mean(inl <= inl_allowance)),
        "inl_p50": float(np.percentile(inl, 50)),
        "inl_p99": float(np.percentile(inl, 99)),
        "dnl_p95": float(np.percentile(dnl, 95)),
    }


def _endpoint_lsb(vout):
    if vout.shape[-1] < 2 or not np.all(np.isfinite(vout)):
        raise ValueError("linearity needs two or more finite output voltages")
    lsb = (vout[..., -1] - vout[..., 0]) / (vout.shape[-1] - 1)
    if np.any(lsb <= 0):
        raise ValueError("full scale is not above zero scale")
    return lsb


def inl_curve(vout):
    """Signed endpoint INL in LSB at every code."""
    vout = np.asarray(vout, dtype=float)
    lsb = _endpoint_lsb(vout)
    codes = np.arange(vout.shape[-1])
    return (vout - vout[..., :1] - codes * lsb[..., None]) / lsb[..., None]


def dnl_curve(vout):
    """Signed DNL in LSB of every step."""
    vout = np.asarray(vout, dtype=float)
    lsb = _endpoint_lsb(vout)
    return np.diff(vout, axis=-1) / lsb[..., None] - 1


# ============================================================================
# Switched paths
# ============================================================================
# A path runs from its rail through Ro,p (at vref) or Ro,n (at vss) and its
# stripes to its node, so the conductance matrix changes with the code.

class ModelError(RuntimeError):
    pass


def _path_nodes(network):
    out, terminal = network.nb + 1, network.nb
    return [*range(network.nb), *([out] * network.unary), terminal, terminal]


def _chain(network):
    return [network.nb, *range(network.nb), network.nb + 1]


def _drives(network, codes):
    codes = np.arange(2 ** network.bits) if codes is None else np.asarray(codes)
    return np.stack([path_drive(network, code) for code in codes])


def _matrices(network, path_ohm, link_ohm):
    g_path, g_link = 1.0 / path_ohm, 1.0 / link_ohm
    shape = np.broadcast_shapes(g_path.shape[:-1], g_link.shape[:-1])
    nodes = network.nb + 2
    matrix = np.zeros(shape + (nodes, nodes))
    for index, node in enumerate(_path_nodes(network)):
        matrix[..., node, node] += g_path[..., index]
    chain = _chain(network)
    for index in range(network.links):
        a, b = chain[index], chain[index + 1]
        matrix[..., a, a] += g_link[..., index]
        matrix[..., b, b] += g_link[..., index]
        matrix[..., a, b] -= g_link[..., index]
        matrix[..., b, a] -= g_link[..., index]
    return matrix


def node_voltages(network, path_ohm, link_ohm, drive, vref):
    """Ladder, terminal and out voltages, with path_ohm (..., codes, paths) rail to node."""
    path_ohm = np.asarray(path_ohm, dtype=float)
    link_ohm = np.asarray(link_ohm, dtype=float)
    matrix = _matrices(network, path_ohm, link_ohm)
    injection = np.zeros(matrix.shape[:-1])
    for index, node in enumerate(_path_nodes(network)):
        injection[..., node] += vref * drive[..., index] / path_ohm[..., index]
    return np.linalg.solve(matrix, injection[..., None])[..., 0]


def output_resistance(network, path_ohm, link_ohm):
    """Resistance at out with every rail grounded, for each set of path and link values."""
    matrix = _matrices(network, np.asarray(path_ohm, dtype=float), np.asarray(link_ohm, dtype=float))
    unit = np.zeros(matrix.shape[:-1] + (1,))
    unit[..., network.nb + 1, 0] = 1.0
    return np.linalg.solve(matrix, unit)[..., network.nb + 1, 0]


def _per_path(network, value):
    return np.asarray(value, dtype=float) * np.ones(network.paths)


def switched_ohm(network, two_r, ro_n, ro_p, codes=None):
    """Rail-to-node resistance of every path at each code, shape (..., codes, paths)."""
    drive = _drives(network, codes)
    two_r = np.asarray(two_r, dtype=float)[..., None, :]
    ro_n = _per_path(network, ro_n)[..., None, :]
    ro_p = _per_path(network, ro_p)[..., None, :]
    return two_r + np.where(drive > 0, ro_p, ro_n)


def solve_switched(network, two_r, r, ro_n, ro_p, vref=1.0, codes=None):
    """Output voltage at each code, with two_r the stripes of each path less its switch."""
    drive = _drives(network, codes)
    path_ohm = switched_ohm(network, two_r, ro_n, ro_p, codes)
    link_ohm = np.asarray(r, dtype=float)[..., None, :]
    return node_voltages(network, path_ohm, link_ohm, drive, vref)[..., network.nb + 1]


# ============================================================================
# Stripe arrays with the kit's voltage coefficient
# ============================================================================
# Each half of a 2R path and each R is an array of series groups of parallel
# stripes. r1 of every stripe faces the output end of its path or link, and
# the substrate is at vss. The stripe values follow the node voltages by
# fixed-point iteration, code by code, and the run fails if they have not
# settled after ITERATIONS.

ITERATIONS = 50
TOLERANCE  = 1e-11


@dataclass(frozen=True)
class Array:
    width_um:  float
    length_um: float
    series:    int = 1
    parallel:  int = 1


@dataclass(frozen=True)
class Conditions:
    res:     str = "typical"
    temp_c:  float = None
    body_tc: bool = False


@dataclass(frozen=True)
class KitSolution:
    vout:       np.ndarray
    path_ohm:   np.ndarray
    link_ohm:   np.ndarray
    iterations: int


def array_ohm(facts, array, conditions=Conditions()):
    from . import kit

    stripe = kit.stripe_ohm(facts, array.width_um, array.length_um, conditions.res,
                            temp_c=conditions.temp_c, body_tc=conditions.body_tc)
    return stripe * array.series / array.parallel


def _group_ohm(facts, array, conditions, drop, v_r1):
    from . import kit

    stripe = kit.stripe_ohm_array(facts, array.width_um, array.length_um, drop, v_r1,
                                  conditions.res, conditions.temp_c, conditions.body_tc)
    return stripe / array.parallel


def _r1_voltages(v_end, drops):
    # voltage at the r1 end of each group, walking back from the node
    beyond = np.cumsum(drops[..., ::-1], axis=-1)[..., ::-1] - drops
    return v_end[..., None] + beyond


def solve_kit(network, facts, half, link, ro_n, ro_p, vref, conditions=Conditions(),
              codes=None, coefficient=True, iterations=ITERATIONS, extra_ohm=0.0):
    """Output voltage and chord resistances at each code; extra_ohm adds to each path."""
    drive = _drives(network, codes)
    count = len(drive)
    ro = np.where(drive > 0, _per_path(network, ro_p), _per_path(network, ro_n))
    ro = ro + _per_path(network, extra_ohm)
    start_half = array_ohm(facts, half, conditions) / half.series
    start_link = array_ohm(facts, link, conditions) / link.series
    path_groups = np.full((count, network.paths, 2 * half.series), start_half)
    link_groups = np.full((count, network.links, link.series), start_link)
    where, chain = _path_nodes(network), _chain(network)

    for step in range(1, iterations + 1):
        path_ohm = ro + path_groups.sum(axis=-1)
        link_ohm = link_groups.sum(axis=-1)
        voltages = node_voltages(network, path_ohm, link_ohm, drive, vref)
        if not coefficient:
            return KitSolution(voltages[:, network.nb + 1], path_ohm, link_ohm, 0)

        # paths, rail side first
        v_node = voltages[:, where]
        current = (vref * drive - v_node) / path_ohm
        drops = current[..., None] * path_groups
        new_path = _group_ohm(facts, half, conditions, drops, _r1_voltages(v_node, drops))

        # links, terminal side first
        v_start, v_end = voltages[:, chain[:-1]], voltages[:, chain[1:]]
        current = (v_start - v_end) / link_ohm
        drops = current[..., None] * link_groups
        new_link = _group_ohm(facts, link, conditions, drops, _r1_voltages(v_end, drops))

        change = max(np.max(np.abs(new_path / path_groups - 1)),
                     np.max(np.abs(new_link / link_groups - 1)))
        path_groups, link_groups = new_path, new_link
        if change <= TOLERANCE:
            path_ohm = ro + path_groups.sum(axis=-1)
            link_ohm = link_groups.sum(axis=-1)
            voltages = node_voltages(network, path_ohm, link_ohm, drive, vref)
            return KitSolution(voltages[:, network.nb + 1], path_ohm, link_ohm, step)
    raise ModelError(f"stripe values did not settle within {iterations} iterations")


# ============================================================================
# Mismatch of stripe arrays
# ============================================================================

def array_samples(network, ro_ohm, half_ohm, link_ohm, sigma_half, sigma_link, samples, seed):
    """Path and link resistances with one draw per array, path values including ro_ohm.

    sigma_half and sigma_link are the relative spreads of a whole array, that
    is sigma of one stripe over sqrt(series * parallel).
    """
    generator = np.random.default_rng(seed)
    halves = half_ohm * (1 + sigma_half * generator.standard_normal((samples, network.paths, 2)))
    links = link_ohm * (1 + sigma_link * generator.standard_normal((samples, network.links)))
    return ro_ohm + halves.sum(axis=-1), links


# ============================================================================
# Settling
# ============================================================================
# The Elmore time constant of a node is the area under its normalised step
# response. A uniform RC stripe enters the capacitance matrix with C/3 on
# each end and C/6 across, which is exact for that first moment, so each
# stripe counts by where it sits without being cut into sections.

def elmore_tau(conductance, capacitance, delta, fixed, node):
    """tau at node for a step of delta volts; fixed lists the nodes held by sources."""
    conductance = np.asarray(conductance, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    delta = np.asarray(delta, dtype=float)
    free = np.setdiff1d(np.arange(len(delta)), np.asarray(fixed, dtype=int))
    if node not in free:
        raise ValueError(f"node {node} is held by a source")
    if delta[node] == 0:
        raise ValueError(f"node {node} does not move in this step")
    charge = capacitance @ delta
    area = np.linalg.solve(conductance[np.ix_(free, free)], charge[free])
    return float(area[np.searchsorted(free, node)] / delta[node])


def stamp(matrix, a, b, value):
    matrix[a, a] += value
    matrix[b, b] += value
    matrix[a, b] -= value
    matrix[b, a] -= value


def stamp_ends(matrix, a, b, capacitance):
    matrix[a, a] += capacitance / 2
    matrix[b, b] += capacitance / 2


def network_tau(network, half_ohm, link_ohm, half, link, stripe_farad, ro_n, ro_p,
                load_farad, code_from, code_to, vref=1.0, series_ohm=0.0, core_farad=0.0):
    """Elmore tau at the load for a step between two codes, each stripe's capacitance half at each end.

    half_ohm and link_ohm are the arrays of one half path and of one R, and
    stripe_farad maps an Array to the capacitance of one of its stripes. A
    series_ohm above 0 puts the load behind that resistance (the output trim)
    and core_farad on the network's own output.
    """
    vss, rail, terminal, out = 0, 1, network.nb + 2, network.nb + 3
    nodes = [rail + 1 + index for index in range(network.nb)] + [terminal, out]
    where = [nodes[node] for node in _path_nodes(network)]
    chain = [nodes[node] for node in _chain(network)]
    elements, count = [], out + 1

    def array(start, end, ohm, shape):
        nonlocal count
        inner = list(range(count, count + shape.series - 1))
        count += shape.series - 1
        ends = [start, *inner, end]
        for a, b in zip(ends[:-1], ends[1:]):
            elements.append((a, b, ohm / shape.series, stripe_farad(shape) * shape.parallel))

    switches = []
    for index in range(network.paths):
        source, middle = count, count + 1
        count += 2
        switches.append(source)
        array(source, middle, half_ohm, half)
        array(middle, where[index], half_ohm, half)
    for a, b in zip(chain[:-1], chain[1:]):
        array(a, b, link_ohm, link)

    load = out
    if series_ohm > 0:
        load, count = count, count + 1
        elements.append((out, load, series_ohm, 0.0))

    capacitance = np.zeros((count, count))
    for a, b, _, farad in elements:
        stamp_ends(capacitance, a, b, farad)
    capacitance[out, out] += core_farad
    capacitance[load, load] += load_farad

    def state(code):
        conductance = np.zeros((count, count))
        for a, b, ohm, _ in elements:
            stamp(conductance, a, b, 1 / ohm)
        for source, drive in zip(switches, path_drive(network, code)):
            ro = ro_p if drive else ro_n
            stamp(conductance, source, rail if drive else vss, 1 / ro)
        free = np.arange(2, count)
        volts = np.zeros(count)
        volts[rail] = vref
        injection = -conductance[np.ix_(free, [rail])][:, 0] * vref
        volts[free] = np.linalg.solve(conductance[np.ix_(free, free)], injection)
        return conductance, volts

    before = state(code_from)[1]
    conductance, after = state(code_to)
    return elmore_tau(conductance, capacitance, after - before, [vss, rail], load)


def supply_current(network, path_ohm, link_ohm, vref, codes=None):
    """Current drawn from vref by the network at each code."""
    drive = _drives(network, codes)
    voltages = node_voltages(network, path_ohm, link_ohm, drive, vref)
    v_node = voltages[..., _path_nodes(network)]
    return np.sum(drive * (vref - v_node) / np.asarray(path_ohm, dtype=float), axis=-1)
