# Sign-off: CTLE (CTLE core and Vittoz bias)

Written by `make datasheet` (layout built by `make layout`).

- DRC (Magic, drc(full), on a flattened copy): 0 errors
- LVS (Netgen, sky130A_setup.tcl, extracted vs xschem netlist of designs/ctle/ctle_top.sch): match (unique, pins matched, no property errors)
- Guard ring around the input-pair devices (KLayout, src/bencheye/tcl/guard_ring.py): closed, encloses every one (it encloses all 24 input-pair gates and 0 other gates)
- Area (bounding box): 0.0192 mm2
- Post-layout rows passing: 14 of 14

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
