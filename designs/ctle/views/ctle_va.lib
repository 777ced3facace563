* bench-eye: parameters of ctle_va (designs/ctle/ctle_va.va), one model per condition,
* fitted by `make views` to the R+C extracted layout of ctle_top. voff and vnoise stay 0:
* set them from designs/ctle/datasheet.md (offset sigma, input noise) where a bench needs them.
* tt 1.8 V 27 C
.model ctle_va_tt_1p8v_27c ctle_va a0=0.81523 fz1=1.4505e+08 fz2=5.2219e+09 fp1=4.6608e+08 fp2=2.0506e+09 fp3=1.3985e+10 rout=511.35 cout=0 vdrop=0.26676 idd=0.0010384
* ss 1.62 V 125 C
.model ctle_va_ss_1p62v_125c ctle_va a0=0.88977 fz1=1.474e+08 fz2=5.0264e+09 fp1=4.3053e+08 fp2=1.9351e+09 fp3=1.394e+10 rout=535.81 cout=0 vdrop=0.34365 idd=0.0012766
* ff 1.98 V -40 C
.model ctle_va_ff_1p98v_m40c ctle_va a0=0.80766 fz1=1.4834e+08 fz2=5.2813e+09 fp1=4.7982e+08 fp2=2.1089e+09 fp3=1.3799e+10 rout=501.09 cout=0 vdrop=0.21067 idd=0.00083597
