"""Behavioural model of astgate_driver: threshold law, edge delays, duty-cycle distortion and jitter."""

import math

import numpy as np

EDGES = ("rise", "fall")
STAGES = ("schmitt", "pdctl", "core")
# the core's fitted parameters in each mode: SLOW low drives both output segments, SLOW high segment A alone
MODES = {"full": "core", "slow": "core_slow"}
BOLTZMANN = 1.380649e-23
HYSTERESIS = 0.05


class ModelError(Exception):
    pass


# threshold law

# "CBiCMOS Driver for Switching Power MOSFET Transistors", Section 4, equation (1)
def vtl(vdd, vtn, vtp, beta_ratio):
    return vtn + (vdd - vtp - vtn) / (1 + math.sqrt(beta_ratio))


# the VPX factor of equation (2), same paper and section
def vpx_factor(vpx, vdd, vt):
    vpx = np.asarray(vpx, dtype=float)
    return (vdd + vt - vpx) / (2 * vdd + 2 * vt - vpx)


# equation (2) with VDD/2 and the width and threshold terms ahead of the VPX factor lumped into
# an offset and a gain; VTH never falls below VTL, and equals it once the branch is off
def vth(vpx, law):
    vpx = np.asarray(vpx, dtype=float)
    low = vtl(law["vdd"], law["vtn"], law["vtp"], law["beta_ratio"])
    upper = law["offset"] + law["gain"] * vpx_factor(vpx, law["vdd"], law["vtp"])
    branch_on = vpx < law["vdd"] - law["vtp"]
    result = np.where(branch_on, np.maximum(upper, low), low)
    return float(result) if result.ndim == 0 else result


def fit_law(vdd, vtn, vtp, vpx, vth_points, vtl_points):
    """Least-squares fit of equations (1) and (2) to the Schmitt thresholds of one corner.

    Vtn and |Vtp| come from the device simulation and stay fixed, because the VPX factor of
    equation (2) changes too little with Vt for the data to set it. The beta ratio of
    equation (1) then follows from VTL alone, and the offset and gain of equation (2) from the
    VTH points taken while the branch conducts, which is a linear fit. A point counts when VPX
    is below VDDH - |Vtp| and VTH stands clear of VTL, since the slow triangle itself leaves
    some 15 mV between them with the branch off.
    """
    vpx, vth_points, vtl_points = (np.asarray(values, dtype=float) for values in (vpx, vth_points, vtl_points))
    if not (len(vpx) == len(vth_points) == len(vtl_points)) or len(vpx) < 3:
        raise ModelError("the law needs at least three points of VPX, VTH and VTL alike")

    mean_vtl = float(np.mean(vtl_points))
    if not vtn < mean_vtl < vdd - vtp:
        raise ModelError(f"VTL {mean_vtl:.3f} V lies outside Vtn {vtn:.3f} V to VDDH - |Vtp| {vdd - vtp:.3f} V")
    beta_ratio = ((vdd - vtp - vtn) / (mean_vtl - vtn) - 1) ** 2

    branch_on = (vpx < vdd - vtp) & (vth_points - mean_vtl > HYSTERESIS)
    if branch_on.sum() < 3:
        raise ModelError(f"fewer than three VPX points below VDDH - |Vtp| with VTH {HYSTERESIS * 1e3:g} mV over VTL")
    design = np.column_stack([np.ones(branch_on.sum()), vpx_factor(vpx[branch_on], vdd, vtp)])
    (offset, gain), *_ = np.linalg.lstsq(design, vth_points[branch_on], rcond=None)

    law = {"vdd": vdd, "vtn": vtn, "vtp": vtp, "beta_ratio": beta_ratio,
           "offset": float(offset), "gain": float(gain)}
    law["residual_mv"] = float(np.sqrt(np.mean((vth(vpx, law) - vth_points) ** 2)) * 1e3)
    law["vtl_residual_mv"] = float(np.sqrt(np.mean((vtl(vdd, vtn, vtp, beta_ratio) - vtl_points) ** 2)) * 1e3)
    return law


def law_figures(law):
    top = vth(0.0, law)
    return {"vth0_v": top, "range_v": top - vth(law["vdd"], law),
            "vtl_v": vtl(law["vdd"], law["vtn"], law["vtp"], law["beta_ratio"])}


# stages

def fit_stage(slope_in, delay, slope_out):
    """Intrinsic delay plus a slope term, and the output slope, both linear in the input slope."""
    slope_in, delay, slope_out = (np.asarray(values, dtype=float) for values in (slope_in, delay, slope_out))
    if len(slope_in) < 2 or np.ptp(slope_in) <= 0:
        raise ModelError("a stage fit needs at least two different input slopes")
    design = np.column_stack([np.ones(len(slope_in)), slope_in])
    delay_fit, *_ = np.linalg.lstsq(design, delay, rcond=None)
    slope_fit, *_ = np.linalg.lstsq(design, slope_out, rcond=None)
    worst = float(np.max(np.abs(design @ delay_fit - delay)))
    return {"delay": [float(value) for value in delay_fit], "slope": [float(value) for value in slope_fit],
            "worst_residual": worst}


# delay and output slope of one stage, fitted to its block simulation (model_schmitt, model_pdctl,
# model_core), the output slope being the next stage's input slope
def stage(fit, slope_in):
    delay = fit["delay"][0] + fit["delay"][1] * slope_in
    slope_out = fit["slope"][0] + fit["slope"][1] * slope_in
    return delay, slope_out


# input pin: an ideal ramp of 0 to VDDH through the source resistor into the pin capacitance, which
# is the charge into IN over an edge of model_schmitt

def input_wave(time, vdd, edge, resistance, capacitance):
    time = np.asarray(time, dtype=float)
    tau = resistance * capacitance
    ramp = np.clip(time, 0, edge)
    value = vdd / edge * (ramp - tau * (1 - np.exp(-ramp / tau)))
    after = np.maximum(time - edge, 0)
    return np.where(time <= edge, value, vdd - (vdd - value) * np.exp(-after / tau))


def input_crossing(level, vdd, edge, resistance, capacitance):
    grid = np.linspace(0, edge + 20 * resistance * capacitance, 20001)
    wave = input_wave(grid, vdd, edge, resistance, capacitance)
    if not 0 < level < wave[-1]:
        raise ModelError(f"the input never crosses {level:.3f} V")
    return float(np.interp(level, wave, grid))


class Model:
    """The driver at one corner, from the parameters that the model bench writes."""

    def __init__(self, params, mode="full"):
        if mode not in MODES:
            raise ModelError(f"mode {mode!r} is neither full nor slow")
        self.mode = mode
        try:
            self.vdd = float(params["vdd"])
            self.law = params["law"]
            self.input = params["input"]
            fitted = {**params["stages"], "core": params["stages"][MODES[mode]]}
            self.stages = {name: fitted[name] for name in STAGES}
            self.vpx = float(params.get("vpx", 0.0))
            self.noise = params.get("noise", {})
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"model parameters incomplete: {error}") from None
        self.found = {}

    def thresholds(self):
        return {"rise": vth(self.vpx, self.law),
                "fall": vtl(self.vdd, self.law["vtn"], self.law["vtp"], self.law["beta_ratio"])}

    def input_edge(self, edge=None):
        """Time from the pin's 50 % point to its threshold, and the pin's 10 % to 90 % slope."""
        edge = self.input["edge"] if edge is None else edge
        if ("input", edge) in self.found:
            return self.found["input", edge]
        shape = (self.vdd, edge, self.input["resistance"], self.input["capacitance"])
        half = input_crossing(self.vdd / 2, *shape)
        slope = input_crossing(0.9 * self.vdd, *shape) - input_crossing(0.1 * self.vdd, *shape)
        threshold = self.thresholds()
        # a falling pin mirrors the rising one, so its threshold is measured down from VDDH
        to_threshold = {"rise": input_crossing(threshold["rise"], *shape) - half,
                        "fall": input_crossing(self.vdd - threshold["fall"], *shape) - half}
        self.found["input", edge] = to_threshold, slope
        return to_threshold, slope

    def edges(self, edge=None):
        """Per edge: the delay of each stage, the total propagation delay and the slope at SG."""
        if ("edges", edge) in self.found:
            return self.found["edges", edge]
        to_threshold, slope_in = self.input_edge(edge)
        result = {}
        for direction in EDGES:
            parts = {"input": to_threshold[direction]}
            slope = slope_in
            for name in STAGES:
                parts[name], slope = stage(self.stages[name][direction], slope)
            result[direction] = {"parts": parts, "tpd": sum(parts.values()), "slope_sg": slope}
        self.found["edges", edge] = result
        return result

    def tpd(self, edge=None):
        found = self.edges(edge)
        return {direction: found[direction]["tpd"] for direction in EDGES}

    # a high pulse widens by the fall delay less the rise delay, so the duty grows by that over T
    def duty_cycle_distortion(self, edge=None):
        delay = self.tpd(edge)
        return delay["fall"] - delay["rise"]

    def duty_out(self, duty_in, period, edge=None):
        return duty_in + self.duty_cycle_distortion(edge) / period

    def widening(self, level="high", edge=None):
        """What each stage adds to a pulse's width, the threshold offsets going with the Schmitt."""
        found = self.edges(edge)
        to_threshold, _ = self.input_edge(edge)
        first, second = ("rise", "fall") if level == "high" else ("fall", "rise")
        result = {name: found[second]["parts"][name] - found[first]["parts"][name] for name in STAGES}
        result["schmitt"] += to_threshold[second] - to_threshold[first]
        return result

    def pulse(self, width, level="high", edge=None):
        """State of a pulse of the given width (at the pin's 50 % points) at the switch gate.

        Each stage has the shortest input pulse that it passes whole and the longest that it
        loses, both from the pulse-width sweep of the block in model_pulses. A pulse is lost when any stage loses
        it and cut when any stage cuts it, and each stage widens it by its fall delay less its
        rise delay (a low pulse by the opposite).
        """
        widening = self.widening(level, edge)
        state = "whole"
        for name in STAGES:
            limits = self.stages[name]["pulse"][level]
            if width <= limits["lost"]:
                return {"state": "lost", "width": 0.0}
            if width < limits["whole"]:
                state = "cut"
            width += widening[name]
        return {"state": state, "width": width}

    def shortest_pulse(self, level="high", edge=None):
        """The shortest pulse at the pin that reaches the switch gate whole (10 % to 90 % and back)."""
        widening = self.widening(level, edge)
        shortest, added = 0.0, 0.0
        for name in STAGES:
            shortest = max(shortest, self.stages[name]["pulse"][level]["whole"] - added)
            added += widening[name]
        return shortest

    # input-referred noise of the Schmitt at each threshold (.noise in model_noise) over the band,
    # divided by the pin's slope at the threshold; an estimate, never a measured jitter
    def jitter_estimate(self, edge=None):
        if not self.noise:
            raise ModelError("the parameters hold no noise figures")
        _, slope = self.input_edge(edge)
        rate = 0.8 * self.vdd / slope
        return {direction: self.noise[f"noise_{direction}_v"] / rate for direction in EDGES}


def integrated_noise(frequency, density, low, high):
    """RMS of a noise density (V per root Hz) over the band from low to high."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency[0] > low or frequency[-1] < high:
        raise ModelError(f"the noise sweep {frequency[0]:.3g} Hz to {frequency[-1]:.3g} Hz misses the band")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    return float(math.sqrt(np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2)))


def thermal_noise(resistance, temperature):
    return math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistance)
