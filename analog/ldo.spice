* ============================================================================
* ldo.spice : DCO supply regulator with power-good flag
* ============================================================================
.subckt ldo VDD VDCO VSS vref en vgood

* ----------------------------------------------------------------------------
* Local bias, 8 uA from vref
* ----------------------------------------------------------------------------
* One small device sits on vref, because gate leakage drops across the
* vref filter. Long L and 0.3 V of degeneration keep VDD off its current.
XM1 bias_p vref bias_degen VSS sg13_lv_nmos w=20u l=4u
+ ad=6.8p as=6.8p pd=40.68u ps=40.68u
XR1 bias_degen bias_off VSS rppd w=0.5u l=66u
XM2 bias_off en VSS VSS sg13_lv_nmos w=1u l=0.13u
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
* long L against VDD
XM3 bias_p bias_p VDD VDD sg13_lv_pmos w=8u l=4u
+ ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM4 bias_n bias_p VDD VDD sg13_lv_pmos w=8u l=4u
+ ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM5 bias_n bias_n VSS VSS sg13_lv_nmos w=2u l=2u
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
* 6 uA
XM6 tail bias_n VSS VSS sg13_lv_nmos w=1.5u l=2u
+ ad=0.51p as=0.51p pd=3.68u ps=3.68u
* weak inversion, long L for gain
XM7 mirror vref tail VSS sg13_lv_nmos w=40u l=2u ng=4
+ ad=7.6p as=10.6p pd=41.52u ps=62.16u
XM8 drive fb tail VSS sg13_lv_nmos w=40u l=2u ng=4
+ ad=7.6p as=10.6p pd=41.52u ps=62.16u
XM9 mirror mirror VDD VDD sg13_lv_pmos w=8u l=2u
+ ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM10 drive mirror VDD VDD sg13_lv_pmos w=8u l=2u
+ ad=2.72p as=2.72p pd=16.68u ps=16.68u

* Second stage, on VDD like the pass gate
* 220 uA, sets the gate pole
XM11 gate drive VDD VDD sg13_lv_pmos w=64u l=0.5u ng=8
+ ad=12.16p as=14.56p pd=67.04u ps=83.6u
* 255 uA, long L so that it does not pull the gate off VDD
XM12 gate bias_n VSS VSS sg13_lv_nmos w=45u l=2u ng=4
+ ad=8.55p as=11.925p pd=46.52u ps=69.66u
* 1/100 of the pass device
XM13 gate gate VDD VDD sg13_lv_pmos w=15u l=0.3u
+ ad=5.1p as=5.1p pd=30.68u ps=30.68u
XM14 gate en VDD VDD sg13_lv_pmos w=2u l=0.13u
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Miller capacitor and zero resistor, zero at 1.1 MHz
XC1 gate zero cap_cmim w=51u l=51u
XR2 zero drive VSS rppd w=1u l=140u

* ----------------------------------------------------------------------------
* Pass device, output capacitor and divider
* ----------------------------------------------------------------------------
* The pass device's own 4 pF of gate-source capacitance ties the gate to
* VDD above the loop bandwidth. A further capacitor to VDD cost phase margin
* and no PSRR.
* 140 mV dropout at ss
XM15 VDCO gate VDD VDD sg13_lv_pmos w=1500u l=0.3u ng=150
+ ad=285p as=288p pd=1557u ps=1574.72u
* 1.9 nF, 20 dB of PSRR at 10 MHz with 150 mV of headroom on a hot part
XM16 VSS VDCO VSS VSS sg13_lv_nmos w=30000u l=5u ng=3000
+ ad=5700p as=5703p pd=31140u ps=31110.72u
* 1.00 V at tt, vgood trips at 0.96 of it
XR3 VDCO good VSS rppd w=1u l=33.25u
XR4 good fb VSS rppd w=1u l=1.9u
XR5 fb VSS VSS rppd w=1u l=45u

* ----------------------------------------------------------------------------
* VDCO-good comparator
* ----------------------------------------------------------------------------
* 1.5 uA
XM17 comp_tail bias_n VSS VSS sg13_lv_nmos w=0.4u l=2u
+ ad=0.136p as=0.136p pd=1.48u ps=1.48u
XM18 comp_mirror vref comp_tail VSS sg13_lv_nmos w=2u l=0.5u
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM19 comp_out good comp_tail VSS sg13_lv_nmos w=2u l=0.5u
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM20 comp_mirror comp_mirror VDD VDD sg13_lv_pmos w=1u l=0.5u
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM21 comp_out comp_mirror VDD VDD sg13_lv_pmos w=1u l=0.5u
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
* vgood low while en is low
XM22 comp_out en VDD VDD sg13_lv_pmos w=0.5u l=0.13u
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM23 vgood comp_out VDD VDD sg13_lv_pmos w=1u l=0.13u
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM24 vgood comp_out VSS VSS sg13_lv_nmos w=0.5u l=0.13u
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Wire loads
Cw_gate     gate     VSS 20fF
Cw_drive    drive    VSS 3fF
Cw_fb       fb       VSS 3fF
Cw_good     good     VSS 3fF
Cw_vdco     VDCO     VSS 30fF
Cw_vgood    vgood    VSS 5fF
Cw_comp_out comp_out VSS 2fF
.ends ldo
