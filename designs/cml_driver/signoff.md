# Sign-off: CML output driver (CML output stage with trimmed 50 ohm poly terminations, predriver and replica bias)

Written by `make datasheet` (layout built by `make layout`).

- DRC (Magic, drc(full), on a flattened copy): 0 errors
- LVS (Netgen, sky130A_setup.tcl, extracted vs xschem netlist of designs/cml_driver/cml_driver.sch): match (unique, pins matched, no property errors)
- Guard ring around the output-pair devices (KLayout, src/bencheye/tcl/guard_ring.py): closed, encloses every one (it encloses all 22 output-pair gates and 0 other gates)
- Area (bounding box): 0.0091 mm2
- Post-layout rows passing: 9 of 10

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
