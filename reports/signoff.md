# Sign-off: CTLE with its Vittoz bias

Written by `make datasheet` (layout built by `make layout`).

- DRC (Magic, drc(full), on a flattened copy): 0 errors
- LVS (Netgen, sky130A_setup.tcl, extracted vs xschem netlist of designs/ctle/ctle_top.sch): match (unique, pins matched, no property errors)
- Area (bounding box): 0.0187 mm2
- Post-layout rows passing: 11 of 11

`designs/ctle/layout/` drawn in Magic: DRC 0 errors (drc(full), flattened), LVS: match (unique, pins matched, no property errors); bounding box 93.9 x 199.0 um. The extracted netlist ran at tt, ss, ff over 1.62, 1.8, 1.98 V and -40, 27, 125 C (27 conditions), 30 Monte Carlo samples at the nominal condition (yield over every row: tt 1.8 V 27 C: 30/30), start-up and eye at the extreme conditions.

| figure | limit | unit | pre typ | pre min..max | post typ | post min..max | post pass | post worst condition |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| core current | 0.6 to 3 | mA | 1.01 | 0.7304..1.295 | 1.038 | 0.7998..1.313 | yes | ff 1.62 V -40 C |
| DC gain | -3 to 0 | dB | -2.002 | -2.507..-1.218 | -1.774 | -2.054..-0.8965 | yes | ss 1.98 V 125 C |
| peaking | >= 6 | dB | 7.352 | 6.998..7.545 | 7.519 | 6.978..7.648 | yes | ss 1.62 V 125 C |
| offset sigma | <= 5 | mV | 3.096 | 3.059..3.096 | 2.617 | 2.617..2.617 | yes | tt 1.8 V 27 C mismatch |
| integrated input noise | <= 1 | mVrms | 0.4158 | 0.3509..0.4988 | 0.4737 | 0.4017..0.5675 | yes | ss 1.62 V 125 C |
| CMRR at DC | >= 30 | dB | 73.96 | 62.09..137.5 | 69.84 | 62.65..105.9 | yes | tt 1.8 V 27 C sample 26 |
| PSRR to 500 MHz | >= 20 | dB | 57.96 | 40.68..86.27 | 53 | 48.96..56.18 | yes | tt 1.8 V 27 C sample 14 |
| spread of gm over temperature | <= 15 | % | 0.8744 | 0.5211..2.57 | 1.275 | 0.7073..2.894 | yes | tt 1.8 V 27 C sample 17 |
| area | <= 0.02 | mm² | 0.003952 | 0.003952..0.003952 | 0.01869 | 0.01869..0.01869 | yes | layout bounding box |
| reference start-up time | <= 10 | µs | 1.786 | 0.9969..3.544 | 2.315 | 1.196..3.659 | yes | ss 1.62 V -40 C |
| horizontal eye opening | >= 60 | % UI | 96.97 | 96.37..97.73 | 95.05 | 95.05..95.69 | yes | tt 1.8 V 27 C |
