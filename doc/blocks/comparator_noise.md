# Comparator noise

Every calibration decision compares the sense tap of Vout1 with the 0.6 V reference, so the noise of the comparator, the sense divider and the reference filter blurs its trip point. `benches/comparator_noise.sp` estimates that noise as an rms voltage on Vout1. It is an estimate and not a simulation of the clocked circuit, because ngspice has no periodic noise analysis and its devices make no noise in transient. We take the integration window of the StrongARM from a transient, freeze the comparator inside that window and run an ordinary .noise analysis there.

## Method

The deck holds two copies of the comparator, each with its own divider and its own reference network (10 kOhm and 5.5 pF of MIM, as in the core). Vout1 is 1.05 V for both, so the tap sits at the reference.

Copy a is strobed once through 100 Ohm. The integration window opens where p and n turn upward after the strobe edge. Before that the channel of the input pair forms and takes part of its charge from p and n, which pulls them as far as 0.5 V below vss until the reset switches, now with their source below their gate, clamp them. Nothing is integrated yet. The window closes when outp and outn rise back through vss, which is when the regeneration PMOS begin to conduct. A boxcar window of length T has an equivalent noise bandwidth of 1/(2T), and the noise band runs from 1 kHz to that frequency.

Copy b has clk held high, so its tail is on. Left alone, it would settle in a latched state with no current in the pair, so voltage sources hold p and n at their average over the window and hold outp and outn at vss. The held sources take the short-circuit drain currents of the pair, and two current-controlled sources turn their difference into the output voltage. These sources are noiseless. Everything is referred to Vout1 with the gain at 1 kHz.

The three parts are found separately.

| Part | How it is found |
|---|---|
| divider | .noise at the tap, divided by the divider ratio (0.5715) |
| reference | .noise at inn, divided by the divider ratio, because a volt at inn counts as much as a volt at the tap |
| comparator | the total at the output of copy b, less the divider and the reference in power |

The divider's noise lies below its 148 kHz filter pole and the reference's below 2.9 MHz, so both pass the pair with its low-frequency gain and the subtraction holds.

## Assumptions

- Noise counts only while the pair integrates, and it is weighted evenly across the window. Noise of the latch, the reset switches and the output stages after the window is divided by the pre-gain and is left out.
- The pair's operating point at the average drain voltage stands for the whole ramp. Holding p and n at 0 V or 0.5 V instead changed the comparator figure at tt by less than 0.3%.
- Opening the window at the strobe edge instead of the low point of p and n would make it 2.8 ns long at tt and lower the comparator figure by about 15%. We use the shorter window because it gives the larger noise.
- Noise below 1 kHz is slower than a whole calibration and acts as offset. Flicker noise is under 1% of the comparator's noise power at every corner, so the lower edge hardly matters.
- The divider's thermal noise is 4kT times its measured Thevenin resistance at the tap, shaped by the measured transfer from Vout1 to the tap (see below).
- The reference contributes only the thermal noise of the 10 kOhm that stands for its source. The noise of the real reference is not included.
- The figures come from the schematics without mismatch. Layout capacitance on p and n would lengthen the window and lower the comparator figure.

## The divider's resistors in ngspice

The body of res_xhigh_po is a behavioural resistor in the kit, whose value depends on the voltage across it, and ngspice gives such a resistor no noise. Only the two short head resistors of each unit (about 90 Ohm each) are noisy. The kit's divider therefore gives 2.3 nV/sqrt(Hz) at the tap, where 4kT times the 0.98 MOhm Thevenin resistance gives 127 nV/sqrt(Hz) at tt. The bench prints both. It prints the divider's noise on Vout1 from the kit model (divider_noise_uv) and from 4kTR (divider_4ktr_noise_uv), and the total takes the larger, which is the 4kTR figure at every corner. The 4kTR figure comes to about kT/C of the 1.1 pF filter, as expected.

The bench also prints the tap's operating point (sense_op_v) to catch the false operating point of hundreds of volts that res_xhigh_po can give. It came out 0.60007 V at all three corners, which is 1.05 V times the divider ratio, so there was no false operating point here.

## Results

The figures below come from `signoff sim -j 2 build/noise/test.toml comparator_noise --corner tt,ss_cold,ff_hot --out build/noise/sim` on the schematics without mismatch. The configuration build/noise/test.toml is a copy of signoff/gamut_rail.toml with this bench added, since the project's configuration does not list it yet. Noise figures are rms on Vout1, and densities are at the tap at 1 kHz.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| integration window (integration_ns) | ns | 2.00 | 20.3 | 0.81 |
| noise bandwidth, 1/(2T) | MHz | 250 | 24.7 | 618 |
| drain current of each input device | uA | 3.14 | 0.24 | 9.35 |
| gm of each input device | uS | 41.2 | 4.52 | 78.6 |
| comparator (comparator_noise_uv) | uV | 722 | 516 | 927 |
| divider, 4kTR (divider_4ktr_noise_uv) | uV | 106 | 107 | 107 |
| divider, kit model (divider_noise_uv) | uV | 5.5 | 2.6 | 7.2 |
| reference network (reference_noise_uv) | uV | 48 | 46 | 49 |
| total (noise_vout1_uv) | uV | 731 | 529 | 935 |
| divider density, kit model (divider_noise_density) | nV/sqrt(Hz) | 2.29 | 2.32 | 2.24 |
| divider density, 4kTR | nV/sqrt(Hz) | 127 | 130 | 126 |
| tap operating point (sense_op_v) | V | 0.60007 | 0.60007 | 0.60007 |
| Thevenin resistance at the tap | MOhm | 0.979 | 1.125 | 0.832 |

Each corner takes about 5 s. The input pair makes nearly all of the comparator's noise. At ss_cold its current is small, but the window is ten times longer, so the noise is lowest there. At ff_hot the window is shortest and the noise is highest.

## Noise against offset

The comparator_offset row gives a trip offset sigma of 6.49 mV on Vout1 (40 mismatch samples at tt, schematic). The noise is 0.73 mV at tt and at most 0.94 mV (ff_hot), a ninth to a seventh of the offset sigma. Added in power, it raises the spread of the trip point from 6.49 mV to 6.53 mV at tt and 6.56 mV at ff_hot, about 1%.

For the calibration this means that a decision is random only when Vout1 is within about 2 mV (two sigma of the noise) of that chip's own trip point, while the trip point itself moves by 6.5 mV sigma from chip to chip. The comparator's own noise is fresh at every strobe. The divider's noise changes with the filter's time constant of about 1.1 us, longer than the 0.5 us strobe period, so neighbouring decisions see nearly the same divider noise. It is small (about 0.1 mV) either way, so noise does not change which setting the calibration picks except for a Vout1 that sits right at the trip point.
