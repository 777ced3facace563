# Bang-bang phase detector datasheet

Written by `make datasheet` from `designs/bbpd/bbpd.sch` (Alexander phase detector from CML latches: data, edge and retiming flip-flops, two CML XORs, clock buffer and replica-free V/R bias). Model corners: MOS tt, ff, ss, fs, sf crossed with resistor nom, lo, hi and capacitor nom, lo, hi (45 process corners) (in this kit `fs` is the slow-nfet/fast-pfet corner and `sf` the fast-nfet/slow-pfet one); resistors and capacitors at their low (lo) and high (hi) corners come from the PDK's parameter files crossed with the MOS corners; supply 1.62, 1.8, 1.98 V; temperature -40, 27, 125 C: 405 conditions. typ at tt/Rnom/Cnom, 1.8 V, 27 C. Mismatch: 200 samples (seed 20261216) at each of tt/Rnom/Cnom 1.8 V 27 C, ss/Rlo/Chi 1.62 V 125 C, fs/Rlo/Cnom 1.62 V 125 C. min and max run over every condition and every sample; yield is the worst Monte Carlo condition's, with its 95 % interval; pass needs every condition and every sample inside the limit. A sample passes the offset row if |V_os| <= 3 x the sigma limit (3 sigma <= 15 mV). The limit is the one held; the brief's figure stands beside it (revisions and reasons: spec.csv). Benches on fewer conditions than the grid: char: at tt/Rnom/Cnom 1.8 V 27 C; ss/Rhi/Chi 1.62 V -40 C; ss/Rhi/Chi 1.62 V 125 C; ss/Rhi/Chi 1.98 V -40 C; ss/Rhi/Chi 1.98 V 125 C; ss/Rlo/Clo 1.62 V -40 C; ss/Rlo/Clo 1.62 V 125 C; ss/Rlo/Clo 1.98 V -40 C; ss/Rlo/Clo 1.98 V 125 C; ff/Rhi/Chi 1.62 V -40 C; ff/Rhi/Chi 1.62 V 125 C; ff/Rhi/Chi 1.98 V -40 C; ff/Rhi/Chi 1.98 V 125 C; ff/Rlo/Clo 1.62 V -40 C; ff/Rlo/Clo 1.62 V 125 C; ff/Rlo/Clo 1.98 V -40 C; ff/Rlo/Clo 1.98 V 125 C; cdr: at tt/Rnom/Cnom 1.8 V 27 C; ss/Rhi/Chi 1.62 V -40 C; ss/Rhi/Chi 1.62 V 125 C; ss/Rhi/Chi 1.98 V -40 C; ss/Rhi/Chi 1.98 V 125 C; ss/Rlo/Clo 1.62 V -40 C; ss/Rlo/Clo 1.62 V 125 C; ss/Rlo/Clo 1.98 V -40 C; ss/Rlo/Clo 1.98 V 125 C; ff/Rhi/Chi 1.62 V -40 C; ff/Rhi/Chi 1.62 V 125 C; ff/Rhi/Chi 1.98 V -40 C; ff/Rhi/Chi 1.98 V 125 C; ff/Rlo/Clo 1.62 V -40 C; ff/Rlo/Clo 1.62 V 125 C; ff/Rlo/Clo 1.98 V -40 C; ff/Rlo/Clo 1.98 V 125 C; skew: at tt/Rnom/Cnom 1.8 V 27 C; ss/Rlo/Clo 1.62 V 125 C; ff/Rhi/Chi 1.98 V -40 C; ss/Rhi/Chi 1.62 V 125 C; ff/Rlo/Clo 1.98 V -40 C.

| figure | brief | limit | unit | min | typ | max | yield (95 % CI) | pass | worst condition |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| latch clock-to-Q | <= 150 ps | <= 150 | ps | 72.34 | 93.17 | 132.2 | 100.0 % (98.2-100.0) | yes | ss/Rhi/Chi 1.62 V 125 C |
| regeneration time constant | <= 60 ps | <= 60 | ps | 13.13 | 18.76 | 35.63 | PVT only | yes | ss/Rlo/Clo 1.62 V 125 C |
| sampler input offset sigma | <= 5 mV sigma (the brief: 3 sigma <= 15 mV) | <= 5 | mV | 4.394 | 4.394 | 9.2 | 87.5 % (82.1-91.7) | NO | ss/Rlo/Chi 1.62 V 125 C mismatch |
| sampler sensitivity | <= 20 mV beyond the offset for a correct decision | <= 20 | mV | 1.272 | 1.907 | 3.101 | 100.0 % (98.2-100.0) | yes | fs/Rlo/Cnom 1.62 V 125 C sample 111 |
| phase detector dead zone | <= 0.05 UI: UP when the clock is late, DN when early, outside a dead zone of +-0.05 UI | <= 0.05 | UI | 0 | 0.01713 | 0.04486 | PVT only | yes | ff/Rhi/Chi 1.98 V -40 C |
| phase detector characteristic monotonic | new: the average UP - DN against clock phase monotonic through zero (the brief's characteristic row) | >= 0 | - | 0 | 0 | 0 | PVT only | yes | tt/Rnom/Cnom 1.8 V 27 C |
| bit errors at 1.25 Gb/s | <= 0 bit errors at 1.25 Gb/s (the best phase) | <= 0 | - | 0 | 0 | 0 | PVT only | yes | tt/Rnom/Cnom 1.8 V 27 C 254 bits |
| output swing | >= 300 mV differential | >= 300 | mV | 189.4 | 383 | 454.9 | 0.0 % (0.0-1.8) | NO | ss/Rlo/Chi 1.62 V 125 C sample 69 |
| power | <= 10 mW | <= 10 | mW | 4.411 | 6.777 | 10.08 | 100.0 % (98.2-100.0) | NO | fs/Rlo/Clo 1.98 V -40 C |
| device voltage limits | >= 0 V margin: none exceeded (as in Release 4c) | >= 0 | V | 0.4133 | 0.7011 | 0.8852 | PVT only | yes | ff/Rhi/Clo 1.98 V -40 C XUP.XM2 |VBS| 1.537 V |
| area | <= 0.01 mm² | <= 0.01 | mm² | 0.0003068 | 0.0003068 | 0.0003068 | 100.0 % (98.2-100.0) | yes | device sizes of the netlist |

Yield over every row a sample is simulated for (all but the time constant, the device voltages and the link's rows (dead zone, characteristic, bit errors), read over PVT without mismatch):

- tt/Rnom/Cnom 1.8 V 27 C: 200/200 = 100.0 % (95 % CI 98.2-100.0 %)
- ss/Rlo/Chi 1.62 V 125 C: 0/200 = 0.0 % (95 % CI 0.0-1.8 %)
- fs/Rlo/Cnom 1.62 V 125 C: 0/200 = 0.0 % (95 % CI 0.0-1.8 %)

Decisions: the data flip-flop's threshold moves with the previous decision by 2.5 to 5.4 mV (hysteresis, the output latch's kick-back through the preamplifier), and sits 0.01 mV at most from zero without mismatch; the sensitivity row holds half the hysteresis, the offset row the Monte Carlo's mean of the two thresholds.

Clock recovery at 1.25 Gb/s: the loop locks the edge sampler +0.023 to +0.065 UI from the median crossing of the detector's input (the crossings themselves spread 0.16 to 0.24 UI with the channel's inter-symbol interference), so the data sampler sits half a UI away, at the eye's centre; 0 bit errors at worst over 17 runs.

Sampling instants (the skew bench: a CML clock at the pins with 50 ps edges): the data sampler decides a transition -41.4 to -13.4 ps after its rising clock crossing, the edge sampler -41.3 to -13.7 ps after its falling one; the clock skew between them (edge less data) is +0.31 ps at the nominal condition and -0.39 to +0.31 ps over 5 conditions (largest -0.39 ps at ss/Rlo/Clo 1.62 V 125 C).

Characteristic (1 Gb/s through the link): the largest phase error answered wrongly is 0.045 UI over 17 runs; the average UP - DN per 0.05 UI bin is plotted in characteristic.png beside the datasheet CSV under build/.

Schematics (SVG, written by `make datasheet` under build/): [bbpd](../../build/bbpd/bbpd.svg), [cml_clkbuf](../../build/bbpd/cml_clkbuf.svg), [cml_preamp](../../build/bbpd/cml_preamp.svg), [cml_latch_m](../../build/bbpd/cml_latch_m.svg), [cml_latch_s](../../build/bbpd/cml_latch_s.svg), [cml_xor](../../build/bbpd/cml_xor.svg), [bbpd_bias](../../build/bbpd/bbpd_bias.svg).

## After layout (R+C extracted)

`designs/bbpd/layout/` drawn in Magic: DRC 0 errors (drc(full), flattened), LVS: match (unique, pins matched, no property errors); bounding box 113.6 x 43.6 um. The extracted netlist ran at tt, ss/Rhi/Chi, ss/Rlo/Clo, ss/Rlo/Chi, fs/Rlo, ff/Rhi/Chi, fs/Rlo/Clo, ff/Rhi/Clo over 1.62, 1.8, 1.98 V and -40, 27, 125 C (72 conditions), 30 Monte Carlo samples at the nominal condition (yield over every row: tt/Rnom/Cnom 1.8 V 27 C: 0/30), the link's benches (characteristic and clock recovery) at the nominal condition and at the schematic's worst condition of their rows. The extracted netlist runs on fewer corners than the schematic: tt/Rnom/Cnom, ss/Rhi/Chi, ss/Rlo/Clo, ss/Rlo/Chi, fs/Rlo/Cnom, ff/Rhi/Chi, fs/Rlo/Clo, ff/Rhi/Clo; 10 of 10 rows have their pre-layout worst corner in this set, so over the schematic's corners this set holds every row's worst case.

| figure | limit | unit | pre typ | pre min..max | post typ | post min..max | post pass | post worst condition |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| latch clock-to-Q | <= 150 | ps | 93.17 | 72.34..132.2 | 159.2 | 131.7..212.1 | NO | ss/Rhi/Chi 1.62 V 125 C |
| regeneration time constant | <= 60 | ps | 18.76 | 13.13..35.63 | 38.32 | 23.36..80.24 | NO | ss/Rhi/Chi 1.62 V 27 C |
| sampler input offset sigma | <= 5 | mV | 4.394 | 4.394..9.2 | 5.603 | 5.603..5.603 | NO | tt/Rnom/Cnom 1.8 V 27 C mismatch |
| sampler sensitivity | <= 20 | mV | 1.907 | 1.272..3.101 | 2.541 | 1.862..3.808 | yes | ss/Rhi/Chi 1.62 V 125 C |
| phase detector dead zone | <= 0.05 | UI | 0.01713 | 0..0.04486 | 0.07166 | 0.07166..0.09508 | NO | ff/Rhi/Chi 1.98 V -40 C |
| phase detector characteristic monotonic | >= 0 | - | 0 | 0..0 | 0 | 0..0 | yes | tt/Rnom/Cnom 1.8 V 27 C |
| bit errors at 1.25 Gb/s | <= 0 | - | 0 | 0..0 | 0 | 0..0 | yes | tt/Rnom/Cnom 1.8 V 27 C 253 bits |
| output swing | >= 300 | mV | 383 | 189.4..454.9 | 377.9 | 222.3..441.1 | NO | ss/Rlo/Chi 1.62 V 125 C |
| power | <= 10 | mW | 6.777 | 4.411..10.08 | 6.579 | 4.289..9.657 | yes | fs/Rlo/Clo 1.98 V -40 C |
| device voltage limits | >= 0 | V | 0.7011 | 0.4133..0.8852 | 0.6737 | 0.4441..0.8664 | yes | ff/Rhi/Clo 1.98 V 125 C X83 |VBS| 1.506 V |
| area | <= 0.01 | mm² | 0.0003068 | 0.0003068..0.0003068 | 0.004957 | 0.004957..0.004957 | yes | layout bounding box |

Sampling instants (the skew bench: a CML clock at the pins with 50 ps edges): the data sampler decides a transition -88.4 to -47.6 ps after its rising clock crossing, the edge sampler -85.6 to -55.1 ps after its falling one; the clock skew between them (edge less data) is +1.17 ps at the nominal condition and -7.50 to +2.81 ps over 3 conditions (largest -7.50 ps at ss/Rlo/Clo 1.62 V 125 C).

## Hand analysis (designs/bbpd/design.py) against simulation, nominal condition

| quantity | hand | simulated |
| --- | --- | --- |
| UP/DN swing at 1.62 V [mV] | 339.8 | 330.5 |
| UP/DN swing at 1.8 V [mV] | 377.5 | 383 |
| UP/DN swing at 1.98 V [mV] | 415.3 | 432.7 |
| regeneration time constant [ps] | 11.03 | 18.76 |
| clock-to-Q at 50 mV [ps] | 73.52 | 93.17 |
| power at 1.98 V, tt [mW] | 8.262 | 8.381 |
| offset sigma [mV] | 2.953 | 4.394 |
| preamplifier gain | 3.423 | - |
| sampling latch's track gain | 2.41 | - |
| latch tracking bandwidth [GHz] | 10.24 | - |
| clock's high level at 1.62 V [V] | 1.176 | - |
| edge sample's common mode at 1.62 V [V] | 1.228 | - |
