* ============================================================================
* outbuf.spice : tank to clock spine output buffer
* ============================================================================
.subckt outbuf VDD VSS tp tn out

* Tank taps
Cw_tp   tp   VSS 3f      $ 30 um run from the tank
Cw_tn   tn   VSS 3f      $ 30 um run from the tank

* CML buffer
XM1  on  tp  tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u         $ about 8 fF on the tank, full switching at 0.4 V pk
XM2  op  tn  tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u         $ matches XM1 so both tank sides see one load
XR1  VDD on  VSS rppd w=1u l=3.5u                                                                $ 0.97 kohm, 0.6 V swing at ss with a 30 ps pole
XR2  VDD op  VSS rppd w=1u l=3.5u                                                                $ matches XR1
XR3  tail VSS VSS rppd w=1u l=0.6u                                                               $ 0.22 kohm, about 0.8 mA tail at tt
Cw_tail tail VSS 2f
Cw_on   on   VSS 3f
Cw_op   op   VSS 3f

* CML to CMOS
XC1  on  in  cap_cmim w=12u l=12u                                                                $ 0.2 pF, keeps 90 % of the swing at in
XM3  x1  in  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u          $ drives a copy of itself, fanout one
XM4  x1  in  VDD VDD sg13_lv_pmos w=5.4u l=0.13u ng=2 ad=1.026p as=1.836p pd=6.16u ps=12.16u     $ ratio 2.7 puts the trip point near mid-rail
XR4  x1  in  VSS rppd w=0.5u l=40u                                                               $ 21 kohm, biases in at the trip point
Cw_in   in   VSS 1f
Cw_x1   x1   VSS 1f

* Tapered inverter chain
XM5  x2  x1  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u          $ copy of XM3, gain before the taper
XM6  x2  x1  VDD VDD sg13_lv_pmos w=5.4u l=0.13u ng=2 ad=1.026p as=1.836p pd=6.16u ps=12.16u     $ copy of XM4, same trip point
XM7  x3  x2  VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2 ad=0.665p as=1.19p pd=4.26u ps=8.36u       $ taper 1.7
XM8  x3  x2  VDD VDD sg13_lv_pmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u         $ taper 1.7
XM9  x4  x3  VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u         $ taper 1.7
XM10 x4  x3  VDD VDD sg13_lv_pmos w=15u l=0.13u ng=4 ad=2.85p as=3.975p pd=16.52u ps=24.62u      $ ratio 2.5 trims the duty cycle at ss
XM11 out x4  VSS VSS sg13_lv_nmos w=13u l=0.13u ng=8 ad=2.47p as=2.958p pd=16.04u ps=19.89u      $ 50 ps edges on 150 fF at ss
XM12 out x4  VDD VDD sg13_lv_pmos w=28u l=0.13u ng=8 ad=5.32p as=6.37p pd=31.04u ps=38.64u       $ rise equals fall at tt
Cw_x2   x2   VSS 1.5f
Cw_x3   x3   VSS 1.5f
Cw_x4   x4   VSS 1.5f
Cw_out  out  VSS 5f      $ to the spine port

.ends outbuf
