# Sign-off: Temperature monitor (pnp_05v5 Delta V_BE / V_BE front end on its own PTAT bias)

Written by `make datasheet` (layout built by `make layout`).

- DRC (Magic, drc(full), on a flattened copy): 0 errors
- LVS (Netgen, sky130A_setup.tcl, extracted vs xschem netlist of designs/tempmon/tempmon.sch): match (unique, pins matched, no property errors)
- Guard ring around the output-leg mirror devices (KLayout, src/bencheye/tcl/guard_ring.py): closed, encloses every one (it encloses all 4 output-leg mirror gates and 40 other gates)
- Area (bounding box): 0.0084 mm2
- Post-layout rows passing: 7 of 8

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
