"""Band choice and loop gain over each rate's lock range, on fitted block parameters."""

from stophop import fit, model

RATES = (30, 31)
ICP_CODE = 1


def band_frequencies(params):
    """Each band's frequency at vmid, from its curve."""
    return {band: float(model.Curve(*curve)(params.vmid)) for band, curve in params.bands.items()}


def search_bands(params, at_vmid=None):
    """Each rate's band as the search picks it: the band nearest N times the reference at vmid.

    at_vmid holds each band's frequency at vmid, by default read off the curves.
    """
    at_vmid = band_frequencies(params) if at_vmid is None else at_vmid
    return fit.nearest_bands(at_vmid, RATES, params.reference_hz)


def lock_range(params, band, at_vmid=None):
    """vtune at the two ends of the band's share of the search, halfway to each neighbour at vmid."""
    at_vmid = band_frequencies(params) if at_vmid is None else at_vmid
    own = at_vmid[band]
    higher = [f for f in at_vmid.values() if f > own]
    lower = [f for f in at_vmid.values() if f < own]
    if not higher and not lower:
        raise model.ParameterError("one band only, no band step to take")
    step_up = min(higher) - own if higher else own - max(lower)
    step_down = own - max(lower) if lower else min(higher) - own
    curve = model.Curve(*params.bands[band])
    return curve.voltage(own - step_down / 2), curve.voltage(own + step_up / 2)


def loop_figures(params, bands, at_vmid=None, icp_code=ICP_CODE):
    """Crossover and margin for each rate at its lock voltage and at the ends of its lock range."""
    rows = []
    for n in RATES:
        band = bands[n]
        vlock = model.Curve(*params.bands[band]).voltage(n * params.reference_hz)
        low, high = lock_range(params, band, at_vmid)
        for where, vtune in (("lock", vlock), ("range_low", low), ("range_high", high)):
            bandwidth, margin = model.crossover(params, n, vtune, icp_code=icp_code, band=band)
            rows.append(dict(n=n, band=band, where=where, vtune=vtune, bandwidth=bandwidth, margin=margin))
    return rows
