# CML output driver datasheet

Written by `make datasheet` from `designs/cml_driver/cml_driver.sch` (CML output stage with trimmed 50 ohm poly terminations, predriver and replica bias). Model corners: MOS tt, ff, ss, fs, sf crossed with resistor nom, lo, hi and capacitor nom, lo, hi (45 process corners) (in this kit `fs` is the slow-nfet/fast-pfet corner and `sf` the fast-nfet/slow-pfet one); resistors and capacitors at their low (lo) and high (hi) corners come from the PDK's parameter files crossed with the MOS corners; supply 1.62, 1.8, 1.98 V; temperature -40, 27, 125 C: 405 conditions. typ at tt/Rnom/Cnom, 1.8 V, 27 C. Mismatch: 200 samples (seed 20261216) at each of tt/Rnom/Cnom 1.8 V 27 C, ff/Rnom/Cnom 1.62 V -40 C, ff/Rhi/Cnom 1.62 V -40 C. min and max run over every condition and every sample; yield is the worst Monte Carlo condition's, with its 95 % interval; pass needs every condition and every sample inside the limit. The limit is the one the block holds; the specification's (docs/specification) stands beside it, '-' for a row of the block's own (notes: spec.csv). Every bench runs on the whole grid.

| figure | specification | limit | unit | min | typ | max | yield (95 % CI) | pass | worst condition |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| differential output swing | 400 to 800 mV | 400 to 800 | mV | 416.9 | 488.2 | 554.6 | 100.0 % (98.2-100.0) | yes | ss/Rlo/Chi 1.62 V 125 C |
| termination resistance | 45 to 55 Ω | 45 to 55 | Ω | 47.9 | 50.19 | 53.79 | 100.0 % (98.2-100.0) | yes | sf/Rhi/Cnom 1.62 V 125 C OUTN |
| differential return loss SDD22 | >= 10 dB | >= 10 | dB | 20.06 | 21.79 | 22.93 | PVT only | yes | fs/Rlo/Chi 1.62 V 125 C |
| rise and fall time, 20-80 % | <= 150 ps | <= 150 | ps | 45.12 | 62.76 | 84.02 | PVT only | yes | fs/Rhi/Chi 1.62 V 125 C |
| output common mode below VDD | state | 0.1 to 0.35 | V | 0.2081 | 0.2443 | 0.2743 | 100.0 % (98.2-100.0) | yes | ff/Rlo/Cnom 1.98 V -40 C |
| duty-cycle distortion | <= 5 % UI | <= 5 | % UI | 1.277e-08 | 7.1e-07 | 7.247e-06 | PVT only | yes | fs/Rnom/Clo 1.98 V -40 C |
| power | <= 20 mW | <= 20 | mW | 17.45 | 23.34 | 29.72 | 0.0 % (0.0-1.8) | NO | fs/Rhi/Cnom 1.98 V -40 C |
| device voltage limits | >= 0 V | >= 0 | V | 0.07616 | 0.2717 | 0.4552 | PVT only | yes | ss/Rlo/Cnom 1.98 V 125 C XMB2 |VDS| 1.874 V |
| area | <= 0.01 mm² | <= 0.01 | mm² | 0.001872 | 0.001872 | 0.001872 | 100.0 % (98.2-100.0) | yes | device sizes of the netlist |
| output wiring current density | <= 100 % | <= 100 | % | 84.93 | 84.93 | 84.93 | PVT only | yes | so met4 9.20 um, 15.01 mA (largest i_vdd of the schematic run, fs/Rhi/Cnom 1.98 V -40 C) |

Yield over every row a sample is simulated for (all but the return loss, the edges, the duty cycle and the device voltages, read over PVT without mismatch, and the straps' current density, read on the layout):

- tt/Rnom/Cnom 1.8 V 27 C: 0/200 = 0.0 % (95 % CI 0.0-1.8 %)
- ff/Rnom/Cnom 1.62 V -40 C: 200/200 = 100.0 % (95 % CI 98.2-100.0 %)
- ff/Rhi/Cnom 1.62 V -40 C: 200/200 = 100.0 % (95 % CI 98.2-100.0 %)

Trim: the pvt bench sets each corner's code as the test floor would (27 C, 1.8 V, the code whose worse leg is nearest 50 ohm) and keeps it over supply and temperature. Codes chosen over 45 corners: 0 at 15, 3 at 15, 6 at 15. Untrimmed (code 3): 42.0 to 60.1 ohm; trimmed: 47.9 to 53.8 ohm over the same conditions.

Bias: the replica loop has no zero-current state (the OTA's tail comes from a resistor into an nfet diode, and with the tails off the replica node sits at VDD, above the divider, which drives the OTA's output up), so the block needs no start-up circuit; every operating point and transient is held to the [alive] window of block.toml (supply current 1 to 30 mA).

Schematics (SVG, written by `make datasheet` under build/): [cml_driver](../../build/cml_driver/cml_driver.svg).

## Link: CML driver, channel, CTLE

This block is one of the parts (cml_driver, ctle) of `link`; its table, from [its datasheet](../link/datasheet.md) as last written by `make datasheet BLOCK=link`:

| figure | specification | limit | unit | min | typ | max | yield (95 % CI) | pass | worst condition |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| horizontal eye after the CTLE | >= 60 % UI | >= 60 | % UI | 86.36 | 88.03 | 88.93 | PVT only | yes | fs/Rlo/Cnom 1.62 V 125 C |
| vertical eye after the CTLE | >= 70 mV | >= 70 | mV | 91.59 | 123.1 | 167.5 | PVT only | yes | ss/Rlo/Clo 1.62 V -40 C |
| CTLE input common mode from the driver | >= 0 V | >= 0 | V | 0.116 | 0.1442 | 0.1741 | PVT only | yes | ss/Rhi/Chi 1.62 V 125 C |

## After layout (R+C extracted)

`designs/cml_driver/layout/` drawn in Magic: DRC 0 errors (drc(full), flattened), LVS: match (unique, pins matched, no property errors); bounding box 99.4 x 92.0 um. The extracted netlist ran at tt, ss/Rlo/Chi, sf/Rhi, fs/Rlo/Chi, fs/Rhi/Chi, ff/Rlo, fs/Clo, fs/Rhi, ss/Rlo over 1.62, 1.8, 1.98 V and -40, 27, 125 C (81 conditions), 30 Monte Carlo samples at the nominal condition (yield over every row: tt/Rnom/Cnom 1.8 V 27 C: 0/30), the eye bench at the nominal condition and at the schematic's worst condition of its rows. The extracted netlist runs on fewer corners than the schematic: tt/Rnom/Cnom, ss/Rlo/Chi, sf/Rhi/Cnom, fs/Rlo/Chi, fs/Rhi/Chi, ff/Rlo/Cnom, fs/Rnom/Clo, fs/Rhi/Cnom, ss/Rlo/Cnom; 8 of 8 rows have their pre-layout worst corner in this set, so over the schematic's corners this set holds every row's worst case.

| figure | limit | unit | pre typ | pre min..max | post typ | post min..max | post pass | post worst condition |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| differential output swing | 400 to 800 | mV | 488.2 | 416.9..554.6 | 504.9 | 427.5..570.6 | yes | fs/Rhi/Chi 1.62 V 125 C |
| termination resistance | 45 to 55 | Ω | 50.19 | 47.9..53.79 | 49.42 | 47.56..53.88 | yes | fs/Rhi/Chi 1.62 V 125 C OUTN |
| differential return loss SDD22 | >= 10 | dB | 21.79 | 20.06..22.93 | 18.72 | 17.32..19.74 | yes | fs/Rlo/Chi 1.62 V 125 C |
| rise and fall time, 20-80 % | <= 150 | ps | 62.76 | 45.12..84.02 | 86.37 | 74.36..110.2 | yes | fs/Rhi/Chi 1.62 V 125 C |
| output common mode below VDD | 0.1 to 0.35 | V | 0.2443 | 0.2081..0.2743 | 0.2507 | 0.2206..0.2833 | yes | ff/Rlo/Cnom 1.98 V -40 C |
| duty-cycle distortion | <= 5 | % UI | 7.1e-07 | 1.277e-08..7.247e-06 | 0.1976 | 0.1156..0.227 | yes | fs/Rnom/Clo 1.98 V -40 C |
| power | <= 20 | mW | 23.34 | 17.45..29.72 | 23.96 | 17.57..30.55 | NO | ff/Rlo/Cnom 1.98 V -40 C |
| device voltage limits | >= 0 | V | 0.2717 | 0.07616..0.4552 | 0.2837 | 0.09677..0.4607 | yes | ss/Rlo/Cnom 1.98 V 125 C X146 |VDS| 1.853 V |
| area | <= 0.01 | mm² | 0.001872 | 0.001872..0.001872 | 0.009145 | 0.009145..0.009145 | yes | layout bounding box |
| output wiring current density | <= 100 | % | 84.93 | 84.93..84.93 | 87.3 | 87.3..87.3 | yes | so met4 9.20 um, 15.43 mA (largest i_vdd of the post-layout run, ff/Rlo/Cnom 1.98 V -40 C) |

Straps against the PDK's DC current-density limits (src/bencheye/em.py, sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef derated to 125 C by Black's equation, Ea 0.9 eV, n 2), at the post-layout run's largest current:

- so on met4: 9.20 um at (50.1, 38.8) carries 15.43 mA of 17.67 mA allowed (1.921 mA/um at 125 C): 87 %
- OUTP on met3: 9.20 um at (39.8, 74.6) carries 15.43 mA of 17.67 mA allowed (1.921 mA/um at 125 C): 87 %
- OUTN on met3: 9.20 um at (60.5, 74.6) carries 15.43 mA of 17.67 mA allowed (1.921 mA/um at 125 C): 87 %
- VDD on met4: 10.96 um at (50.1, 77.0) carries 15.43 mA of 21.06 mA allowed (1.921 mA/um at 125 C): 73 %
- VSS on met4: 11.97 um at (25.2, 18.6) carries 15.43 mA of 23.00 mA allowed (1.921 mA/um at 125 C): 67 %

## Hand analysis (designs/cml_driver/design.py) against simulation, nominal condition

| quantity | hand | simulated |
| --- | --- | --- |
| far-end swing at 1.62 V [mV] | 450 | 432.6 |
| far-end swing at 1.8 V [mV] | 500 | 487.2 |
| far-end swing at 1.98 V [mV] | 550 | 541 |
| VDD - V_CM at 1.62 V [V] | 0.225 | 0.218 |
| VDD - V_CM at 1.98 V [V] | 0.275 | 0.2705 |
| power, largest [mW] | 31.42 | 29.72 |
| rise 20-80 % at the pad [ps] | 131.1 | 62.76 |
| return loss, least to 750 MHz [dB] | 24.8 | 21.79 |
| pair steering at the predriver's swing [%] | 99.6 | - |
| output capacitance per leg [pF] | 0.4891 | - |
| alpha = I_T R_T / VDD | 0.2778 | - |
