# Link: CML driver, channel, CTLE datasheet

Written by `make datasheet` from `designs/cml_driver/cml_driver.sch`, `designs/ctle/ctle_top.sch` (cml_driver -> package -> tests/cases/channel.spice -> 100 ohm center-tapped termination -> ctle_top). Model corners: MOS tt, ff, ss, fs, sf crossed with resistor nom, lo, hi and capacitor nom, lo, hi (45 process corners) (in this kit `fs` is the slow-nfet/fast-pfet corner and `sf` the fast-nfet/slow-pfet one); resistors and capacitors at their low (lo) and high (hi) corners come from the PDK's parameter files crossed with the MOS corners; supply 1.62, 1.8, 1.98 V; temperature -40, 27, 125 C: 405 conditions. typ at tt/Rnom/Cnom, 1.8 V, 27 C. No Monte Carlo. min and max run over every condition and every sample; yield is the worst Monte Carlo condition's, with its 95 % interval; pass needs every condition and every sample inside the limit. The limit is the one the block holds; the specification's (docs/specification) stands beside it, '-' for a row of the block's own (notes: spec.csv). Every bench runs on the whole grid.

| figure | specification | limit | unit | min | typ | max | yield (95 % CI) | pass | worst condition |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| horizontal eye after the CTLE | >= 60 % UI | >= 60 | % UI | 86.36 | 88.03 | 88.93 | PVT only | yes | fs/Rlo/Cnom 1.62 V 125 C |
| vertical eye after the CTLE | >= 70 mV | >= 70 | mV | 91.59 | 123.1 | 167.5 | PVT only | yes | ss/Rlo/Clo 1.62 V -40 C |
| CTLE input common mode from the driver | >= 0 V | >= 0 | V | 0.116 | 0.1442 | 0.1741 | PVT only | yes | ss/Rhi/Chi 1.62 V 125 C |

The three eyes at the nominal condition (over the 405 conditions of the run): at the driver's pads 97 % UI and 687 mV (96-98 % UI), at the CTLE's inputs 10 % UI and 21 mV (10-11 % UI), after the CTLE 88 % UI and 123 mV (86-89 % UI). The CTLE's input common mode, from the driver: 1.399 to 1.712 V. Eye diagrams: eyes.png beside the datasheet CSV under build/.

Schematics (SVG, written by `make datasheet` under build/): [cml_driver](../../build/link/cml_driver.svg), [ctle_top](../../build/link/ctle_top.svg), [vittoz](../../build/link/vittoz.svg), [ctle](../../build/link/ctle.svg).
