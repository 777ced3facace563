# CTLE datasheet

Written by `make datasheet` from `designs/ctle/ctle_top.sch` (CTLE core and Vittoz bias). Model corners: MOS tt, ff, ss, fs, sf crossed with resistor nom, lo, hi and capacitor nom, lo, hi (45 process corners) (in this kit `fs` is the slow-nfet/fast-pfet corner and `sf` the fast-nfet/slow-pfet one); resistors and capacitors at their low (lo) and high (hi) corners come from the PDK's parameter files crossed with the MOS corners; supply 1.62, 1.8, 1.98 V; temperature -40, 27, 125 C: 405 conditions. typ at tt/Rnom/Cnom, 1.8 V, 27 C. Mismatch: 200 samples (seed 20261216) at each of tt/Rnom/Cnom 1.8 V 27 C, ff/Rnom/Cnom 1.62 V -40 C, ff/Rhi/Cnom 1.62 V -40 C. min and max run over every condition and every sample; yield is the worst Monte Carlo condition's, with its 95 % interval; pass needs every condition and every sample inside the limit. A sample passes the offset row if |V_os| <= 3 x the sigma limit. The limit is the one the block holds; the specification's (docs/specification) stands beside it, '-' for a row of the block's own (notes: spec.csv). Every bench runs on the whole grid.

| figure | specification | limit | unit | min | typ | max | yield (95 % CI) | pass | worst condition |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| core current | <= 3 mA | 0.6 to 3 | mA | 0.6434 | 1.014 | 1.503 | 100.0 % (98.2-100.0) | yes | ff/Rhi/Cnom 1.62 V -40 C sample 87 |
| DC gain | -3 to 0 dB | -3 to 0 | dB | -2.41 | -1.981 | -0.8049 | 100.0 % (98.2-100.0) | yes | ss/Rlo/Cnom 1.62 V -40 C |
| peaking | >= 6 dB | >= 6 | dB | 7.72 | 9.791 | 10.66 | 100.0 % (98.2-100.0) | yes | ss/Rlo/Clo 1.62 V 125 C |
| offset sigma | <= 5 mV | <= 5 | mV | 2.816 | 2.87 | 2.87 | 100.0 % (98.2-100.0) | yes | tt/Rnom/Cnom 1.8 V 27 C mismatch |
| integrated input noise | <= 1 mVrms | <= 1 | mVrms | 0.3271 | 0.4064 | 0.5083 | 100.0 % (98.2-100.0) | yes | ss/Rhi/Clo 1.62 V 125 C |
| CMRR at DC | >= 30 dB | >= 30 | dB | 56.62 | 72.41 | 123.4 | 100.0 % (98.2-100.0) | yes | tt/Rnom/Cnom 1.8 V 27 C sample 56 |
| PSRR to 500 MHz | >= 20 dB | >= 20 | dB | 41.79 | 57.18 | 92.06 | 100.0 % (98.2-100.0) | yes | ff/Rhi/Cnom 1.62 V -40 C sample 166 |
| spread of gm over temperature | <= 15 % | <= 15 | % | 0.4441 | 0.9409 | 2.9 | 100.0 % (98.2-100.0) | yes | ss/Rlo/Cnom 1.98 V over -40..125 C |
| area | <= 0.02 mm² | <= 0.02 | mm² | 0.004327 | 0.004327 | 0.004327 | 100.0 % (98.2-100.0) | yes | device sizes of the netlist |
| reference start-up time | <= 10 µs | <= 10 | µs | 1.212 | 1.775 | 3.48 | PVT only | yes | ss/Rhi/Chi 1.62 V -40 C |
| horizontal eye opening | >= 60 % UI | >= 60 | % UI | 86.04 | 89.02 | 89.98 | PVT only | yes | ss/Rlo/Chi 1.62 V 125 C |
| device voltage limits | >= 0 V | >= 0 | V | 0.00634 | 0.6284 | 0.8305 | PVT only | yes | fs/Rhi/Chi 1.98 V 125 C XBIAS.XM5 |VDS| 1.944 V |
| vertical eye opening | - | >= 70 | mV | 83.52 | 100.7 | 127.9 | PVT only | yes | sf/Rlo/Clo 1.62 V -40 C |
| input common-mode range | - | >= 0 | V | 0.05 | 0.1 | 0.1 | PVT only | yes | ss/Rlo/Cnom 1.8 V 125 C held 1.150 to 1.800 V |

Yield over every row a sample is simulated for (all but start-up and the eye, which are transient benches run over PVT without mismatch):

- tt/Rnom/Cnom 1.8 V 27 C: 200/200 = 100.0 % (95 % CI 98.2-100.0 %)
- ff/Rnom/Cnom 1.62 V -40 C: 200/200 = 100.0 % (95 % CI 98.2-100.0 %)
- ff/Rhi/Cnom 1.62 V -40 C: 200/200 = 100.0 % (95 % CI 98.2-100.0 %)

What the CTLE buys (PRBS7 through the kit's channel, 14 dB at 500 MHz, nominal condition): horizontal opening 10 % UI and vertical 18.7 mV at the channel's output, 89 % UI and 100.7 mV after the CTLE; over 405 conditions the channel alone gives 10-10 % UI, with the CTLE 86-90 % UI.

Start-up: 1620 supply ramps (1e-09, 1e-06, 0.0001, 0.001 s) over 45 corners; stuck in the zero-current state: 0.

Peak of the transfer at the nominal condition: 1.00 GHz; output common mode 1.501 V.

Schematics (SVG, written by `make datasheet` under build/): [ctle_top](../../build/ctle/ctle_top.svg), [vittoz](../../build/ctle/vittoz.svg), [ctle](../../build/ctle/ctle.svg).

## Link: CML driver, channel, CTLE

This block is one of the parts (cml_driver, ctle) of `link`; its table, from [its datasheet](../link/datasheet.md) as last written by `make datasheet BLOCK=link`:

| figure | specification | limit | unit | min | typ | max | yield (95 % CI) | pass | worst condition |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| horizontal eye after the CTLE | >= 60 % UI | >= 60 | % UI | 86.36 | 88.03 | 88.93 | PVT only | yes | fs/Rlo/Cnom 1.62 V 125 C |
| vertical eye after the CTLE | >= 70 mV | >= 70 | mV | 91.59 | 123.1 | 167.5 | PVT only | yes | ss/Rlo/Clo 1.62 V -40 C |
| CTLE input common mode from the driver | >= 0 V | >= 0 | V | 0.116 | 0.1442 | 0.1741 | PVT only | yes | ss/Rhi/Chi 1.62 V 125 C |

## After layout (R+C extracted)

`designs/ctle/layout/` drawn in Magic: DRC 0 errors (drc(full), flattened), LVS: match (unique, pins matched, no property errors); bounding box 95.1 x 202.3 um. The extracted netlist ran at tt, ff/Rhi, ss/Rlo, ss/Rlo/Clo, ss/Rhi/Clo, ss/Rhi/Chi, ss/Rlo/Chi, fs/Rhi/Chi, sf/Rlo/Clo over 1.62, 1.8, 1.98 V and -40, 27, 125 C (81 conditions), 30 Monte Carlo samples at the nominal condition (yield over every row: tt/Rnom/Cnom 1.8 V 27 C: 30/30), start-up, eye and input common mode at the nominal condition and at the schematic's worst condition of their rows. The extracted netlist runs on fewer corners than the schematic: tt/Rnom/Cnom, ff/Rhi/Cnom, ss/Rlo/Cnom, ss/Rlo/Clo, ss/Rhi/Clo, ss/Rhi/Chi, ss/Rlo/Chi, fs/Rhi/Chi, sf/Rlo/Clo; 13 of 13 rows have their pre-layout worst corner in this set, so over the schematic's corners this set holds every row's worst case.

| figure | limit | unit | pre typ | pre min..max | post typ | post min..max | post pass | post worst condition |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| core current | 0.6 to 3 | mA | 1.014 | 0.6434..1.503 | 1.044 | 0.7027..1.535 | yes | ff/Rhi/Cnom 1.62 V -40 C |
| DC gain | -3 to 0 | dB | -1.981 | -2.41..-0.8049 | -1.772 | -2.166..-0.3366 | yes | ss/Rlo/Cnom 1.98 V 125 C |
| peaking | >= 6 | dB | 9.791 | 7.72..10.66 | 9.745 | 7.43..10.37 | yes | ss/Rlo/Clo 1.62 V 125 C |
| offset sigma | <= 5 | mV | 2.87 | 2.816..2.87 | 3.3 | 3.3..3.3 | yes | tt/Rnom/Cnom 1.8 V 27 C mismatch |
| integrated input noise | <= 1 | mVrms | 0.4064 | 0.3271..0.5083 | 0.4676 | 0.3922..0.5784 | yes | ss/Rhi/Clo 1.62 V 125 C |
| CMRR at DC | >= 30 | dB | 72.41 | 56.62..123.4 | 66.57 | 58.09..101.1 | yes | tt/Rnom/Cnom 1.8 V 27 C sample 2 |
| PSRR to 500 MHz | >= 20 | dB | 57.18 | 41.79..92.06 | 57.09 | 48.72..61.07 | yes | tt/Rnom/Cnom 1.8 V 27 C sample 8 |
| spread of gm over temperature | <= 15 | % | 0.9409 | 0.4441..2.9 | 1.413 | 0.6759..3.645 | yes | ss/Rlo/Cnom 1.98 V over -40..125 C |
| area | <= 0.02 | mm² | 0.004327 | 0.004327..0.004327 | 0.01923 | 0.01923..0.01923 | yes | layout bounding box |
| reference start-up time | <= 10 | µs | 1.775 | 1.212..3.48 | 1.943 | 1.564..3.767 | yes | ss/Rhi/Chi 1.62 V -40 C |
| horizontal eye opening | >= 60 | % UI | 89.02 | 86.04..89.98 | 86.1 | 83.38..86.51 | yes | ss/Rlo/Chi 1.62 V 125 C |
| device voltage limits | >= 0 | V | 0.6284 | 0.00634..0.8305 | 0.6307 | 0.03381..0.8325 | yes | fs/Rhi/Chi 1.98 V 125 C X289 |VDS| 1.916 V |
| vertical eye opening | >= 70 | mV | 100.7 | 83.52..127.9 | 107.1 | 89.54..135.4 | yes | sf/Rlo/Clo 1.62 V -40 C |
| input common-mode range | >= 0 | V | 0.1 | 0.05..0.1 | 0.1 | 0.025..0.1 | yes | ss/Rlo/Cnom 1.8 V 125 C held 1.175 to 1.800 V |

## Hand analysis (designs/ctle/design.py) against simulation, nominal condition

| quantity | hand | simulated |
| --- | --- | --- |
| DC gain [dB] | -2.006 | -1.981 |
| peaking [dB] | 10.53 | 9.791 |
| pair gm [mS] | 5.398 | 5.464 |
| input noise [mVrms] | 0.2942 | 0.4064 |
| offset sigma [mV] | 3.412 | 2.87 |
| core current floor [mA] | 0.5357 | - |
| tail current, each [mA] | 0.503 | - |
