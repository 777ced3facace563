# Sign-off: Bang-bang phase detector (Alexander phase detector from CML latches: data, edge and retiming flip-flops, two CML XORs, clock buffer and replica-free V/R bias)

Written by `make datasheet` (layout built by `make layout`).

- DRC (Magic, drc(full), on a flattened copy): 0 errors
- LVS (Netgen, sky130A_setup.tcl, extracted vs xschem netlist of designs/bbpd/bbpd.sch): match (unique, pins matched, no property errors)
- Guard ring around the preamplifier input pair devices (KLayout, src/bencheye/tcl/guard_ring.py): closed, encloses every one (it encloses all 10 preamplifier input pair gates and 0 other gates)
- Area (bounding box): 0.0050 mm2
- Post-layout rows passing: 6 of 11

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
