"""Operating point of the converter at one setting: outputs, ripple, output impedance, losses."""

from dataclasses import dataclass

import numpy as np

from . import network

LOAD1 = 10e-6
LOAD2 = 5e-6
GAINS = {0: (1.5, 0.5), 1: (2.0, 1.0)}
FREQUENCIES = (2e6, 1e6, 0.5e6)
# each pass evaluates the switches at the node levels of the one before
ITERATIONS = 4
PROBE_A = 1e-6
STIFF_F = 1e-6
STIFF_HZ = 1e5


def capacitance(parameters, parasitics=True):
    matrix = np.zeros((network.NODES, network.NODES))
    for i in range(network.CAPACITORS):
        top, bottom, flying = network.TOP[i], network.BOTTOM[i], parameters.flying_f[i]
        matrix[top, top] += flying
        matrix[bottom, bottom] += flying
        matrix[top, bottom] -= flying
        matrix[bottom, top] -= flying
        if parasitics:
            matrix[top, top] += parameters.top_f[i]
            matrix[bottom, bottom] += parameters.bottom_f[i]
    matrix[network.OUT1, network.OUT1] += parameters.output1_f
    matrix[network.OUT2, network.OUT2] += parameters.output2_f
    if not parasitics:
        # a plate with no capacitance to ground still needs a little, so that C stays invertible
        for node in network.TOP + network.BOTTOM:
            matrix[node, node] += 1e-18
    return matrix


def circuit(parameters, sink1=LOAD1, sink2=LOAD2, parasitics=True, switch_scale=1.0):
    return network.Circuit(
        capacitance=capacitance(parameters, parasitics),
        resistance=lambda kind, level: switch_scale * parameters.resistance(kind, level),
        sink1=sink1, sink2=sink2, divider=parameters.divider_ohm)


def solve(net, mode, frequency, vin):
    """Periodic steady state, with the switches evaluated at the node levels of each phase."""
    gain1, gain2 = GAINS[mode]
    guess = np.array([vin] * 4 + [vin / 2] * 4 + [gain1 * vin, gain2 * vin])
    levels = [guess] * 4
    for _ in range(ITERATIONS):
        solution = network.periodic(net, mode, frequency, vin, levels)
        duration = solution.period / 4
        levels = [part.integral(start, duration) / duration
                  for part, start in zip(solution.phases, solution.starts)]
    return solution


def stiff(resistance):
    """A network whose capacitors (1 uF each) hold their charge over a cycle at 100 kHz, so that only
    its switches set the outputs: the fast-switching limit. Farads would do the same on paper, but the
    period map then sits within 1e-8 of identity and its solution loses every digit."""
    matrix = np.zeros((network.NODES, network.NODES))
    for i in range(network.CAPACITORS):
        top, bottom = network.TOP[i], network.BOTTOM[i]
        matrix[top, top] += STIFF_F + 1e-12
        matrix[bottom, bottom] += STIFF_F + 1e-12
        matrix[top, bottom] -= STIFF_F
        matrix[bottom, top] -= STIFF_F
    matrix[network.OUT1, network.OUT1] = matrix[network.OUT2, network.OUT2] = STIFF_F
    return network.Circuit(capacitance=matrix, resistance=resistance, sink1=LOAD1, sink2=LOAD2, divider=1e30)


def impedance(net, mode, frequency, vin):
    """dVout/dI of each output about its load, ohms."""
    def outputs(extra1, extra2):
        probe = network.Circuit(net.capacitance, net.resistance, net.sink1 + extra1, net.sink2 + extra2, net.divider)
        average = solve(probe, mode, frequency, vin).average
        return average[network.OUT1], average[network.OUT2]

    base = outputs(0, 0)
    return (base[0] - outputs(PROBE_A, 0)[0]) / PROBE_A, (base[1] - outputs(0, PROBE_A)[1]) / PROBE_A


def fast_switching_impedance(resistance, mode, vin):
    """Output impedance of each output with stiff capacitors, from the switch resistances alone."""
    return impedance(stiff(resistance), mode, STIFF_HZ, vin)


@dataclass
class Operating:
    mode: int
    frequency: float
    vin: float
    vout1: float
    vout2: float
    extremes1: tuple
    extremes2: tuple
    input_w: float
    digital_w: float
    output_w: float
    losses: dict
    impedance: dict
    time_constant: float

    @property
    def ripple1(self):
        return self.extremes1[1] - self.extremes1[0]

    @property
    def efficiency(self):
        return self.output_w / (self.input_w + self.digital_w)


def operate(parameters, mode, step, vin, impedances=False):
    """Everything the model says about one setting at one Vin."""
    frequency = FREQUENCIES[step]
    solution = solve(circuit(parameters), mode, frequency, vin)
    bare = solve(circuit(parameters, parasitics=False), mode, frequency, vin)
    vout1, vout2 = solution.average[network.OUT1], solution.average[network.OUT2]
    _, waveform = solution.waveform()

    network_w = vin * solution.input_charge * frequency
    bare_w = vin * bare.input_charge * frequency
    divider_w = vout1 ** 2 / parameters.divider_ohm
    output_w = LOAD1 * vout1 + LOAD2 * vout2
    losses = {
        "conduction": bare_w - output_w - bare.average[network.OUT1] ** 2 / parameters.divider_ohm,
        "bottom plate and junctions": network_w - bare_w,
        "divider": divider_w,
        "gate drive": (parameters.drive_vdd_j[mode] + parameters.drive_vin_j[mode]) * frequency
                      + sum(parameters.drive_static_w),
        "clock generator": parameters.clock_w[step],
        "comparator": parameters.comparator_stopped_w,
    }
    input_w = network_w + parameters.drive_vin_j[mode] * frequency + parameters.drive_static_w[1]
    digital_w = (parameters.clock_w[step] + parameters.drive_vdd_j[mode] * frequency + parameters.drive_static_w[0]
                 + parameters.comparator_stopped_w)

    limits = {}
    if impedances:
        limits["output"] = impedance(circuit(parameters), mode, frequency, vin)
        # slow-switching limit: switches a thousand times stiffer than measured
        limits["slow switching"] = impedance(circuit(parameters, switch_scale=1e-3), mode, frequency, vin)
        limits["fast switching"] = fast_switching_impedance(parameters.resistance, mode, vin)

    return Operating(
        mode=mode, frequency=frequency, vin=vin, vout1=vout1, vout2=vout2,
        extremes1=(float(waveform[:, network.OUT1].min()), float(waveform[:, network.OUT1].max())),
        extremes2=(float(waveform[:, network.OUT2].min()), float(waveform[:, network.OUT2].max())),
        input_w=input_w, digital_w=digital_w, output_w=output_w, losses=losses, impedance=limits,
        time_constant=-solution.period / np.log(solution.decay))
