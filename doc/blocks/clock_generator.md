# clock_generator

Four-phase non-overlapping clock generator, transistor level (schematic), in
`netlist/clock_generator.spice`; block bench `benches/clock.sp` (bench `clock`).

    .subckt clock_generator clk_in div_sel1 div_sel0 enable logic_clock_enable sense_enable vdd vss
    +                       ph3 ph2 ph1 ph0 clk_logic strobe

Own static CMOS on `sky130_fd_pr__nfet_01v8` / `pfet_01v8` only, every device with ad/as/pd/ps;
no kit standard cells. 379 transistors (199 PFET, 180 NFET). Private subcircuits are all `clkgen_*`.

## Design

| part | what it is | sizes |
|---|---|---|
| input buffer | `clkgen_invin` (l=0.5, limits crowbar current on the 2 ns edges) then an inverter; gives ck and ckb | 0.42/0.5, then 0.42/0.15 |
| counter | ripple: A = clk_in/2, B = clk_in/4 (two `clkgen_dff`). B is the logic clock; it falls at the wrap 3 -> 0 | minimum devices |
| retiming | div_sel1, div_sel0 and enable sampled on the falling edge of B (`clkgen_dff`, `clkgen_dffr` for en_s, cleared at once by enable low). The logic changes its outputs just after a rising edge of clk_logic, 250 ns before that edge | |
| divider | ring clock = clk_in gated by a latch clock gate (latch open while clk_in is low, NAND with clk_in). Tick enable = NOR(s1,s0) or (A and (not s1 or B)): every edge for 0, every second for 1, every fourth for 2 and 3. All three tick at the wrap, where a new div_sel takes effect, so the old period ends whole and the new one starts whole | |
| ring | four rising-edge flip-flops, D0 = NOR3(Q0,Q1,Q2), Dk = Q(k-1): self-correcting one-hot. Reset (asynchronous, both latches forced) to 0001 while en_s is low; the first tick after en_s rises gives 1000, so ph0 comes first and is a whole phase | |
| flip-flops | transmission-gate master-slave, 4 clock gates per flip-flop (no clocked feedback); each latch has a keeper starved to about 20 nA (vbn) / 130 nA (vbp), which holds the node against leakage for the 437 ns low time of the /4 ring clock and which any transmission gate overwrites | 0.42/0.15; keeper limiters 0.42/1 |
| phases | per phase: t = NAND(Q, en_s); a delay cell delays only the rising edge; ph = NOR(t, y) through two inverters (last one 0.84/0.42 for the 20 fF) | |
| delay cell | `clkgen_dly`: t falls -> x rises through a current-starved PFET (eight separate 0.42/0.5 units mirrored from the bias diode, about 1 uA at tt) -> y falls after the delay; t rises -> x falls at once. Second stage l=0.5 to limit crowbar current while x ramps | |
| bias | `clkgen_bias`: 22 NFETs 0.42/19 in series (gates at vdd) feed a diode PFET (3 x 3 array of 0.42/0.5 units, vbp), about 130 nA at tt. A 0.42/4 PFET mirror feeds a diode NFET (vbn, about 20 nA) for the keepers. An NFET stack was chosen over a PFET stack because its current moves less over the corners (dead-time ratio ss_cold/ff_hot about 1.9 instead of 2.3) | MOS decoupling 2/4 on vbp and vbn |
| clk_logic | B gated by logic_clock_enable: latch open while B is low, NAND with B, inverter 0.84/0.42 | |
| strobe | clk_logic gated by sense_enable: latch open while clk_logic is low, NAND, inverter 0.84/0.42 | |

While enable is low: en_s is cleared at once, every t is high, so every ph is low, and the ring is held at 0001.
enable rising takes effect at the next wrap (falling edge of B), at which the ring also ticks.

Delay-cell energy, measured alone on its own supply at 2 MHz (one rising and one falling edge per 250 ns),
plus its share of the bias current (four cells, 16 M edges/s): tt 14 + 16 = 30 fJ an edge;
ff_hot 23 + 22 = 46 fJ; ss_cold 11 + 10 = 21 fJ (target at most 60 fJ).

## Bench

`benches/clock.sp`: supply {vdd} through 1 Ohm; clk_in 8 MHz pulse through 100 Ohm with 2 ns edges;
20 fF MIM (`cap_mim_m3_1` 3.01 x 3.01) on each ph, 10 fF (2.09 x 2.09) on clk_logic and strobe;
enables and div_sel through 1 kOhm with 1 ns edges, changed 4 ns after a rising edge of clk_logic.
The counter starts from a known state (.ic on two storage nodes). One 27.5 us run: reset until 1.15 us,
div_sel 0 from 2.396 to 6.396 us (dead time, periods and power over eight whole ring periods),
sense_enable low 6.65-8.15 us, logic_clock_enable low 9.15-10.15 us, div_sel 1 at 10.65 us,
2 at 17.15 us, 0 at 25.65 us. ph_min_high_ns and overlap_ns cover the whole run after enable,
clk_logic_min_high_ns and strobe_min_high_ns the whole run.

## Figures

From `signoff sim signoff/gamut_rail.toml clock --corner tt` (then `--corner ss_cold`, `--corner ff_hot`),
schematic, no wire loads. About 3 minutes a corner.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| dead_min_ns | 4.98 | 7.50 | 4.23 | >= 3 |
| dead_max_ns | 5.56 | 7.86 | 4.38 | <= 10 |
| phase_period_us (div_sel 0) | 0.500 | 0.49999 | 0.500 | 0.5 |
| phase_period_div2_us (div_sel 1) | 1.000 | 1.000 | 1.000 | 1 |
| phase_period_div4_us (div_sel 2) | 2.000 | 2.000 | 2.000 | 2 |
| pclk_uw | 2.72 | 1.97 | 3.99 | <= 3.5 at tt |
| clk_logic_period_us | 0.500 | 0.500 | 0.500 | 0.5 |
| ph_reset_max_v (enable low) | 4e-6 | 1e-6 | 5e-5 | 0 |
| strobe_stops / clk_logic_stops | 1 / 1 | 1 / 1 | 1 / 1 | 1 |
| ph_min_high_ns (whole run, three div_sel changes) | 118.5 | 114.7 | 119.6 | no runt |
| clk_logic / strobe min high ns | 250.0 / 250.0 | 249.9 / 249.9 | 250.0 / 250.0 | no glitch |
| overlap_ns (any two ph above vdd/2) | 0 | 0 | 0 | 0 |

The transient step is 0.5 ns; the dead-time figures move by about 0.2 ns with the step (numerical).

## Other checks, run once (not in the bench)

- Ring recovery, tt (ss_cold and ff_hot for 0011): ring forced by .ic on the slave storage nodes
  (enable high, div_sel 0), state before each ring edge:
  1010 -> 0100 (1 clock); 0101 -> 1010 -> 0100 (2); 1110 -> 1100 -> 1000 (2);
  0011 -> 0110 -> 1100 -> 1000 (3); 1111 -> 1110 -> 1100 -> 1000 (3); 0000 -> 0001 (1).
  One-hot within three clocks in every case (written Q3..Q0). Until then two phases can be high
  together (last overlap at 272 ns, in the third ring period); enable low always resets the ring,
  so such a state can only come from an upset.
- Mismatch (30 fixed seeds, MC_MM_SWITCH=1, one phase cell with the bias, 20 fF load; not the block bench):
  dead-time sigma 8.3 % at tt (mean 6.05 ns), 9.1 % at ss_cold (8.70 ns), 7.7 % at ff_hot (5.13 ns).
  The bias diode was made a 3 x 3 array and the starved PFET eight separate units for this: as one
  device each the sigma was 30 %.

## Open points

- With mismatch, +3 sigma of the dead time reaches about 10 ns at ss_cold (7.86 ns nominal, sigma 9 %)
  and -3 sigma about 3.3 ns at ff_hot (4.23 ns nominal): the slow side has no room left. Shortening the
  delay by about 5 % (more bias current, or a ninth starved unit) would centre it. The block bench does not run mismatch.
- A non-one-hot ring (upset only) drives two phases at once for up to three ring clocks.
- enable falling cuts the phase in progress short (shut-down only).
- No layout; no wire loads in the bench.
