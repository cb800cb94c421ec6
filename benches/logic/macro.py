import dataclasses
import heapq
import math

import numpy as np

from model import pll

# Window comparators until the transistor win comparators exist: near_lo (near_hi) is asserted while
# vctrl lies within this share of the control window from its low (high) end.
NEAR_SHARE = 0.1


def near_thresholds(params, share=NEAR_SHARE):
    span = params.vwhi - params.vwlo
    return params.vwlo + share * span, params.vwhi - share * span


def near_edge_factor(params, n):
    """The factor on every band that puts band 0's lock point at N in the middle of the near zone at
    the window's high end."""
    v_target = params.vwlo + (1 - NEAR_SHARE / 2) * (params.vwhi - params.vwlo)
    return n * params.fref / pll.ring_frequency(params, 0, v_target)


def blend(cold, hot, weight):
    """Parameters between two temperatures: ln f of each band and every other value taken linearly."""
    if set(cold.ring) != set(hot.ring) or len(cold.pump_v) != len(hot.pump_v) or cold.div_high != hot.div_high:
        raise ValueError("parameter sets of different shape")
    mixed = {}
    for field in dataclasses.fields(cold):
        a, b = getattr(cold, field.name), getattr(hot, field.name)
        if field.name == "ring":
            mixed["ring"] = {band: (a[band][0], a[band][1], (1 - weight) * np.asarray(a[band][2]) + weight * np.asarray(b[band][2]))
                             for band in a}
        elif field.name == "div_high":
            mixed["div_high"] = a
        elif isinstance(a, tuple):
            mixed[field.name] = tuple((1 - weight) * np.asarray(a) + weight * np.asarray(b))
        else:
            mixed[field.name] = (1 - weight) * a + weight * b
    return pll.Params(**mixed)


def faster(params, factor):
    """Every band's frequency multiplied by factor, the shape of each curve kept."""
    if not factor > 0:
        raise ValueError(f"factor {factor}")
    ring = {band: (v_lo, v_hi, np.asarray(coeffs, dtype=float) + np.array([0.0, 0.0, math.log(factor)]))
            for band, (v_lo, v_hi, coeffs) in params.ring.items()}
    return dataclasses.replace(params, ring=ring)


class Macro(pll.Loop):
    """The model's loop driven by the logic's outputs: every reference and fdiv edge it makes is handed
    to the simulator in time order, and en, hold, band and p are applied as the logic sets them."""

    def __init__(self, params):
        super().__init__(params, 0, 8, v0=params.vpre, hold=True)
        self.set_params(params)
        self.powered = False
        self.dead = False
        self.ref_running = True
        # the logic's fdiv pin kept at its level while the divider runs on
        self.fdiv_stalled = False
        # vctrl of the filter when en rises (None: vpre), and once when hold next rises
        self.start_v = None
        self.held_from = None
        self.edge = None

    def set_params(self, params):
        if len(params.ring[0][2]) != 3:
            raise ValueError("the ring's curves must be quadratics")
        self.p = params
        self.networks = {False: pll.Network(params, False), True: pll.Network(params, True)}
        self.curves = {band: pll.Curve(params, band) for band in params.ring}

    def frequency(self, x):
        if not self.powered or self.dead:
            return 0.0
        return self.curves[self.band].frequency(x[2])

    def output_frequency(self):
        return self.frequency(self.x)

    # edges handed to the simulator

    def on_ref_rise(self, k):
        if not self.ref_running:
            self.schedule(self.ref_time(k + 1), "ref_rise", k + 1)
            return
        super().on_ref_rise(k)
        self.edge = ("ref_clk", 1)

    def on_ref_fall(self, k):
        super().on_ref_fall(k)
        self.edge = ("ref_clk", 0)

    def on_fdiv_rise(self, index):
        super().on_fdiv_rise(index)
        if not self.fdiv_stalled:
            self.edge = ("fdiv", 1)

    def on_fdiv_fall(self, index):
        super().on_fdiv_fall(index)
        if not self.fdiv_stalled:
            self.edge = ("fdiv", 0)

    def next_edge(self, t_limit):
        """Run to the next edge of ref_clk or fdiv, or to t_limit; the edge, or None."""
        self.edge = None
        while True:
            t_next = self.events[0][0] if self.events else math.inf
            goal = min(t_next, t_limit)
            if self.advance(goal):
                self.divider_target()
                continue
            if t_next > t_limit:
                return None
            _, _, kind, data = heapq.heappop(self.events)
            getattr(self, "on_" + kind)(data)
            if self.edge is not None:
                return self.edge

    # the logic's outputs

    def apply(self, en, hold, band, p):
        if en and not self.powered:
            # the bias generator starts the ring from the filter's vctrl; the divider keeps its unknown count
            self.x = [self.p.vpre if self.start_v is None else self.start_v] * 3
        self.powered = bool(en)
        if hold != self.hold:
            if hold and self.held_from is not None:
                # the loop was locked at held_from, so C1 and the bias follower are there as well
                self.x = [self.held_from] * 3
                self.held_from = None
            self.set_hold(bool(hold))
        self.band = band
        # each divider cell reads its own bit at its own edge
        self.ratio = p

    def near(self, thresholds):
        low, high = thresholds
        v = self.x[0]
        return int(v < low), int(v > high)
