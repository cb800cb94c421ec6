import math

import numpy as np

from model.pll import Params

VDD = 1.2
VPRE = 0.39
F_PRE = (399e6, 628e6, 845e6, 1050e6, 1244e6, 1430e6, 1607e6, 1779e6)


def curve(f_pre, slope=-3.8, bend=0.5):
    """ln f = ln f_pre + slope (v - vpre) + bend (v - vpre)^2, as coefficients in v."""
    return np.array([bend, slope - 2 * bend * VPRE, math.log(f_pre) - slope * VPRE + bend * VPRE ** 2])


def params(**changes):
    values = dict(
        vdd=VDD, vwlo=0.24, vpre=VPRE, vwhi=0.54, fref=64e6, r=6e3, c1=54.9e-12, c2=5.43e-12, g_leak=0.0, r_hold=4e3,
        t_rst=200e-12, t_div=150e-12, div_high=3, tau_bias=1e-9, pump_v=(0.24, 0.39, 0.54),
        iup=(7.7e-6, 7.7e-6, 7.7e-6), idn=(7.7e-6, 7.7e-6, 7.7e-6), idle=(0.0, 0.0, 0.0),
        ring={band: (0.24, 0.54, curve(f)) for band, f in enumerate(F_PRE)})
    values.update(changes)
    return Params(**values)
