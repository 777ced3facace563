# Common-source stage (toy) datasheet

Written by `make datasheet` from `tests/cases/cs_amp/cs_amp.sch`. Model corners: tt/Rnom/Cnom, ff/Rnom/Cnom, ss/Rnom/Cnom (in this kit `fs` is the slow-nfet/fast-pfet corner and `sf` the fast-nfet/slow-pfet one); resistors and capacitors at their low (lo) and high (hi) corners come from the PDK's parameter files crossed with the MOS corners; supply 1.62, 1.8, 1.98 V; temperature -40, 27, 125 C: 27 conditions. typ at tt/Rnom/Cnom, 1.8 V, 27 C. Mismatch: 20 samples (seed 1) at each of tt/Rnom/Cnom 1.8 V 27 C, ff/Rnom/Cnom 1.62 V -40 C. min and max run over every condition and every sample; yield is the worst Monte Carlo condition's, with its 95 % interval; pass needs every condition and every sample inside the limit. The limit is the one the block holds; the specification's (docs/specification) stands beside it, '-' for a row of the block's own (notes: spec.csv). Every bench runs on the whole grid.

| figure | specification | limit | unit | min | typ | max | yield (95 % CI) | pass | worst condition |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| supply current | - | <= 0.2 | mA | 0.03768 | 0.05472 | 0.07033 | 100.0 % (83.2-100.0) | yes | ff/Rnom/Cnom 1.98 V 125 C |
| low-frequency gain | - | >= 6 | dB | 11.56 | 13.2 | 15.03 | 100.0 % (83.2-100.0) | yes | ss/Rnom/Cnom 1.62 V 125 C |
| -3 dB bandwidth | - | >= 10 | GHz | 0.6213 | 0.6629 | 0.6933 | PVT only | NO | ff/Rnom/Cnom 1.98 V 125 C |

Yield over every row a sample is simulated for (all but -3 dB bandwidth: PVT only, no mismatch):

- tt/Rnom/Cnom 1.8 V 27 C: 20/20 = 100.0 % (95 % CI 83.2-100.0 %)
- ff/Rnom/Cnom 1.62 V -40 C: 20/20 = 100.0 % (95 % CI 83.2-100.0 %)

Schematics (SVG, written by `make datasheet` under build/): [cs_amp](../../../build/cs_amp/cs_amp.svg).
