# Temperature monitor datasheet

Written by `make datasheet` from `designs/tempmon/tempmon.sch` (pnp_05v5 Delta V_BE / V_BE front end on its own PTAT bias). Model corners: MOS tt, ff, ss, fs, sf crossed with resistor nom, lo, hi and capacitor nom, lo, hi (45 process corners) (in this kit `fs` is the slow-nfet/fast-pfet corner and `sf` the fast-nfet/slow-pfet one); resistors and capacitors at their low (lo) and high (hi) corners come from the PDK's parameter files crossed with the MOS corners; supply 1.62, 1.8, 1.98 V; temperature -40, -20, 0, 27, 50, 75, 100, 125 C: 1080 conditions. typ at tt/Rnom/Cnom, 1.8 V, 27 C. Mismatch: 200 samples (seed 20261216) at each of tt/Rnom/Cnom 1.8 V 27 C, ff/Rnom/Cnom 1.62 V -40 C, ff/Rhi/Cnom 1.62 V -40 C. min and max run over every condition and every sample; yield is the worst Monte Carlo condition's, with its 95 % interval; pass needs every condition and every sample inside the limit. The limit is the one the block holds; the specification's (docs/specification) stands beside it, '-' for a row of the block's own (notes: spec.csv). Benches on fewer conditions than the grid: startup: MOS tt, ff, ss, fs, sf crossed with resistor nom, lo, hi and capacitor nom, lo, hi (45 process corners) at 1.62, 1.8, 1.98 V and -40, 27, 125 C.

| figure | specification | limit | unit | min | typ | max | yield (95 % CI) | pass | worst condition |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| temperature error after a one-point trim | -1 to 1 °C | -1.0 to 1.0 | °C | -0.8627 | 1.137e-13 | 0.8303 | 100.0 % (98.2-100.0) | yes | ff/Rnom/Cnom 1.62 V -40 C sample 69 |
| temperature error untrimmed | -5 to 5 °C | -5 to 5 | °C | -1.76 | 0.02174 | 1.942 | 100.0 % (98.2-100.0) | yes | ff/Rnom/Cnom 1.62 V -40 C sample 94 |
| Delta V_BE slope | -2 to 2 % | -2 to 2 | % | -0.05193 | 1.545 | 3.446 | 79.0 % (72.7-84.4) | NO | tt/Rnom/Cnom 1.8 V 27 C sample 69 |
| supply sensitivity | <= 0.2 °C/V | <= 0.2 | °C/V | 0.01237 | 0.05257 | 0.1048 | PVT only | yes | ss/Rlo/Cnom 1.8 V 125 C 1.62 to 1.98 V, falling |
| supply current | <= 50 µA | <= 50 | µA | 5.492 | 8.752 | 13.15 | 100.0 % (98.2-100.0) | yes | ss/Rlo/Cnom 1.98 V 125 C |
| settling after power-up | <= 10 µs | <= 10 | µs | 4.184 | 4.855 | 5.853 | PVT only | yes | ss/Rhi/Chi 1.62 V -40 C |
| device voltage limits | >= 0 V | >= 0 | V | 0.06696 | 0.9278 | 1.146 | PVT only | yes | ss/Rnom/Cnom 1.98 V -40 C XMN5C |VDS| 1.883 V |
| area | <= 0.01 mm² | <= 0.01 | mm² | 0.004037 | 0.004037 | 0.004037 | 100.0 % (98.2-100.0) | yes | device sizes of the netlist |

Yield over every row a sample is simulated for (all but the supply sensitivity, the start-up and the device voltages, read over PVT without mismatch (the area is the drawn devices' sum)):

- tt/Rnom/Cnom 1.8 V 27 C: 158/200 = 79.0 % (95 % CI 72.7-84.4 %)
- ff/Rnom/Cnom 1.62 V -40 C: 159/200 = 79.5 % (95 % CI 73.2-84.9 %)
- ff/Rhi/Cnom 1.62 V -40 C: 168/200 = 84.0 % (95 % CI 78.2-88.8 %)

Conversion (the kit's ideal ADC, block.toml): mu = 11.705 dV/(V + 11.705 dV), T = 657.9 mu -291.855 C, V = V(VBE1), dV = V(VBE1) - V(VBE8). Trim: each part (each corner, each Monte Carlo sample) is read at 27 C and 1.8 V and its PTAT gain (alpha) is set so that it reads that temperature; kept over supply and temperature.

Trim gains over the corners: 0.9979 to 1.0021; over the Monte Carlo samples 0.9908 to 1.0082.

Monte Carlo, mean and sigma of the error per temperature (the 3-sigma band the specification asks for: |mean| + 3 sigma):

| condition | error | temperature | mean [°C] | sigma [°C] | abs(mean) + 3 sigma [°C] |
| --- | --- | --- | --- | --- | --- |
| tt 1.8 V | trimmed | at -40 C | -0.059 | 0.228 | 0.743 |
| tt 1.8 V | trimmed | at -20 C | +0.013 | 0.156 | 0.481 |
| tt 1.8 V | trimmed | at 0 C | +0.030 | 0.087 | 0.292 |
| tt 1.8 V | trimmed | at 27 C | +0.000 | 0.000 | 0.000 |
| tt 1.8 V | trimmed | at 50 C | -0.044 | 0.068 | 0.247 |
| tt 1.8 V | trimmed | at 75 C | -0.079 | 0.134 | 0.482 |
| tt 1.8 V | trimmed | at 100 C | -0.075 | 0.192 | 0.651 |
| tt 1.8 V | trimmed | at 125 C | -0.028 | 0.241 | 0.752 |
| ff 1.62 V | trimmed | at -40 C | -0.127 | 0.228 | 0.811 |
| ff 1.62 V | trimmed | at -20 C | -0.036 | 0.155 | 0.501 |
| ff 1.62 V | trimmed | at 0 C | +0.004 | 0.087 | 0.264 |
| ff 1.62 V | trimmed | at 27 C | +0.009 | 0.003 | 0.017 |
| ff 1.62 V | trimmed | at 50 C | -0.001 | 0.068 | 0.205 |
| ff 1.62 V | trimmed | at 75 C | +0.005 | 0.134 | 0.408 |
| ff 1.62 V | trimmed | at 100 C | +0.053 | 0.192 | 0.629 |
| ff 1.62 V | trimmed | at 125 C | +0.141 | 0.241 | 0.864 |
| ff/Rhi 1.62 V | trimmed | at -40 C | -0.046 | 0.229 | 0.733 |
| ff/Rhi 1.62 V | trimmed | at -20 C | +0.019 | 0.157 | 0.490 |
| ff/Rhi 1.62 V | trimmed | at 0 C | +0.035 | 0.088 | 0.297 |
| ff/Rhi 1.62 V | trimmed | at 27 C | +0.009 | 0.003 | 0.016 |
| ff/Rhi 1.62 V | trimmed | at 50 C | -0.026 | 0.068 | 0.231 |
| ff/Rhi 1.62 V | trimmed | at 75 C | -0.046 | 0.135 | 0.451 |
| ff/Rhi 1.62 V | trimmed | at 100 C | -0.023 | 0.193 | 0.603 |
| ff/Rhi 1.62 V | trimmed | at 125 C | +0.035 | 0.242 | 0.762 |
| tt 1.8 V | untrimmed | at -40 C | -0.053 | 0.500 | 1.553 |
| tt 1.8 V | untrimmed | at -20 C | +0.018 | 0.468 | 1.421 |
| tt 1.8 V | untrimmed | at 0 C | +0.036 | 0.446 | 1.374 |
| tt 1.8 V | untrimmed | at 27 C | +0.006 | 0.433 | 1.304 |
| tt 1.8 V | untrimmed | at 50 C | -0.038 | 0.435 | 1.343 |
| tt 1.8 V | untrimmed | at 75 C | -0.073 | 0.447 | 1.416 |
| tt 1.8 V | untrimmed | at 100 C | -0.069 | 0.466 | 1.467 |
| tt 1.8 V | untrimmed | at 125 C | -0.023 | 0.485 | 1.478 |
| ff 1.62 V | untrimmed | at -40 C | +0.157 | 0.501 | 1.661 |
| ff 1.62 V | untrimmed | at -20 C | +0.256 | 0.469 | 1.662 |
| ff 1.62 V | untrimmed | at 0 C | +0.301 | 0.447 | 1.641 |
| ff 1.62 V | untrimmed | at 27 C | +0.309 | 0.434 | 1.610 |
| ff 1.62 V | untrimmed | at 50 C | +0.299 | 0.436 | 1.607 |
| ff 1.62 V | untrimmed | at 75 C | +0.302 | 0.448 | 1.646 |
| ff 1.62 V | untrimmed | at 100 C | +0.343 | 0.466 | 1.739 |
| ff 1.62 V | untrimmed | at 125 C | +0.421 | 0.484 | 1.873 |
| ff/Rhi 1.62 V | untrimmed | at -40 C | +0.255 | 0.516 | 1.804 |
| ff/Rhi 1.62 V | untrimmed | at -20 C | +0.327 | 0.484 | 1.779 |
| ff/Rhi 1.62 V | untrimmed | at 0 C | +0.349 | 0.461 | 1.732 |
| ff/Rhi 1.62 V | untrimmed | at 27 C | +0.326 | 0.447 | 1.667 |
| ff/Rhi 1.62 V | untrimmed | at 50 C | +0.292 | 0.448 | 1.636 |
| ff/Rhi 1.62 V | untrimmed | at 75 C | +0.268 | 0.459 | 1.645 |
| ff/Rhi 1.62 V | untrimmed | at 100 C | +0.283 | 0.476 | 1.711 |
| ff/Rhi 1.62 V | untrimmed | at 125 C | +0.330 | 0.494 | 1.811 |

Delta V_BE slope with mismatch: 600 samples, -0.05 to 3.45 %, mean 1.49 %, sigma 0.59 %; within 2 %: 80.8 % of the samples. The spread is the pnp card's XTI mismatch (drawn with I_S), which a one-point trim cannot remove either: it is also most of the trimmed error's spread (design.py xti_sigma).

Start-up: 1620 supply ramps over 45 corners; never settled within the run: 0.

Schematics (SVG, written by `make datasheet` under build/): [tempmon](../../build/tempmon/tempmon.svg).

## After layout (R+C extracted)

`designs/tempmon/layout/` drawn in Magic: DRC 0 errors (drc(full), flattened), LVS: match (unique, pins matched, no property errors); bounding box 88.3 x 95.4 um. The extracted netlist ran at tt, ff, ss/Rlo, ss/Rhi/Chi, ss over 1.62, 1.8, 1.98 V and -40, -20, 0, 27, 50, 75, 100, 125 C (120 conditions), 30 Monte Carlo samples at the nominal condition (yield over every row: tt/Rnom/Cnom 1.8 V 27 C: 19/30). The extracted netlist runs on fewer corners than the schematic: tt/Rnom/Cnom, ff/Rnom/Cnom, ss/Rlo/Cnom, ss/Rhi/Chi, ss/Rnom/Cnom; 7 of 7 rows have their pre-layout worst corner in this set, so over the schematic's corners this set holds every row's worst case.

| figure | limit | unit | pre typ | pre min..max | post typ | post min..max | post pass | post worst condition |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| temperature error after a one-point trim | -1.0 to 1.0 | °C | 1.137e-13 | -0.8627..0.8303 | 5.684e-14 | -0.454..0.4169 | yes | tt/Rnom/Cnom 1.8 V 27 C sample 9 |
| temperature error untrimmed | -5 to 5 | °C | 0.02174 | -1.76..1.942 | 0.07279 | -0.9052..1.289 | yes | tt/Rnom/Cnom 1.8 V 27 C sample 9 |
| Delta V_BE slope | -2 to 2 | % | 1.545 | -0.05193..3.446 | 1.577 | 0.486..2.501 | NO | tt/Rnom/Cnom 1.8 V 27 C sample 0 |
| supply sensitivity | <= 0.2 | °C/V | 0.05257 | 0.01237..0.1048 | 0.04486 | 0.02817..0.1066 | yes | ss/Rlo/Cnom 1.8 V 125 C 1.62 to 1.98 V, falling |
| supply current | <= 50 | µA | 8.752 | 5.492..13.15 | 8.752 | 6.38..13.13 | yes | ss/Rlo/Cnom 1.98 V 125 C |
| settling after power-up | <= 10 | µs | 4.855 | 4.184..5.853 | 5.095 | 4.935..6.232 | yes | ss/Rhi/Chi 1.62 V -40 C |
| device voltage limits | >= 0 | V | 0.9278 | 0.06696..1.146 | 0.928 | 0.1769..1.146 | yes | ss/Rnom/Cnom 1.98 V -40 C X5 |VDS| 1.773 V |
| area | <= 0.01 | mm² | 0.004037 | 0.004037..0.004037 | 0.008429 | 0.008429..0.008429 | yes | layout bounding box |

## Hand analysis (designs/tempmon/design.py) against simulation, nominal condition

| quantity | hand | simulated |
| --- | --- | --- |
| Delta V_BE slope above (k/q) ln 8 [%] | 1.541 | 1.545 |
| n from two ratios (8 and 2, 27 C) | 1.012 | - |
| sigma of the legs' mismatch [%] | 0.26 | - |
| untrimmed error, 3 sigma [°C] | 1.645 | 1.549 |
| trimmed error, worst [°C] | 0.6903 | 0.8627 |
| supply current [µA] | 9.425 | 8.752 |
| alpha (conversion) | 11.68 | 11.71 |
