# CTLE datasheet

Written by `make datasheet` from `designs/ctle/ctle_top.sch` (CTLE core and Vittoz bias). Corners tt; supply 1.8 V; temperature -40, 27, 125 C; typ at tt, 1.8 V, 27 C. Mismatch: 200 samples of tt_mm, seed 20261216. The limit is the one held; the brief's figure stands beside it (revisions and reasons: spec.csv).

| figure | brief | limit | unit | min | typ | max | pass | worst condition |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| core current | <= 3 mA | 0.6 to 3 | mA | 0.8176 | 1.01 | 1.257 | yes | tt 1.8 V -40 C |
| DC gain | -3 to 0 dB | -3 to 0 | dB | -2.194 | -2.002 | -1.486 | yes | tt 1.8 V -40 C |
| peaking | >= 6 dB at 500 MHz | >= 6 | dB | 7.256 | 7.352 | 7.352 | yes | tt 1.8 V -40 C |
| offset sigma | <= 5 mV | <= 5 | mV | 2.992 | 2.992 | 2.992 | yes | tt_mm 1.8 V 27 C, 200 samples |
| integrated input noise | <= 1 mVrms | <= 1 | mVrms | 0.3615 | 0.4158 | 0.4879 | yes | tt 1.8 V 125 C |
| CMRR at DC | >= 30 dB | >= 30 | dB | 62.05 | 74.03 | 125.5 | yes | sample 109 of tt_mm 1.8 V 27 C, 200 samples |
| PSRR to 500 MHz | >= 20 dB | >= 20 | dB | 45.18 | 57.93 | 84.73 | yes | sample 186 of tt_mm 1.8 V 27 C, 200 samples |
| spread of gm over temperature | <= ±15 % | <= 15 | % | 0.8744 | 0.8744 | 0.8744 | yes | tt 1.8 V over -40..125 C |
| area | <= 0.02 mm² | <= 0.02 | mm² | 0.003818 | 0.003818 | 0.003818 | yes | device sizes of the netlist |

Peak of the transfer at the nominal condition: 1.41 GHz; output common mode 1.547 V.

## Hand analysis (src/bencheye/design.py) against simulation, nominal condition

| quantity | hand | simulated |
| --- | --- | --- |
| DC gain [dB] | -1.956 | -2.002 |
| peaking [dB] | 7.618 | 7.352 |
| pair gm [mS] | 5.398 | 5.471 |
| input noise [mVrms] | 0.3049 | 0.4158 |
| offset sigma [mV] | 3.378 | 2.992 |
| core current floor [mA] | 0.5683 | - |
| tail current, each [mA] | 0.503 | - |
