* control_converter: vctrl to load_gate

.subckt control_converter vctrl load_gate tail_bias run VDD VSS

* PMOS diode on VDD
* 16 um at the loads' L, so the eight 12 um loads copy 6 x the converter current whatever
* the rail. Every converter device is 8 x its first size at the same current density, which
* keeps load_gate and the tuning where they were and cuts the noise on load_gate by 9 dB.
xdiode load_gate load_gate VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 as=3.74p ad=3.04p ps=25.84u pd=21.04u

* degenerated transconductor
* 8 um / 1 um keeps Vgs near threshold, and 1.25 squares of rppd (about 0.4 kohm) with the
* floor take the loads to 0.76 V of Vsg at 1.0 V control at tt, 2.54 GHz on the drawn core,
* short of where the ring stops.
xgm load_gate vctrl source VSS sg13_lv_nmos w=8u l=1u ng=8 as=1.87p ad=1.52p ps=12.92u pd=10.52u
xdegen source cut VSS rppd w=4u l=5u

* sleep cut
* 32 um adds about 40 ohm to the 0.4 kohm degeneration, counted in its sizing
xcut cut run VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=6.8p ad=6.08p ps=43.4u pd=35.04u

* floor current from the mirror
* Three times the 8 um mirror reference, nominally 300 uA, keeps the loads partly on below
* the NMOS threshold. At the first converter size it was tripled to 37.5 uA when the drawn core
* came out 18 % slower than its schematic, which put 0.6 V control back at 2.01 GHz at tt. Its
* drain sits on load_gate, far from the reference's Vds, so the copy is only approximate.
xfloor load_gate tail_bias VSS VSS sg13_lv_nmos w=24u l=2u ng=8 as=5.1p ad=4.56p ps=32.6u pd=28.56u

* park switch
xpark load_gate run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends control_converter
