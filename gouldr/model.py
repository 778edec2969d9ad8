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
    codes = np.arange(2 ** network.bits) if codes is None else np.asarray(codes)
    batch = np.broadcast_shapes(two_r.shape[:-1], r.shape[:-1])
    nodes = network.nb + 2
    terminal, out = network.nb, network.nb + 1

    # conductance matrix, shared by every code
    g_path, g_link = 1.0 / two_r, 1.0 / r
    matrix = np.zeros(batch + (nodes, nodes))
    where = [*range(network.nb), *([out] * network.unary), terminal, terminal]
    for index, node in enumerate(where):
        matrix[..., node, node] += g_path[..., index]
    chain = [terminal, *range(network.nb), out]
    for index in range(network.links):
        a, b = chain[index], chain[index + 1]
        matrix[..., a, a] += g_link[..., index]
        matrix[..., b, b] += g_link[..., index]
        matrix[..., a, b] -= g_link[..., index]
        matrix[..., b, a] -= g_link[..., index]

    # current injected by every path at each code
    drive = np.stack([path_drive(network, code) for code in codes])
    injection = np.zeros(batch + (len(codes), nodes))
    for index, node in enumerate(where):
        injection[..., node] += vref * drive[:, index] * g_path[..., index, None]
    voltages = np.linalg.solve(matrix[..., None, :, :], injection[..., None])[..., 0]
    return voltages[..., out]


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
