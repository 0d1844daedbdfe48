# Inverted body-bias trial

The thesis, annex II, biases the bodies of a 180 nm inverter the other way round (NMOS body at VDD, PMOS body at ground) at VDD = 0.5 V, where latch-up is unlikely. It reports the average power rising from 53.66 nW to 58.76 nW (9.5 %), the fall time about 2.5 times shorter and the rise time about 8 times shorter. We repeat the trial on the extracted ev_inv_1.

This is a simulation study outside the VNW window. Every evwell block must keep VNW within VDD − 0.3 V and VDD + 0.3 V at all times, and VNW = 0 at VDD = 0.5 V forward-biases every PMOS source junction by 0.5 V. The PSP model gives the junction current but not the parasitic bipolar action that such a well invites, so latch-up is not judged here.

## Bench

`benches/body_bias.sp` is the thesis inverter bench (`doc/results/thesis_inverter.md`) at VDD = 0.5 V with three circuits on one input pulse:

| circuit | cell under test | its VNW | load |
|---|---|---|---|
| normal | ev_inv_1 | VDD | a copy of itself with VNW = VDD, then 10 fF |
| inverted | ev_inv_1 | 0 V | a copy of itself with VNW = 0, then 10 fF |
| reference | sg13g2_inv_1 | NWell tied to VDD inside the cell | a copy of itself, then 10 fF |

Each cell under test has its own VDD and VNW sources, and its power is the sum of V·I of both. The VNW source of the inverted circuit sits at 0 V, so the junction current that it sinks is counted where VDD delivers it.

Only the PMOS body can be inverted on SG13G2. Every NMOS sits in the common p substrate, which must stay at VSS, so the trial is the thesis's with the NMOS half left out. We therefore expected the rise time to gain and the fall time to change little.

| figure | definition |
|---|---|
| pavg_nw_normal, pavg_nw_inverted | average power of each cell under test over 1 µs |
| pavg_increase_pct | inverted over normal, less one, in % |
| trise_gain, tfall_gain | the normal circuit's 10 % to 90 % time over the inverted circuit's (above 1 means the inverted bias is faster) |

## Results

From `signoff run signoff/evwell.toml` on 2026-12-21 at commit 7828bf0, at `vdd = 0.5` as the locked rows ask (report in `build/signoff/evwell/`, the per-circuit figures from the post script's output of the same run). tt is mos_tt at 25 °C and ss is mos_ss at 125 °C.

| figure | tt | ss | thesis, annex II |
|---|---|---|---|
| pavg_nw_normal | 16.15 nW | 16.02 nW | 53.66 nW |
| pavg_nw_inverted | 16.26 nW | 43.17 nW | 58.76 nW |
| pavg_increase_pct | 0.7 % | 169 % | 9.5 % |
| trise, normal | 0.672 ns | 0.739 ns | |
| trise, inverted | 0.600 ns | 0.730 ns | |
| trise_gain | 1.12 | 1.01 | about 8 |
| tfall, normal | 1.083 ns | 1.124 ns | |
| tfall, inverted | 1.279 ns | 1.377 ns | |
| tfall_gain | 0.85 | 0.82 | about 2.5 |
| sg13g2_inv_1 power, trise, tfall | 13.04 nW, 0.604 ns, 0.755 ns | 12.94 nW, 0.683 ns, 0.803 ns | |

- The rise gains 12 % at tt and 1 % at ss, far from the thesis's factor of 8. The forward body bias lowers the PMOS threshold, but the output's edge is five times shorter than the bench's 3 ns input edge, so the time at which the input crosses the switching region sets most of it.
- The fall takes 18 % longer at tt and 23 % longer at ss. The stronger PMOS fights the NMOS for longer while the input rises, and the NMOS half cannot be strengthened on this process.
- At tt the power barely moves. At ss and 125 °C the forward-biased source junctions draw enough current to raise the power 2.7 times, which is what the VNW window exists to prevent.

On SG13G2 the trial gives no case for running outside the window. A trim within it is the vnw_sweep bench of release 0.2.

## Checks of the figures

The times and powers come from the same code as the thesis bench's, which `tests/test_thesis.py` holds against ngspice's own measures and against hand models. `test_bias_gains_keep_their_sense` feeds the body-bias figures synthetic edges whose rise is twice as long in the normal circuit and whose fall is 1.5 times as long in the inverted one, and checks that the gains come out as 2 and 1/1.5 and the power increase as 20 %.

## Not run

- The trial ran at tt and ss at 25 °C and 125 °C only, and at VDD = 0.5 V only.
- The thesis's other input edges and its own loads were not tried, so the gains are those of its annex III bench as we run it.
