* bench-eye channel: 20 RLC sections, written by bencheye.channel (do not edit)
* loss 10 dB at 500 MHz relative to DC, between 50 ohm
* driver and 50 ohm termination; per section R = 31.9805 ohm, L = 1.25e-09 H, C = 5e-13 F
.subckt channel in out gnd
R0 in m0 31.9805
L0 m0 n1 1.25e-09
C0 n1 gnd 5e-13
R1 n1 m1 31.9805
L1 m1 n2 1.25e-09
C1 n2 gnd 5e-13
R2 n2 m2 31.9805
L2 m2 n3 1.25e-09
C2 n3 gnd 5e-13
R3 n3 m3 31.9805
L3 m3 n4 1.25e-09
C3 n4 gnd 5e-13
R4 n4 m4 31.9805
L4 m4 n5 1.25e-09
C4 n5 gnd 5e-13
R5 n5 m5 31.9805
L5 m5 n6 1.25e-09
C5 n6 gnd 5e-13
R6 n6 m6 31.9805
L6 m6 n7 1.25e-09
C6 n7 gnd 5e-13
R7 n7 m7 31.9805
L7 m7 n8 1.25e-09
C7 n8 gnd 5e-13
R8 n8 m8 31.9805
L8 m8 n9 1.25e-09
C8 n9 gnd 5e-13
R9 n9 m9 31.9805
L9 m9 n10 1.25e-09
C9 n10 gnd 5e-13
R10 n10 m10 31.9805
L10 m10 n11 1.25e-09
C10 n11 gnd 5e-13
R11 n11 m11 31.9805
L11 m11 n12 1.25e-09
C11 n12 gnd 5e-13
R12 n12 m12 31.9805
L12 m12 n13 1.25e-09
C12 n13 gnd 5e-13
R13 n13 m13 31.9805
L13 m13 n14 1.25e-09
C13 n14 gnd 5e-13
R14 n14 m14 31.9805
L14 m14 n15 1.25e-09
C14 n15 gnd 5e-13
R15 n15 m15 31.9805
L15 m15 n16 1.25e-09
C15 n16 gnd 5e-13
R16 n16 m16 31.9805
L16 m16 n17 1.25e-09
C16 n17 gnd 5e-13
R17 n17 m17 31.9805
L17 m17 n18 1.25e-09
C17 n18 gnd 5e-13
R18 n18 m18 31.9805
L18 m18 n19 1.25e-09
C18 n19 gnd 5e-13
R19 n19 m19 31.9805
L19 m19 out 1.25e-09
C19 out gnd 5e-13
.ends channel
