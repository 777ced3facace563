* bench-eye: parameters of bbpd_va (designs/bbpd/views/bbpd_va.va), one model per condition,
* fitted by `make views` (designs/bbpd/model.py) to the R+C extracted layout of bbpd:
* voff, hyst, swing, rout, cout, cin, idd read off it; tck, ttrack, thold fitted to its sampling
* instant, clock-to-Q and tau; the rest fixed (model.FIXED).
* tt/Rnom/Cnom 1.8 V 27 C
.model bbpd_va_tt_1p8v_27c bbpd_va voff=0.00132752 hyst=0.00508271 ain=10 tpa=3e-11 vck=0.1 tck=7.9547e-12 wck=0.15 ttrack=5.71277e-11 greg=3 thold=1.30477e-10 gtrk=2 gx=3 swing=0.381808 rout=1157.34 cout=6.9823e-14 cin=7.2364e-14 idd=0.00365486
* ss/Rlo/Clo 1.62 V 125 C
.model bbpd_va_ss_Rlo_Clo_1p62v_125c bbpd_va voff=0.00177612 hyst=0.00605927 ain=10 tpa=3e-11 vck=0.1 tck=2.32487e-11 wck=0.15 ttrack=5.46723e-11 greg=3 thold=3.37901e-10 gtrk=2 gx=3 swing=0.22472 rout=1019.15 cout=7.4872e-14 cin=6.73915e-14 idd=0.00337353
* ff/Rhi/Chi 1.98 V -40 C
.model bbpd_va_ff_Rhi_Chi_1p98v_m40c bbpd_va voff=0.000988005 hyst=0.00473633 ain=10 tpa=3e-11 vck=0.1 tck=2.05212e-12 wck=0.15 ttrack=5.96947e-11 greg=3 thold=8.72171e-11 gtrk=2 gx=3 swing=0.445551 rout=1185.33 cout=7.3754e-14 cin=7.7664e-14 idd=0.00377152
