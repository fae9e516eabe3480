"""Hand-worked loop model parameters shared by the model tests."""

import numpy as np

from stophop import model


def linear_band(f_mid=3.0e9, slope=160e6, vmid=0.55):
    vtune = np.array([0.30, 0.55, 0.80])
    return vtune, f_mid + slope * (vtune - vmid)


def plain_params(**changes):
    """Flat pump, boost into vcp and ser, one linear band: the cases below are worked by hand."""
    grid = np.array([0.0, 1.2])
    params = model.Params(
        reference_hz=100e6,
        r1=12.5e3, c1=54e-12, c2=2.5e-12, r3=5e3, c3=0.9e-12,
        vmid=0.55,
        pump_vcp=grid,
        pump_up={code: np.full(2, 50e-6 * (code + 1)) for code in range(4)},
        pump_dn={code: np.full(2, 50e-6 * (code + 1)) for code in range(4)},
        boost_codes=np.array([0.0, 255.0]),
        boost_up_ser=np.array([0.0, 255 * 1.6e-6]),
        boost_up_vcp=np.array([0.0, 255 * 0.1e-6]),
        boost_dn_ser=np.array([0.0, 255 * 1.6e-6]),
        boost_dn_vcp=np.array([0.0, 255 * 0.1e-6]),
        up_width_s=265e-12,
        dn_width_s=265e-12,
        divider_delay_s=0.0,
        bands={0: linear_band()},
    )
    for name, value in changes.items():
        setattr(params, name, value)
    return params
